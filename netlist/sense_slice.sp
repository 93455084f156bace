.subckt sense_slice bl0 bl1 blb0 blb1 pg ys0 ysb0 ys1 ysb1 iso le sae wen din dout vdd vddp vss

* precharge and equalise, both columns
xp0a bl0 pg vdd vdd sg13_lv_pmos w=0.5u l=0.13u           $ 27 fF back from 0 V well inside the high phase
xp0b blb0 pg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp0e bl0 pg blb0 vdd sg13_lv_pmos w=0.5u l=0.13u
xp1a bl1 pg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp1b blb1 pg vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp1e bl1 pg blb1 vdd sg13_lv_pmos w=0.5u l=0.13u

* column mux
xm0a bl0 ys0 mbl vss sg13_lv_nmos w=0.6u l=0.13u          $ nmos half carries the write
xm0b bl0 ysb0 mbl vdd sg13_lv_pmos w=1u l=0.13u         $ pmos half carries the read near vdd, sized so the amplifier nodes follow the bitlines
xm0c blb0 ys0 mblb vss sg13_lv_nmos w=0.6u l=0.13u
xm0d blb0 ysb0 mblb vdd sg13_lv_pmos w=1u l=0.13u
xm1a bl1 ys1 mbl vss sg13_lv_nmos w=0.6u l=0.13u
xm1b bl1 ysb1 mbl vdd sg13_lv_pmos w=1u l=0.13u
xm1c blb1 ys1 mblb vss sg13_lv_nmos w=0.6u l=0.13u
xm1d blb1 ysb1 mblb vdd sg13_lv_pmos w=1u l=0.13u

* write driver
xwin dinb din vss vss sg13_lv_nmos w=0.3u l=0.13u
xwip dinb din vddp vdd sg13_lv_pmos w=0.6u l=0.13u         $ drawn in the vdd well below the write driver, its junctions reverse-biased in sleep
xw1 mbl wen wx1 vss sg13_lv_nmos w=1.2u l=0.13u           $ pulls 27 fF through the mux in 0.15 ns at sf_cold
xw2 wx1 dinb vss vss sg13_lv_nmos w=1.2u l=0.13u
xw3 mblb wen wx2 vss sg13_lv_nmos w=1.2u l=0.13u
xw4 wx2 din vss vss sg13_lv_nmos w=1.2u l=0.13u

* bitline isolation
xs1 mbl iso sa vdd sg13_lv_pmos w=1.2u l=0.13u            $ with the mux, about 6 kohm from bitline to amplifier node
xs2 mblb iso sab vdd sg13_lv_pmos w=1.2u l=0.13u

* amplifier precharge and equalise
* they pull to vddp, since a pull to vdd would forward-bias the amplifier's pmos drains into the
* collapsed vddp well in sleep
xr1 sa pg vddp vddp sg13_lv_pmos w=0.15u l=0.13u          $ least width, a node read low back to vddp in 0.6 ns of the high phase
xr2 sab pg vddp vddp sg13_lv_pmos w=0.15u l=0.13u
xr3 sa pg sab vddp sg13_lv_pmos w=0.3u l=0.13u            $ drawn as two halves, one beside each node

* sense amplifier
* input pair of 0.4 um2 each, 6.2 mV threshold sigma a device, so 8.7 mV for the pair's difference
* before the loads add to it (about 9 mV in all) against 10 mV; gm/ID 3.7 at half the tail current at ss_cold
xa1 sa sab tail vss sg13_lv_nmos w=1.6u l=0.25u
xa2 sab sa tail vss sg13_lv_nmos w=1.6u l=0.25u
xa3 sa sab vddp vddp sg13_lv_pmos w=0.8u l=0.25u
xa4 sab sa vddp vddp sg13_lv_pmos w=0.8u l=0.25u
xa5 tail sae tx vss sg13_lv_nmos w=1.5u l=0.13u           $ narrow for the read energy, with xa6 about 0.85 ns from sense enable to DOUT at ss_cold
xa6 tx iso vss vss sg13_lv_nmos w=1.5u l=0.13u             $ fires only once the isolation is cut, so no bitline is pulled in regeneration

* output latch
* each side is written only by a resolved amplifier, its own node below the nor's trip point and the
* other node above its inverter's, so not while both nodes dip in regeneration. Both amplifier nodes
* see the same two gates, so the latch state cannot load one side and shift the offset
xnan nsa sa vss vss sg13_lv_nmos w=0.3u l=0.13u
xnap nsa sa vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xnbn nsab sab vss vss sg13_lv_nmos w=0.3u l=0.13u
xnbp nsab sab vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xdan da sa vss vss sg13_lv_nmos w=0.3u l=0.13u
xdbn da nsab vss vss sg13_lv_nmos w=0.3u l=0.13u
xdap dx1 nsab vddp vddp sg13_lv_pmos w=0.6u l=0.13u        $ two in series into one 1.2 um gate
xdbp da sa dx1 vddp sg13_lv_pmos w=0.6u l=0.13u
xdcn db sab vss vss sg13_lv_nmos w=0.3u l=0.13u
xddn db nsa vss vss sg13_lv_nmos w=0.3u l=0.13u
xdcp dx2 nsa vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xddp db sab dx2 vddp sg13_lv_pmos w=0.6u l=0.13u
xo1 q da ox1 vss sg13_lv_nmos w=1.2u l=0.13u            $ writes against the 0.6 um keeper pull-up
xo2 ox1 le vss vss sg13_lv_nmos w=1.2u l=0.13u
xo3 qb db ox2 vss sg13_lv_nmos w=1.2u l=0.13u
xo4 ox2 le vss vss sg13_lv_nmos w=1.2u l=0.13u
xk1 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xk2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xk3 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xk4 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* output driver, a register input and 20 um of wire
xdn dout qb vss vss sg13_lv_nmos w=1u l=0.13u
xdp dout qb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends sense_slice
