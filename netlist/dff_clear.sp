.subckt dff_clear d ck ckb clr q vddp vss

* data receiver
xdn db d vss vss sg13_lv_nmos w=0.3u l=0.13u        $ pin enters an inverter gate on vddp
xdp db d vddp vddp sg13_lv_pmos w=0.9u l=0.13u      $ a falling d lifts m through the pass gate, sets the setup time

* master, open while ck is low, cleared to mb low
xmgn db ckb m vss sg13_lv_nmos w=0.3u l=0.13u       $ carries the falling m
xmgp db ck m vddp sg13_lv_pmos w=0.6u l=0.13u       $ carries the rising m into 6 fF of gate
xmcp mx clr vddp vddp sg13_lv_pmos w=2.4u l=0.13u   $ nor with clr, series pair at twice the dff pmos for the rising q
xmip mb m mx vddp sg13_lv_pmos w=2.4u l=0.13u       $ switching input next to the output
xmin mb m vss vss sg13_lv_nmos w=0.9u l=0.13u       $ drives the falling q and 10 fF through the slave gate
xmcn mb clr vss vss sg13_lv_nmos w=0.3u l=0.13u     $ clear needs no speed
xmfp1 mf1 mb vddp vddp sg13_lv_pmos w=0.3u l=0.13u  $ clocked feedback, holds m only
xmfp2 m ckb mf1 vddp sg13_lv_pmos w=0.3u l=0.13u    $ clock device next to m, small clock load
xmfn2 m ck mf2 vss sg13_lv_nmos w=0.15u l=0.13u     $ minimum, holds m only
xmfn1 mf2 mb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ minimum, holds m only

* slave, open while ck is high, cleared to q low
* q is the slave node itself, driven by the master while ck is high and by the clocked
* feedback while ck is low. clr pulls q low directly and cuts the feedback pull-up, so the
* clear never fights the feedback and holds q low while vddp ramps up.
xsgn mb ck q vss sg13_lv_nmos w=0.6u l=0.13u        $ carries the falling q, sets clock-to-q
xsgp mb ckb q vddp sg13_lv_pmos w=0.6u l=0.13u      $ carries the rising q, sets clock-to-q
xsin qb q vss vss sg13_lv_nmos w=0.15u l=0.13u      $ feeds only the feedback gate
xsip qb q vddp vddp sg13_lv_pmos w=0.3u l=0.13u     $ feeds only the feedback gate
xscp sf0 clr vddp vddp sg13_lv_pmos w=0.3u l=0.13u  $ clocked nor feedback, holds q and its load while ck is low
xsfp1 sf1 qb sf0 vddp sg13_lv_pmos w=0.3u l=0.13u   $ holds q only
xsfp2 q ck sf1 vddp sg13_lv_pmos w=0.3u l=0.13u     $ clock device next to q, small clock load
xsfn2 q ckb sf2 vss sg13_lv_nmos w=0.15u l=0.13u    $ minimum, holds q only
xsfn1 sf2 qb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ minimum, holds q only
xscn q clr vss vss sg13_lv_nmos w=0.3u l=0.13u      $ clear needs no speed, q falls 0.2 ns after clr at ss_cold
.ends dff_clear
