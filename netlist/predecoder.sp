.subckt predecoder a0 a1 p0 p1 p2 p3 vddp vss

* complements
xi0n a0b a0 vss vss sg13_lv_nmos w=0.3u l=0.13u        $ drives two nor gates, unit width at FO3.2 into 4.6 fF, tphl 107 ps at ss_cold by the inverter table
xi0p a0b a0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xi1n a1b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p a1b a1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u

* one-hot nor gates, each output drives four word-line nand gates and 30 um of wire, 11.9 fF
* the nor2 of the gate table, series pmos at four times the nmos width for an even edge,
* FO5.1 by input capacitance, tplh 272 ps at ss_cold
xp0a x0 a0 vddp vddp sg13_lv_pmos w=1.2u l=0.13u
xp0b p0 a1 x0 vddp sg13_lv_pmos w=1.2u l=0.13u
xn0a p0 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xn0b p0 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u

xp1a x1 a0b vddp vddp sg13_lv_pmos w=1.2u l=0.13u
xp1b p1 a1 x1 vddp sg13_lv_pmos w=1.2u l=0.13u
xn1a p1 a0b vss vss sg13_lv_nmos w=0.3u l=0.13u
xn1b p1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u

xp2a x2 a0 vddp vddp sg13_lv_pmos w=1.2u l=0.13u
xp2b p2 a1b x2 vddp sg13_lv_pmos w=1.2u l=0.13u
xn2a p2 a0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xn2b p2 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u

xp3a x3 a0b vddp vddp sg13_lv_pmos w=1.2u l=0.13u
xp3b p3 a1b x3 vddp sg13_lv_pmos w=1.2u l=0.13u
xn3a p3 a0b vss vss sg13_lv_nmos w=0.3u l=0.13u
xn3b p3 a1b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends predecoder
