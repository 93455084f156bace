.subckt slice_drive preb ysel0 ysel1 sae renb force pg ys0 ysb0 ys1 ysb1 iso le vdd vss

* one set of forced gates on vdd for all eight slices
* every control from vddp enters a gate that force overrides, so a collapsed periphery leaves
* precharge on, the mux and isolation off and the output latches closed
xfbn forceb force vss vss sg13_lv_nmos w=0.6u l=0.13u       $ four nand inputs, about 15 fF
xfbp forceb force vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* precharge gate
xpan pgn preb pgx vss sg13_lv_nmos w=1.2u l=0.13u           $ fanout of three into the driver
xpbn pgx forceb vss vss sg13_lv_nmos w=1.2u l=0.13u
xpap pgn preb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpbp pgn forceb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpgn pg pgn vss vss sg13_lv_nmos w=1.5u l=0.13u
xpgp pg pgn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2          $ 48 precharge gates and 32 um of wire, about 39 fF; its rise ends precharge

* column select, even column
xa0n ysb0 ysel0 ya0 vss sg13_lv_nmos w=1.2u l=0.13u
xb0n ya0 forceb vss vss sg13_lv_nmos w=1.2u l=0.13u
xa0p ysb0 ysel0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u         $ 16 pmos mux gates, the inverter and wire, about 45 fF, settles in the high phase
xb0p ysb0 forceb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xy0n ys0 ysb0 vss vss sg13_lv_nmos w=1u l=0.13u
xy0p ys0 ysb0 vdd vdd sg13_lv_pmos w=2u l=0.13u             $ 16 nmos mux gates and wire, about 23 fF

* column select, odd column
xa1n ysb1 ysel1 ya1 vss sg13_lv_nmos w=1.2u l=0.13u
xb1n ya1 forceb vss vss sg13_lv_nmos w=1.2u l=0.13u
xa1p ysb1 ysel1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xb1p ysb1 forceb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xy1n ys1 ysb1 vss vss sg13_lv_nmos w=1u l=0.13u
xy1p ys1 ysb1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* output latch enable
xlan len sae lx vss sg13_lv_nmos w=1.5u l=0.13u
xlbn lx forceb vss vss sg13_lv_nmos w=1.5u l=0.13u
xlap len sae vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xlbp len forceb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xlen le len vss vss sg13_lv_nmos w=1.5u l=0.13u             $ 16 latch write gates and wire, about 41 fF
xlep le len vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* isolation
* open only in a read, from the end of precharge until sense enable rises. renb from the control shuts it
* with sense enable and holds it shut until the next high phase
xw1n ipn preb iw1 vss sg13_lv_nmos w=0.9u l=0.13u
xw2n iw1 forceb vss vss sg13_lv_nmos w=0.9u l=0.13u
xw1p ipn preb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xw2p ipn forceb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi1 ix1 sae vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xi2 ix2 renb ix1 vdd sg13_lv_pmos w=1.5u l=0.13u
xi3 isn ipn ix2 vdd sg13_lv_pmos w=1.5u l=0.13u
xi4 isn sae vss vss sg13_lv_nmos w=1.5u l=0.13u             $ cuts by itself where renb is held open
xi5 isn renb vss vss sg13_lv_nmos w=1.5u l=0.13u            $ the cut, renb rises with sense enable
xi6 isn ipn vss vss sg13_lv_nmos w=0.6u l=0.13u
xi7 iso isn vss vss sg13_lv_nmos w=1.5u l=0.13u            $ opens by the time the word line rises
xi8 iso isn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          $ 16 isolation gates, 8 amplifier tails and wire, about 70 fF
.ends slice_drive
