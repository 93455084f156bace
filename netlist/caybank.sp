.subckt caybank clk ce we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7
+ sleep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss

* power gating
xsleep sleep vddp ready clamp force vdd vss sleep_ctrl

* control and column select
xcontrol clk ck ckb ce we addr0 ready preb wlen sae renb ysel0 ysel1 wen vdd vddp vss control

* register clock, row address and data registers
xclock clk ck ckb vddp vss register_clock
xra1 addr1 ck ckb ra1 vddp vss dff
xra2 addr2 ck ckb ra2 vddp vss dff
xra3 addr3 ck ckb ra3 vddp vss dff
xra4 addr4 ck ckb ra4 vddp vss dff
xrd0 din0 ck ckb rd0 vddp vss dff
xrd1 din1 ck ckb rd1 vddp vss dff
xrd2 din2 ck ckb rd2 vddp vss dff
xrd3 din3 ck ckb rd3 vddp vss dff
xrd4 din4 ck ckb rd4 vddp vss dff
xrd5 din5 ck ckb rd5 vddp vss dff
xrd6 din6 ck ckb rd6 vddp vss dff
xrd7 din7 ck ckb rd7 vddp vss dff

* row decoder and array
xrow ra1 ra2 ra3 ra4 wlen clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vddp vss row_decoder
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vdd vss array

* sense slices and their forced control gates
xdrive preb ysel0 ysel1 sae renb force pg ys0 ysb0 ys1 ysb1 iso le vdd vss slice_drive
xslice0 bl0 bl1 blb0 blb1 pg ys0 ysb0 ys1 ysb1 iso le sae wen rd0 dout0 vdd vddp vss sense_slice
xslice1 bl2 bl3 blb2 blb3 pg ys0 ysb0 ys1 ysb1 iso le sae wen rd1 dout1 vdd vddp vss sense_slice
xslice2 bl4 bl5 blb4 blb5 pg ys0 ysb0 ys1 ysb1 iso le sae wen rd2 dout2 vdd vddp vss sense_slice
xslice3 bl6 bl7 blb6 blb7 pg ys0 ysb0 ys1 ysb1 iso le sae wen rd3 dout3 vdd vddp vss sense_slice
xslice4 bl8 bl9 blb8 blb9 pg ys0 ysb0 ys1 ysb1 iso le sae wen rd4 dout4 vdd vddp vss sense_slice
xslice5 bl10 bl11 blb10 blb11 pg ys0 ysb0 ys1 ysb1 iso le sae wen rd5 dout5 vdd vddp vss sense_slice
xslice6 bl12 bl13 blb12 blb13 pg ys0 ysb0 ys1 ysb1 iso le sae wen rd6 dout6 vdd vddp vss sense_slice
xslice7 bl14 bl15 blb14 blb15 pg ys0 ysb0 ys1 ysb1 iso le sae wen rd7 dout7 vdd vddp vss sense_slice

* wire loads between blocks, for slices at a 3.8 um pitch and a decoder 30 um tall; the control lines
* along the slices are carried by the slices' extracted layout
cwclk clk vss 3f       $ 20 um to the register clock and control
cwck ck vss 12f        $ 80 um of metal2 to 15 registers
cwckb ckb vss 12f      $ 80 um of metal2 to 15 registers
cwpreb preb vss 2f     $ 10 um to the slice drivers
cwysel0 ysel0 vss 2f   $ 10 um to the slice drivers
cwysel1 ysel1 vss 2f   $ 10 um to the slice drivers
cwrenb renb vss 2f     $ 10 um to the slice drivers
cwwlen wlen vss 5f     $ 30 um up the word-line drivers
cwclamp clamp vss 5f   $ 30 um up the word-line clamps
cwforce force vss 3f   $ 20 um from the sleep controller to the slice drivers
cwready ready vss 3f   $ 20 um to control
.ends caybank
