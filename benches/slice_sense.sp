caybank sense slice, sense enable to DOUT with the register load
.include ../netlist/slice_drive.sp

.param split=0.12               $ least split at sense enable, slowest corner

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

xdrive preb ysel0 ysel1 sae renb force pg ys0 ysb0 ys1 ysb1 iso le vdd 0 slice_drive
xslice bl0 bl1 blb0 blb1 pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout vdd vdd 0 sense_slice
xregister register_q register_qn 0 dout vbench vbench 0 sg13g2_dfrbp_1
cdout dout 0 3f                 $ 20 um of wire to the register

* other seven slices
* they are full instances rather than estimated capacitors, so once the layout is listed the control
* lines carry the drawn gate and wire load of all eight. Their bitlines are held at the supply.
xslice1 vdd vdd vdd vdd pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout1 vdd vdd 0 sense_slice
xslice2 vdd vdd vdd vdd pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout2 vdd vdd 0 sense_slice
xslice3 vdd vdd vdd vdd pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout3 vdd vdd 0 sense_slice
xslice4 vdd vdd vdd vdd pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout4 vdd vdd 0 sense_slice
xslice5 vdd vdd vdd vdd pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout5 vdd vdd 0 sense_slice
xslice6 vdd vdd vdd vdd pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout6 vdd vdd 0 sense_slice
xslice7 vdd vdd vdd vdd pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout7 vdd vdd 0 sense_slice

* bitlines
* each read pulls one bitline down by the split through 1 kohm. Sense enable comes 0.4 ns after the
* pull ends, so the amplifier nodes behind the mux and isolation hold the whole split.
cbl0 bl0 0 27f
cblb0 blb0 0 27f
cbl1 bl1 0 27f
cblb1 blb1 0 27f
vbl0 bl0_src 0 pwl(0 {vdd} 8.15n {vdd} 8.35n {vdd-split} 13n {vdd-split} 13.1n {vdd})
vblb1 blb1_src 0 pwl(0 {vdd} 18.15n {vdd} 18.35n {vdd-split} 23n {vdd-split} 23.1n {vdd})
vbl1 bl1_src 0 pwl(0 {vdd} 28.15n {vdd} 28.35n {vdd-split} 33n {vdd-split} 33.1n {vdd})
vblb0 blb0_src 0 pwl(0 {vdd} 38.15n {vdd} 38.35n {vdd-split} 43n {vdd-split} 43.1n {vdd})
rbl0 bl0_src bl0 1k
rblb0 blb0_src blb0 1k
rbl1 bl1_src bl1 1k
rblb1 blb1_src blb1 1k

* control inputs through 200 ohm
* four reads with precharge ending at 8, 18, 28 and 38 ns: column 0 reads 0, column 1 reads 1,
* column 1 reads 0 and column 0 reads 1, so DOUT always starts at the complement. Sense enable stays
* high for 0.9 ns, the control block's pulse at ss_cold, at every corner. The read window renb shuts with
* sense enable and opens again in the next high phase, as the control's does.
vpreb preb_src 0 pwl(0 0 8n 0 8.1n {vdd} 13n {vdd} 13.1n 0 18n 0 18.1n {vdd} 23n {vdd} 23.1n 0 28n 0 28.1n {vdd} 33n {vdd} 33.1n 0 38n 0 38.1n {vdd})
vysel0 ysel0_src 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 33n 0 33.1n {vdd})
vysel1 ysel1_src 0 pwl(0 0 13n 0 13.1n {vdd} 33n {vdd} 33.1n 0)
vsae sae_src 0 pwl(0 0 8.75n 0 8.85n {vdd} 9.65n {vdd} 9.75n 0 18.75n 0 18.85n {vdd} 19.65n {vdd} 19.75n 0 28.75n 0 28.85n {vdd} 29.65n {vdd} 29.75n 0 38.75n 0 38.85n {vdd} 39.65n {vdd} 39.75n 0)
vrenb renb_src 0 pwl(0 0 8.75n 0 8.85n {vdd} 13.5n {vdd} 13.6n 0 18.75n 0 18.85n {vdd} 23.5n {vdd} 23.6n 0 28.75n 0 28.85n {vdd} 33.5n {vdd} 33.6n 0 38.75n 0 38.85n {vdd})
vforce force_src 0 pwl(0 0)
vwen wen_src 0 pwl(0 0)
vdin din_src 0 pwl(0 0)
rpreb preb_src preb 200
rysel0 ysel0_src ysel0 200
rysel1 ysel1_src ysel1 200
rsae sae_src sae 200
rrenb renb_src renb 200
rforce force_src force 200
rwen wen_src wen 200
rdin din_src din 200

* start precharged, column 0 selected, DOUT at 1
.ic v(ysel0)={vdd} v(xdrive.forceb)={vdd} v(xdrive.pgn)={vdd} v(ys0)={vdd} v(ysb1)={vdd}
.ic v(xdrive.len)={vdd} v(xdrive.ipn)={vdd} v(iso)={vdd}
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd}
.ic v(xslice.mbl)={vdd} v(xslice.mblb)={vdd} v(xslice.sa)={vdd} v(xslice.sab)={vdd} v(xslice.dinb)={vdd}
.ic v(xslice.q)={vdd} v(xslice.qb)=0 v(dout)={vdd}
.ic v(xslice1.mbl)={vdd} v(xslice1.mblb)={vdd} v(xslice1.sa)={vdd} v(xslice1.sab)={vdd} v(xslice1.dinb)={vdd} v(xslice1.q)={vdd} v(xslice1.qb)=0 v(dout1)={vdd}
.ic v(xslice2.mbl)={vdd} v(xslice2.mblb)={vdd} v(xslice2.sa)={vdd} v(xslice2.sab)={vdd} v(xslice2.dinb)={vdd} v(xslice2.q)={vdd} v(xslice2.qb)=0 v(dout2)={vdd}
.ic v(xslice3.mbl)={vdd} v(xslice3.mblb)={vdd} v(xslice3.sa)={vdd} v(xslice3.sab)={vdd} v(xslice3.dinb)={vdd} v(xslice3.q)={vdd} v(xslice3.qb)=0 v(dout3)={vdd}
.ic v(xslice4.mbl)={vdd} v(xslice4.mblb)={vdd} v(xslice4.sa)={vdd} v(xslice4.sab)={vdd} v(xslice4.dinb)={vdd} v(xslice4.q)={vdd} v(xslice4.qb)=0 v(dout4)={vdd}
.ic v(xslice5.mbl)={vdd} v(xslice5.mblb)={vdd} v(xslice5.sa)={vdd} v(xslice5.sab)={vdd} v(xslice5.dinb)={vdd} v(xslice5.q)={vdd} v(xslice5.qb)=0 v(dout5)={vdd}
.ic v(xslice6.mbl)={vdd} v(xslice6.mblb)={vdd} v(xslice6.sa)={vdd} v(xslice6.sab)={vdd} v(xslice6.dinb)={vdd} v(xslice6.q)={vdd} v(xslice6.qb)=0 v(dout6)={vdd}
.ic v(xslice7.mbl)={vdd} v(xslice7.mblb)={vdd} v(xslice7.sa)={vdd} v(xslice7.sab)={vdd} v(xslice7.dinb)={vdd} v(xslice7.q)={vdd} v(xslice7.qb)=0 v(dout7)={vdd}

.options method=gear reltol=1e-4 klu num_threads=1
.tran 0.1n 48n uic

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(sae) v(le) v(iso) v(dout) v(bl0) v(blb0) v(bl1) v(blb1) v(xslice.sa) v(xslice.sab) v(xslice.q) v(xslice.qb)
run
wrdata slice_sense.txt v(sae) v("le") v(iso) v(dout) v(bl0) v(blb0) v(bl1) v(blb1) v(xslice.sa) v(xslice.sab) v(xslice.q) v(xslice.qb)

meas tran supply find v(vdd) at=1n
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let bitlines0 = v(blb0) - v(bl0)
let bitlines1 = v(blb1) - v(bl1)
let amplifier = v(xslice.sab) - v(xslice.sa)

* start state held through the lead-in, before the first precharge ends
let lead = (time ge 2e-9) & (time le 7.9e-9)
if vecmax(lead) lt 0.5
echo Error: no time point in the lead-in's check window
end
let changed = (vecmin((v(xslice.q) - v(xslice.qb)) + 10 * (1 - lead)) lt 0.5 * supply)
let changed = changed + (vecmin(v(dout) + 10 * (1 - lead)) lt 0.9 * supply)
if changed > 0
echo Error: the start state changed in the lead-in
end

* sense enable of each read
meas tran sense1 when v(sae)=$&half rise=1
meas tran sense2 when v(sae)=$&half rise=2
meas tran sense3 when v(sae)=$&half rise=3
meas tran sense4 when v(sae)=$&half rise=4

* split there, bitlines and amplifier nodes
meas tran bitlines_at1 find bitlines0 at=$&sense1
meas tran bitlines_at2 find bitlines1 at=$&sense2
meas tran bitlines_at3 find bitlines1 at=$&sense3
meas tran bitlines_at4 find bitlines0 at=$&sense4
meas tran amplifier_at1 find amplifier at=$&sense1
meas tran amplifier_at2 find amplifier at=$&sense2
meas tran amplifier_at3 find amplifier at=$&sense3
meas tran amplifier_at4 find amplifier at=$&sense4

* DOUT within 10% of the supply, before the next read
* a read that never arrives keeps the value set here and counts as one clock period
let arrive1 = 0
let arrive2 = 0
let arrive3 = 0
let arrive4 = 0
meas tran arrive1 when v(dout)=$&low fall=1 from=$&sense1 to=18n
meas tran arrive2 when v(dout)=$&high rise=1 from=$&sense2 to=28n
meas tran arrive3 when v(dout)=$&low fall=1 from=$&sense3 to=38n
meas tran arrive4 when v(dout)=$&high rise=1 from=$&sense4 to=48n
let read1 = (arrive1 gt 0) * (arrive1 - sense1) * 1e9 + (arrive1 le 0) * 10
let read2 = (arrive2 gt 0) * (arrive2 - sense2) * 1e9 + (arrive2 le 0) * 10
let read3 = (arrive3 gt 0) * (arrive3 - sense3) * 1e9 + (arrive3 le 0) * 10
let read4 = (arrive4 gt 0) * (arrive4 - sense4) * 1e9 + (arrive4 le 0) * 10

let split1 = bitlines_at1
let split2 = -bitlines_at2
let split3 = bitlines_at3
let split4 = -bitlines_at4
let held1 = amplifier_at1
let held2 = -amplifier_at2
let held3 = amplifier_at3
let held4 = -amplifier_at4

compose falls values $&read1 $&read3
compose rises values $&read2 $&read4
compose reads values $&read1 $&read2 $&read3 $&read4
compose splits values $&split1 $&split2 $&split3 $&split4
compose held values $&held1 $&held2 $&held3 $&held4
let t_fall_ns = vecmax(falls)
let t_rise_ns = vecmax(rises)
let t_sense_ns = vecmax(reads)
let split_mv = vecmin(splits) * 1e3
let split_amplifier_mv = vecmin(held) * 1e3
print t_fall_ns
print t_rise_ns
print split_mv
print split_amplifier_mv
print t_sense_ns
rusage time
.endc
.end
