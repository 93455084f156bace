.subckt dff d clk clr q vddp vss

* input and clock receivers
xdn db d vss vss sg13_lv_nmos w=0.3u l=0.13u           $ pin enters an inverter gate on vddp
xdp db d vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xcn ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u         $ local clock, fanout of four gates
xcp ckb clk vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xkn ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
xkp ck ckb vddp vddp sg13_lv_pmos w=0.6u l=0.13u

* master, open while clk is low
xm1n db ckb m vss sg13_lv_nmos w=0.3u l=0.13u
xm1p db ck m vddp sg13_lv_pmos w=0.3u l=0.13u
xmr1 mx m vddp vddp sg13_lv_pmos w=0.6u l=0.13u        $ nor with clr, forces mb low in clear
xmr2 mb clr mx vddp sg13_lv_pmos w=0.6u l=0.13u
xmr3 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
xmr4 mb clr vss vss sg13_lv_nmos w=0.3u l=0.13u
xmfn mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u        $ feedback, weak so the input gate wins
xmfp mf mb vddp vddp sg13_lv_pmos w=0.15u l=0.13u
xm2n mf ck m vss sg13_lv_nmos w=0.15u l=0.13u
xm2p mf ckb m vddp sg13_lv_pmos w=0.15u l=0.13u

* slave, open while clk is high
xs1n m ck s vss sg13_lv_nmos w=0.3u l=0.13u
xs1p m ckb s vddp sg13_lv_pmos w=0.3u l=0.13u
xsr1 sx s vddp vddp sg13_lv_pmos w=1.2u l=0.13u        $ nor with clr drives q, about 10 fF of decoder gates and wire
xsr2 q clr sx vddp sg13_lv_pmos w=1.2u l=0.13u
xsr3 q s vss vss sg13_lv_nmos w=0.6u l=0.13u
xsr4 q clr vss vss sg13_lv_nmos w=0.6u l=0.13u
xsfn sf q vss vss sg13_lv_nmos w=0.15u l=0.13u         $ feedback, weak so the master wins
xsfp sf q vddp vddp sg13_lv_pmos w=0.15u l=0.13u
xs2n sf ckb s vss sg13_lv_nmos w=0.15u l=0.13u
xs2p sf ck s vddp sg13_lv_pmos w=0.15u l=0.13u
.ends dff
