caybank array, the far column's bitline split on the drawn array
.include ../netlist/sense_slice.sp

vdd vdd 0 {vdd}

* the array, row 15 selected; the other word lines held low, the bitlines of the other slices at the supply
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bl14 bl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd blb14 blb15
+ vdd 0 array

* word-line driver of row 15, as in netlist/row_decoder.sp, its predecode inputs selected
xa wlb wlen na 0 sg13_lv_nmos w=0.9u l=0.13u
xb na vdd nb 0 sg13_lv_nmos w=0.9u l=0.13u
xc nb vdd 0 0 sg13_lv_nmos w=0.9u l=0.13u
xd wlb wlen vdd vdd sg13_lv_pmos w=1u l=0.13u
xe wlb vdd vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xf wlb vdd vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xg wl15 wlb vdd vdd sg13_lv_pmos w=2u l=0.13u
xh wl15 wlb 0 0 sg13_lv_nmos w=2u l=0.13u
xk wl15 0 0 0 sg13_lv_nmos w=0.3u l=0.13u

* the far column pair's slice, column 15 selected, isolation open as in a read
xslice bl14 bl15 blb14 blb15 pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout vdd vdd 0 sense_slice

* controls through 200 ohm: precharge ends at 1.05 ns, the word-line enable rises at 1.1 ns
vpg pg_src 0 pwl(0 0 1n 0 1.05n {vdd})
vwlen wlen_src 0 pwl(0 0 1.1n 0 1.2n {vdd})
vys1 ys1 0 {vdd}
vysb1 ysb1 0 0
vys0 ys0 0 0
vysb0 ysb0 0 {vdd}
viso iso 0 0
vsae sae 0 0
vle le 0 0
vwen wen 0 0
vdin din 0 0
rpg pg_src pg 200
rwlen wlen_src wlen 200

* row 15 holds 0 in every column and every other row holds 1, so the unselected cells leak the
* reference bitline down; reading 0 on bl is the worse polarity (330 against 347 mV at ss_cold)
.ic v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)=0 v(xarray.xr0c1.q)={vdd} v(xarray.xr0c1.qb)=0 v(xarray.xr0c2.q)={vdd} v(xarray.xr0c2.qb)=0 v(xarray.xr0c3.q)={vdd} v(xarray.xr0c3.qb)=0 v(xarray.xr0c4.q)={vdd} v(xarray.xr0c4.qb)=0 v(xarray.xr0c5.q)={vdd} v(xarray.xr0c5.qb)=0 v(xarray.xr0c6.q)={vdd} v(xarray.xr0c6.qb)=0 v(xarray.xr0c7.q)={vdd} v(xarray.xr0c7.qb)=0
.ic v(xarray.xr0c8.q)={vdd} v(xarray.xr0c8.qb)=0 v(xarray.xr0c9.q)={vdd} v(xarray.xr0c9.qb)=0 v(xarray.xr0c10.q)={vdd} v(xarray.xr0c10.qb)=0 v(xarray.xr0c11.q)={vdd} v(xarray.xr0c11.qb)=0 v(xarray.xr0c12.q)={vdd} v(xarray.xr0c12.qb)=0 v(xarray.xr0c13.q)={vdd} v(xarray.xr0c13.qb)=0 v(xarray.xr0c14.q)={vdd} v(xarray.xr0c14.qb)=0 v(xarray.xr0c15.q)={vdd} v(xarray.xr0c15.qb)=0
.ic v(xarray.xr1c0.q)={vdd} v(xarray.xr1c0.qb)=0 v(xarray.xr1c1.q)={vdd} v(xarray.xr1c1.qb)=0 v(xarray.xr1c2.q)={vdd} v(xarray.xr1c2.qb)=0 v(xarray.xr1c3.q)={vdd} v(xarray.xr1c3.qb)=0 v(xarray.xr1c4.q)={vdd} v(xarray.xr1c4.qb)=0 v(xarray.xr1c5.q)={vdd} v(xarray.xr1c5.qb)=0 v(xarray.xr1c6.q)={vdd} v(xarray.xr1c6.qb)=0 v(xarray.xr1c7.q)={vdd} v(xarray.xr1c7.qb)=0
.ic v(xarray.xr1c8.q)={vdd} v(xarray.xr1c8.qb)=0 v(xarray.xr1c9.q)={vdd} v(xarray.xr1c9.qb)=0 v(xarray.xr1c10.q)={vdd} v(xarray.xr1c10.qb)=0 v(xarray.xr1c11.q)={vdd} v(xarray.xr1c11.qb)=0 v(xarray.xr1c12.q)={vdd} v(xarray.xr1c12.qb)=0 v(xarray.xr1c13.q)={vdd} v(xarray.xr1c13.qb)=0 v(xarray.xr1c14.q)={vdd} v(xarray.xr1c14.qb)=0 v(xarray.xr1c15.q)={vdd} v(xarray.xr1c15.qb)=0
.ic v(xarray.xr2c0.q)={vdd} v(xarray.xr2c0.qb)=0 v(xarray.xr2c1.q)={vdd} v(xarray.xr2c1.qb)=0 v(xarray.xr2c2.q)={vdd} v(xarray.xr2c2.qb)=0 v(xarray.xr2c3.q)={vdd} v(xarray.xr2c3.qb)=0 v(xarray.xr2c4.q)={vdd} v(xarray.xr2c4.qb)=0 v(xarray.xr2c5.q)={vdd} v(xarray.xr2c5.qb)=0 v(xarray.xr2c6.q)={vdd} v(xarray.xr2c6.qb)=0 v(xarray.xr2c7.q)={vdd} v(xarray.xr2c7.qb)=0
.ic v(xarray.xr2c8.q)={vdd} v(xarray.xr2c8.qb)=0 v(xarray.xr2c9.q)={vdd} v(xarray.xr2c9.qb)=0 v(xarray.xr2c10.q)={vdd} v(xarray.xr2c10.qb)=0 v(xarray.xr2c11.q)={vdd} v(xarray.xr2c11.qb)=0 v(xarray.xr2c12.q)={vdd} v(xarray.xr2c12.qb)=0 v(xarray.xr2c13.q)={vdd} v(xarray.xr2c13.qb)=0 v(xarray.xr2c14.q)={vdd} v(xarray.xr2c14.qb)=0 v(xarray.xr2c15.q)={vdd} v(xarray.xr2c15.qb)=0
.ic v(xarray.xr3c0.q)={vdd} v(xarray.xr3c0.qb)=0 v(xarray.xr3c1.q)={vdd} v(xarray.xr3c1.qb)=0 v(xarray.xr3c2.q)={vdd} v(xarray.xr3c2.qb)=0 v(xarray.xr3c3.q)={vdd} v(xarray.xr3c3.qb)=0 v(xarray.xr3c4.q)={vdd} v(xarray.xr3c4.qb)=0 v(xarray.xr3c5.q)={vdd} v(xarray.xr3c5.qb)=0 v(xarray.xr3c6.q)={vdd} v(xarray.xr3c6.qb)=0 v(xarray.xr3c7.q)={vdd} v(xarray.xr3c7.qb)=0
.ic v(xarray.xr3c8.q)={vdd} v(xarray.xr3c8.qb)=0 v(xarray.xr3c9.q)={vdd} v(xarray.xr3c9.qb)=0 v(xarray.xr3c10.q)={vdd} v(xarray.xr3c10.qb)=0 v(xarray.xr3c11.q)={vdd} v(xarray.xr3c11.qb)=0 v(xarray.xr3c12.q)={vdd} v(xarray.xr3c12.qb)=0 v(xarray.xr3c13.q)={vdd} v(xarray.xr3c13.qb)=0 v(xarray.xr3c14.q)={vdd} v(xarray.xr3c14.qb)=0 v(xarray.xr3c15.q)={vdd} v(xarray.xr3c15.qb)=0
.ic v(xarray.xr4c0.q)={vdd} v(xarray.xr4c0.qb)=0 v(xarray.xr4c1.q)={vdd} v(xarray.xr4c1.qb)=0 v(xarray.xr4c2.q)={vdd} v(xarray.xr4c2.qb)=0 v(xarray.xr4c3.q)={vdd} v(xarray.xr4c3.qb)=0 v(xarray.xr4c4.q)={vdd} v(xarray.xr4c4.qb)=0 v(xarray.xr4c5.q)={vdd} v(xarray.xr4c5.qb)=0 v(xarray.xr4c6.q)={vdd} v(xarray.xr4c6.qb)=0 v(xarray.xr4c7.q)={vdd} v(xarray.xr4c7.qb)=0
.ic v(xarray.xr4c8.q)={vdd} v(xarray.xr4c8.qb)=0 v(xarray.xr4c9.q)={vdd} v(xarray.xr4c9.qb)=0 v(xarray.xr4c10.q)={vdd} v(xarray.xr4c10.qb)=0 v(xarray.xr4c11.q)={vdd} v(xarray.xr4c11.qb)=0 v(xarray.xr4c12.q)={vdd} v(xarray.xr4c12.qb)=0 v(xarray.xr4c13.q)={vdd} v(xarray.xr4c13.qb)=0 v(xarray.xr4c14.q)={vdd} v(xarray.xr4c14.qb)=0 v(xarray.xr4c15.q)={vdd} v(xarray.xr4c15.qb)=0
.ic v(xarray.xr5c0.q)={vdd} v(xarray.xr5c0.qb)=0 v(xarray.xr5c1.q)={vdd} v(xarray.xr5c1.qb)=0 v(xarray.xr5c2.q)={vdd} v(xarray.xr5c2.qb)=0 v(xarray.xr5c3.q)={vdd} v(xarray.xr5c3.qb)=0 v(xarray.xr5c4.q)={vdd} v(xarray.xr5c4.qb)=0 v(xarray.xr5c5.q)={vdd} v(xarray.xr5c5.qb)=0 v(xarray.xr5c6.q)={vdd} v(xarray.xr5c6.qb)=0 v(xarray.xr5c7.q)={vdd} v(xarray.xr5c7.qb)=0
.ic v(xarray.xr5c8.q)={vdd} v(xarray.xr5c8.qb)=0 v(xarray.xr5c9.q)={vdd} v(xarray.xr5c9.qb)=0 v(xarray.xr5c10.q)={vdd} v(xarray.xr5c10.qb)=0 v(xarray.xr5c11.q)={vdd} v(xarray.xr5c11.qb)=0 v(xarray.xr5c12.q)={vdd} v(xarray.xr5c12.qb)=0 v(xarray.xr5c13.q)={vdd} v(xarray.xr5c13.qb)=0 v(xarray.xr5c14.q)={vdd} v(xarray.xr5c14.qb)=0 v(xarray.xr5c15.q)={vdd} v(xarray.xr5c15.qb)=0
.ic v(xarray.xr6c0.q)={vdd} v(xarray.xr6c0.qb)=0 v(xarray.xr6c1.q)={vdd} v(xarray.xr6c1.qb)=0 v(xarray.xr6c2.q)={vdd} v(xarray.xr6c2.qb)=0 v(xarray.xr6c3.q)={vdd} v(xarray.xr6c3.qb)=0 v(xarray.xr6c4.q)={vdd} v(xarray.xr6c4.qb)=0 v(xarray.xr6c5.q)={vdd} v(xarray.xr6c5.qb)=0 v(xarray.xr6c6.q)={vdd} v(xarray.xr6c6.qb)=0 v(xarray.xr6c7.q)={vdd} v(xarray.xr6c7.qb)=0
.ic v(xarray.xr6c8.q)={vdd} v(xarray.xr6c8.qb)=0 v(xarray.xr6c9.q)={vdd} v(xarray.xr6c9.qb)=0 v(xarray.xr6c10.q)={vdd} v(xarray.xr6c10.qb)=0 v(xarray.xr6c11.q)={vdd} v(xarray.xr6c11.qb)=0 v(xarray.xr6c12.q)={vdd} v(xarray.xr6c12.qb)=0 v(xarray.xr6c13.q)={vdd} v(xarray.xr6c13.qb)=0 v(xarray.xr6c14.q)={vdd} v(xarray.xr6c14.qb)=0 v(xarray.xr6c15.q)={vdd} v(xarray.xr6c15.qb)=0
.ic v(xarray.xr7c0.q)={vdd} v(xarray.xr7c0.qb)=0 v(xarray.xr7c1.q)={vdd} v(xarray.xr7c1.qb)=0 v(xarray.xr7c2.q)={vdd} v(xarray.xr7c2.qb)=0 v(xarray.xr7c3.q)={vdd} v(xarray.xr7c3.qb)=0 v(xarray.xr7c4.q)={vdd} v(xarray.xr7c4.qb)=0 v(xarray.xr7c5.q)={vdd} v(xarray.xr7c5.qb)=0 v(xarray.xr7c6.q)={vdd} v(xarray.xr7c6.qb)=0 v(xarray.xr7c7.q)={vdd} v(xarray.xr7c7.qb)=0
.ic v(xarray.xr7c8.q)={vdd} v(xarray.xr7c8.qb)=0 v(xarray.xr7c9.q)={vdd} v(xarray.xr7c9.qb)=0 v(xarray.xr7c10.q)={vdd} v(xarray.xr7c10.qb)=0 v(xarray.xr7c11.q)={vdd} v(xarray.xr7c11.qb)=0 v(xarray.xr7c12.q)={vdd} v(xarray.xr7c12.qb)=0 v(xarray.xr7c13.q)={vdd} v(xarray.xr7c13.qb)=0 v(xarray.xr7c14.q)={vdd} v(xarray.xr7c14.qb)=0 v(xarray.xr7c15.q)={vdd} v(xarray.xr7c15.qb)=0
.ic v(xarray.xr8c0.q)={vdd} v(xarray.xr8c0.qb)=0 v(xarray.xr8c1.q)={vdd} v(xarray.xr8c1.qb)=0 v(xarray.xr8c2.q)={vdd} v(xarray.xr8c2.qb)=0 v(xarray.xr8c3.q)={vdd} v(xarray.xr8c3.qb)=0 v(xarray.xr8c4.q)={vdd} v(xarray.xr8c4.qb)=0 v(xarray.xr8c5.q)={vdd} v(xarray.xr8c5.qb)=0 v(xarray.xr8c6.q)={vdd} v(xarray.xr8c6.qb)=0 v(xarray.xr8c7.q)={vdd} v(xarray.xr8c7.qb)=0
.ic v(xarray.xr8c8.q)={vdd} v(xarray.xr8c8.qb)=0 v(xarray.xr8c9.q)={vdd} v(xarray.xr8c9.qb)=0 v(xarray.xr8c10.q)={vdd} v(xarray.xr8c10.qb)=0 v(xarray.xr8c11.q)={vdd} v(xarray.xr8c11.qb)=0 v(xarray.xr8c12.q)={vdd} v(xarray.xr8c12.qb)=0 v(xarray.xr8c13.q)={vdd} v(xarray.xr8c13.qb)=0 v(xarray.xr8c14.q)={vdd} v(xarray.xr8c14.qb)=0 v(xarray.xr8c15.q)={vdd} v(xarray.xr8c15.qb)=0
.ic v(xarray.xr9c0.q)={vdd} v(xarray.xr9c0.qb)=0 v(xarray.xr9c1.q)={vdd} v(xarray.xr9c1.qb)=0 v(xarray.xr9c2.q)={vdd} v(xarray.xr9c2.qb)=0 v(xarray.xr9c3.q)={vdd} v(xarray.xr9c3.qb)=0 v(xarray.xr9c4.q)={vdd} v(xarray.xr9c4.qb)=0 v(xarray.xr9c5.q)={vdd} v(xarray.xr9c5.qb)=0 v(xarray.xr9c6.q)={vdd} v(xarray.xr9c6.qb)=0 v(xarray.xr9c7.q)={vdd} v(xarray.xr9c7.qb)=0
.ic v(xarray.xr9c8.q)={vdd} v(xarray.xr9c8.qb)=0 v(xarray.xr9c9.q)={vdd} v(xarray.xr9c9.qb)=0 v(xarray.xr9c10.q)={vdd} v(xarray.xr9c10.qb)=0 v(xarray.xr9c11.q)={vdd} v(xarray.xr9c11.qb)=0 v(xarray.xr9c12.q)={vdd} v(xarray.xr9c12.qb)=0 v(xarray.xr9c13.q)={vdd} v(xarray.xr9c13.qb)=0 v(xarray.xr9c14.q)={vdd} v(xarray.xr9c14.qb)=0 v(xarray.xr9c15.q)={vdd} v(xarray.xr9c15.qb)=0
.ic v(xarray.xr10c0.q)={vdd} v(xarray.xr10c0.qb)=0 v(xarray.xr10c1.q)={vdd} v(xarray.xr10c1.qb)=0 v(xarray.xr10c2.q)={vdd} v(xarray.xr10c2.qb)=0 v(xarray.xr10c3.q)={vdd} v(xarray.xr10c3.qb)=0 v(xarray.xr10c4.q)={vdd} v(xarray.xr10c4.qb)=0 v(xarray.xr10c5.q)={vdd} v(xarray.xr10c5.qb)=0 v(xarray.xr10c6.q)={vdd} v(xarray.xr10c6.qb)=0 v(xarray.xr10c7.q)={vdd} v(xarray.xr10c7.qb)=0
.ic v(xarray.xr10c8.q)={vdd} v(xarray.xr10c8.qb)=0 v(xarray.xr10c9.q)={vdd} v(xarray.xr10c9.qb)=0 v(xarray.xr10c10.q)={vdd} v(xarray.xr10c10.qb)=0 v(xarray.xr10c11.q)={vdd} v(xarray.xr10c11.qb)=0 v(xarray.xr10c12.q)={vdd} v(xarray.xr10c12.qb)=0 v(xarray.xr10c13.q)={vdd} v(xarray.xr10c13.qb)=0 v(xarray.xr10c14.q)={vdd} v(xarray.xr10c14.qb)=0 v(xarray.xr10c15.q)={vdd} v(xarray.xr10c15.qb)=0
.ic v(xarray.xr11c0.q)={vdd} v(xarray.xr11c0.qb)=0 v(xarray.xr11c1.q)={vdd} v(xarray.xr11c1.qb)=0 v(xarray.xr11c2.q)={vdd} v(xarray.xr11c2.qb)=0 v(xarray.xr11c3.q)={vdd} v(xarray.xr11c3.qb)=0 v(xarray.xr11c4.q)={vdd} v(xarray.xr11c4.qb)=0 v(xarray.xr11c5.q)={vdd} v(xarray.xr11c5.qb)=0 v(xarray.xr11c6.q)={vdd} v(xarray.xr11c6.qb)=0 v(xarray.xr11c7.q)={vdd} v(xarray.xr11c7.qb)=0
.ic v(xarray.xr11c8.q)={vdd} v(xarray.xr11c8.qb)=0 v(xarray.xr11c9.q)={vdd} v(xarray.xr11c9.qb)=0 v(xarray.xr11c10.q)={vdd} v(xarray.xr11c10.qb)=0 v(xarray.xr11c11.q)={vdd} v(xarray.xr11c11.qb)=0 v(xarray.xr11c12.q)={vdd} v(xarray.xr11c12.qb)=0 v(xarray.xr11c13.q)={vdd} v(xarray.xr11c13.qb)=0 v(xarray.xr11c14.q)={vdd} v(xarray.xr11c14.qb)=0 v(xarray.xr11c15.q)={vdd} v(xarray.xr11c15.qb)=0
.ic v(xarray.xr12c0.q)={vdd} v(xarray.xr12c0.qb)=0 v(xarray.xr12c1.q)={vdd} v(xarray.xr12c1.qb)=0 v(xarray.xr12c2.q)={vdd} v(xarray.xr12c2.qb)=0 v(xarray.xr12c3.q)={vdd} v(xarray.xr12c3.qb)=0 v(xarray.xr12c4.q)={vdd} v(xarray.xr12c4.qb)=0 v(xarray.xr12c5.q)={vdd} v(xarray.xr12c5.qb)=0 v(xarray.xr12c6.q)={vdd} v(xarray.xr12c6.qb)=0 v(xarray.xr12c7.q)={vdd} v(xarray.xr12c7.qb)=0
.ic v(xarray.xr12c8.q)={vdd} v(xarray.xr12c8.qb)=0 v(xarray.xr12c9.q)={vdd} v(xarray.xr12c9.qb)=0 v(xarray.xr12c10.q)={vdd} v(xarray.xr12c10.qb)=0 v(xarray.xr12c11.q)={vdd} v(xarray.xr12c11.qb)=0 v(xarray.xr12c12.q)={vdd} v(xarray.xr12c12.qb)=0 v(xarray.xr12c13.q)={vdd} v(xarray.xr12c13.qb)=0 v(xarray.xr12c14.q)={vdd} v(xarray.xr12c14.qb)=0 v(xarray.xr12c15.q)={vdd} v(xarray.xr12c15.qb)=0
.ic v(xarray.xr13c0.q)={vdd} v(xarray.xr13c0.qb)=0 v(xarray.xr13c1.q)={vdd} v(xarray.xr13c1.qb)=0 v(xarray.xr13c2.q)={vdd} v(xarray.xr13c2.qb)=0 v(xarray.xr13c3.q)={vdd} v(xarray.xr13c3.qb)=0 v(xarray.xr13c4.q)={vdd} v(xarray.xr13c4.qb)=0 v(xarray.xr13c5.q)={vdd} v(xarray.xr13c5.qb)=0 v(xarray.xr13c6.q)={vdd} v(xarray.xr13c6.qb)=0 v(xarray.xr13c7.q)={vdd} v(xarray.xr13c7.qb)=0
.ic v(xarray.xr13c8.q)={vdd} v(xarray.xr13c8.qb)=0 v(xarray.xr13c9.q)={vdd} v(xarray.xr13c9.qb)=0 v(xarray.xr13c10.q)={vdd} v(xarray.xr13c10.qb)=0 v(xarray.xr13c11.q)={vdd} v(xarray.xr13c11.qb)=0 v(xarray.xr13c12.q)={vdd} v(xarray.xr13c12.qb)=0 v(xarray.xr13c13.q)={vdd} v(xarray.xr13c13.qb)=0 v(xarray.xr13c14.q)={vdd} v(xarray.xr13c14.qb)=0 v(xarray.xr13c15.q)={vdd} v(xarray.xr13c15.qb)=0
.ic v(xarray.xr14c0.q)={vdd} v(xarray.xr14c0.qb)=0 v(xarray.xr14c1.q)={vdd} v(xarray.xr14c1.qb)=0 v(xarray.xr14c2.q)={vdd} v(xarray.xr14c2.qb)=0 v(xarray.xr14c3.q)={vdd} v(xarray.xr14c3.qb)=0 v(xarray.xr14c4.q)={vdd} v(xarray.xr14c4.qb)=0 v(xarray.xr14c5.q)={vdd} v(xarray.xr14c5.qb)=0 v(xarray.xr14c6.q)={vdd} v(xarray.xr14c6.qb)=0 v(xarray.xr14c7.q)={vdd} v(xarray.xr14c7.qb)=0
.ic v(xarray.xr14c8.q)={vdd} v(xarray.xr14c8.qb)=0 v(xarray.xr14c9.q)={vdd} v(xarray.xr14c9.qb)=0 v(xarray.xr14c10.q)={vdd} v(xarray.xr14c10.qb)=0 v(xarray.xr14c11.q)={vdd} v(xarray.xr14c11.qb)=0 v(xarray.xr14c12.q)={vdd} v(xarray.xr14c12.qb)=0 v(xarray.xr14c13.q)={vdd} v(xarray.xr14c13.qb)=0 v(xarray.xr14c14.q)={vdd} v(xarray.xr14c14.qb)=0 v(xarray.xr14c15.q)={vdd} v(xarray.xr14c15.qb)=0
.ic v(xarray.xr15c0.q)=0 v(xarray.xr15c0.qb)={vdd} v(xarray.xr15c1.q)=0 v(xarray.xr15c1.qb)={vdd} v(xarray.xr15c2.q)=0 v(xarray.xr15c2.qb)={vdd} v(xarray.xr15c3.q)=0 v(xarray.xr15c3.qb)={vdd} v(xarray.xr15c4.q)=0 v(xarray.xr15c4.qb)={vdd} v(xarray.xr15c5.q)=0 v(xarray.xr15c5.qb)={vdd} v(xarray.xr15c6.q)=0 v(xarray.xr15c6.qb)={vdd} v(xarray.xr15c7.q)=0 v(xarray.xr15c7.qb)={vdd}
.ic v(xarray.xr15c8.q)=0 v(xarray.xr15c8.qb)={vdd} v(xarray.xr15c9.q)=0 v(xarray.xr15c9.qb)={vdd} v(xarray.xr15c10.q)=0 v(xarray.xr15c10.qb)={vdd} v(xarray.xr15c11.q)=0 v(xarray.xr15c11.qb)={vdd} v(xarray.xr15c12.q)=0 v(xarray.xr15c12.qb)={vdd} v(xarray.xr15c13.q)=0 v(xarray.xr15c13.qb)={vdd} v(xarray.xr15c14.q)=0 v(xarray.xr15c14.qb)={vdd} v(xarray.xr15c15.q)=0 v(xarray.xr15c15.qb)={vdd}
.ic v(bl14)={vdd} v(bl15)={vdd} v(blb14)={vdd} v(blb15)={vdd}
.ic v(wlb)={vdd} v(wl15)=0 v(na)=0 v(nb)=0
.ic v(xslice.mbl)={vdd} v(xslice.mblb)={vdd} v(xslice.sa)={vdd} v(xslice.sab)={vdd} v(xslice.dinb)={vdd}
.ic v(xslice.nsa)=0 v(xslice.nsab)=0 v(xslice.q)={vdd} v(xslice.qb)=0 v(dout)={vdd}

.options method=gear reltol=1e-4 klu num_threads=1
.tran 5p 2n uic

.control
save v(vdd) v(wl15) v(bl15) v(blb15) v(xarray.xr15c15.q) v(xarray.xr14c15.qb)
run
wrdata array_split.txt v(wl15) v(bl15) v(blb15) v(xarray.xr15c15.q) v(xarray.xr14c15.qb)

meas tran supply find v(vdd) at=0.5n
let half = supply / 2
let bitlines = v(blb15) - v(bl15)

* start state, the selected cell and one beside it in its column kept through the lead-in
let lead = (time ge 0.2e-9) & (time le 1.1e-9)
let changed = (vecmax(v(xarray.xr15c15.q) * lead) gt 0.1 * supply)
let changed = changed + (vecmax(v(xarray.xr14c15.qb) * lead) gt 0.1 * supply)
if changed > 0
echo Error: the start state changed in the lead-in
end

* 0.3 ns after the word line's near end crosses half the supply; uic kicks it at the start
meas tran t_word when v(wl15)=$&half rise=1 td=1n
let t_sense = t_word + 0.3e-9
meas tran split find bitlines at=$&t_sense
let t_word_ns = (t_word - 1.15e-9) * 1e9
let split_mv = split * 1e3
print t_word_ns
print split_mv
rusage time
.endc
.end
