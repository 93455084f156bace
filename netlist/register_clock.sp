.subckt register_clock clk ck ckb vddp vss

* receiver
xrn x clk vss vss sg13_lv_nmos w=5u l=0.13u ng=2     $ pin enters an inverter gate on vddp, fanout 1.4 into both branches
xrp x clk vddp vddp sg13_lv_pmos w=10u l=0.13u ng=4  $ twice the nmos for an even edge

* ck, one stage from x
* ck takes one stage and ckb two. the ck driver is held back to a fanout near 4 and the ckb
* pair runs at fanouts near 1 and 2, so the two cross within about 10 ps at ss_cold.
xan ck x vss vss sg13_lv_nmos w=2.5u l=0.13u         $ 15 registers and 12 fF of wire, about 54 fF
xap ck x vddp vddp sg13_lv_pmos w=5u l=0.13u ng=2    $ twice the nmos for an even edge

* ckb, two stages from x
xbn y x vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2     $ fanout 1, keeps the extra inversion short
xbp y x vddp vddp sg13_lv_pmos w=9u l=0.13u ng=4     $ twice the nmos for an even edge
xcn ckb y vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2   $ 15 registers and 12 fF of wire, about 46 fF
xcp ckb y vddp vddp sg13_lv_pmos w=9u l=0.13u ng=4   $ twice the nmos for an even edge
.ends register_clock
