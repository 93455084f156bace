.subckt sense_slice bl0 bl1 blb0 blb1 pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout vdd vddp vss

* precharge and equalise, both columns
xp0a bl0 pg vdd vdd sg13_lv_pmos w=0.5u l=0.13u           $ 27 fF back from 0 V well inside the high phase
xp0b blb0 pg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp0e bl0 pg blb0 vdd sg13_lv_pmos w=0.4u l=0.13u
xp1a bl1 pg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp1b blb1 pg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp1e bl1 pg blb1 vdd sg13_lv_pmos w=0.4u l=0.13u

* column mux
xm0a bl0 ys0 mbl vss sg13_lv_nmos w=0.6u l=0.13u          $ nmos half carries the write
xm0b bl0 ysb0 mbl vdd sg13_lv_pmos w=0.6u l=0.13u         $ pmos half carries the read near vdd
xm0c blb0 ys0 mblb vss sg13_lv_nmos w=0.6u l=0.13u
xm0d blb0 ysb0 mblb vdd sg13_lv_pmos w=0.6u l=0.13u
xm1a bl1 ys1 mbl vss sg13_lv_nmos w=0.6u l=0.13u
xm1b bl1 ysb1 mbl vdd sg13_lv_pmos w=0.6u l=0.13u
xm1c blb1 ys1 mblb vss sg13_lv_nmos w=0.6u l=0.13u
xm1d blb1 ysb1 mblb vdd sg13_lv_pmos w=0.6u l=0.13u

* write driver
xwin dinb din vss vss sg13_lv_nmos w=0.3u l=0.13u
xwip dinb din vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xw1 mbl wen wx1 vss sg13_lv_nmos w=1.2u l=0.13u           $ pulls 27 fF through the mux in 0.15 ns at sf_cold
xw2 wx1 dinb vss vss sg13_lv_nmos w=1.2u l=0.13u
xw3 mblb wen wx2 vss sg13_lv_nmos w=1.2u l=0.13u
xw4 wx2 din vss vss sg13_lv_nmos w=1.2u l=0.13u

* bitline isolation
xs1 mbl iso sa vdd sg13_lv_pmos w=0.8u l=0.13u
xs2 mblb iso sab vdd sg13_lv_pmos w=0.8u l=0.13u

* sense amplifier
* input pair of 0.4 um2 each, an offset sigma of 6.2 mV against 10 mV, gm/ID 3.7 at half the tail
* current at ss_cold
xa1 sa sab tail vss sg13_lv_nmos w=1.6u l=0.25u
xa2 sab sa tail vss sg13_lv_nmos w=1.6u l=0.25u
xa3 sa sab vddp vddp sg13_lv_pmos w=0.8u l=0.25u
xa4 sab sa vddp vddp sg13_lv_pmos w=0.8u l=0.25u
xa5 tail sae vss vss sg13_lv_nmos w=2u l=0.13u

* output latch
* both amplifier nodes see one inverter gate each, so the latch state cannot load one side and
* shift the offset with the last data read
xnan nsa sa vss vss sg13_lv_nmos w=0.3u l=0.13u
xnap nsa sa vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xnbn nsab sab vss vss sg13_lv_nmos w=0.3u l=0.13u
xnbp nsab sab vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xo1 q nsa ox1 vss sg13_lv_nmos w=1.2u l=0.13u           $ writes against the 0.6 um keeper pull-up
xo2 ox1 le vss vss sg13_lv_nmos w=1.2u l=0.13u
xo3 qb nsab ox2 vss sg13_lv_nmos w=1.2u l=0.13u
xo4 ox2 le vss vss sg13_lv_nmos w=1.2u l=0.13u
xk1 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xk2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xk3 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xk4 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* output driver, a register input and 20 um of wire
xdn dout qb vss vss sg13_lv_nmos w=1u l=0.13u
xdp dout qb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends sense_slice
