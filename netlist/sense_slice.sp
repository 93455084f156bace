.subckt sense_slice bl0 bl1 blb0 blb1 preb ysel0 ysel1 sae wen din force dout vdd vddp vss

* forced gates on vdd
* every control from vddp enters a nor with force, so a collapsed periphery leaves precharge on,
* the mux and isolation off and the output latch closed
xprn pre preb vss vss sg13_lv_nmos w=0.3u l=0.13u
xprp pre preb vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xpgp1 pgx pre vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpgp2 pg force pgx vdd sg13_lv_pmos w=0.8u l=0.13u        $ six precharge gates, 4 fF, sized for energy, not speed
xpgn1 pg pre vss vss sg13_lv_nmos w=0.3u l=0.13u
xpgn2 pg force vss vss sg13_lv_nmos w=0.3u l=0.13u

xy0n ysn0 ysel0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xy0p ysn0 ysel0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xy0a ysx0 ysn0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xy0b ys0 force ysx0 vdd sg13_lv_pmos w=0.8u l=0.13u
xy0c ys0 ysn0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xy0d ys0 force vss vss sg13_lv_nmos w=0.3u l=0.13u
xy0e ysb0 ys0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xy0f ysb0 ys0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

xy1n ysn1 ysel1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xy1p ysn1 ysel1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xy1a ysx1 ysn1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xy1b ys1 force ysx1 vdd sg13_lv_pmos w=0.8u l=0.13u
xy1c ys1 ysn1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xy1d ys1 force vss vss sg13_lv_nmos w=0.3u l=0.13u
xy1e ysb1 ys1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xy1f ysb1 ys1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* isolation opens only after the output latch has closed
xi1 ix1 sae vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xi2 ix2 le ix1 vdd sg13_lv_pmos w=0.8u l=0.13u
xi3 isn force ix2 vdd sg13_lv_pmos w=0.8u l=0.13u
xi4 isn sae vss vss sg13_lv_nmos w=0.6u l=0.13u          $ fast cut when sense enable rises
xi5 isn le vss vss sg13_lv_nmos w=0.3u l=0.13u
xi6 isn force vss vss sg13_lv_nmos w=0.3u l=0.13u
xi7 iso isn vss vss sg13_lv_nmos w=0.3u l=0.13u
xi8 iso isn vdd vdd sg13_lv_pmos w=0.6u l=0.13u

xl1n saen sae vss vss sg13_lv_nmos w=0.3u l=0.13u
xl1p saen sae vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xl2a lex saen vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xl2b le force lex vdd sg13_lv_pmos w=0.8u l=0.13u
xl2c le saen vss vss sg13_lv_nmos w=0.3u l=0.13u
xl2d le force vss vss sg13_lv_nmos w=0.3u l=0.13u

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
* input pair of 0.4 um2 each for an offset sigma under 10 mV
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
