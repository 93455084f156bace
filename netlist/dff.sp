.subckt dff d ck ckb q vddp vss

* data receiver
xdn db d vss vss sg13_lv_nmos w=0.3u l=0.13u        $ pin enters an inverter gate on vddp
xdp db d vddp vddp sg13_lv_pmos w=0.9u l=0.13u      $ a falling d lifts m through the pass gate, sets the setup time

* master, open while ck is low
xmgn db ckb m vss sg13_lv_nmos w=0.3u l=0.13u       $ carries the falling m
xmgp db ck m vddp sg13_lv_pmos w=0.6u l=0.13u       $ carries the rising m into 5 fF of gate
xmin mb m vss vss sg13_lv_nmos w=0.9u l=0.13u       $ drives the falling q and 10 fF through the slave gate
xmip mb m vddp vddp sg13_lv_pmos w=1.8u l=0.13u     $ twice the nmos for an even q edge
xmfp1 mf1 mb vddp vddp sg13_lv_pmos w=0.3u l=0.13u  $ clocked feedback, holds m only
xmfp2 m ckb mf1 vddp sg13_lv_pmos w=0.3u l=0.13u    $ clock device next to m, small clock load
xmfn2 m ck mf2 vss sg13_lv_nmos w=0.15u l=0.13u     $ minimum, holds m only
xmfn1 mf2 mb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ minimum, holds m only

* slave, open while ck is high
* q is the slave node itself, which saves an output stage. it is driven at all times, by the
* master inverter while ck is high and by the clocked feedback while ck is low, so q must
* load only gates.
xsgn mb ck q vss sg13_lv_nmos w=0.6u l=0.13u        $ carries the falling q, sets clock-to-q
xsgp mb ckb q vddp sg13_lv_pmos w=0.6u l=0.13u      $ carries the rising q, sets clock-to-q
xsin qb q vss vss sg13_lv_nmos w=0.15u l=0.13u      $ feeds only the feedback gate
xsip qb q vddp vddp sg13_lv_pmos w=0.3u l=0.13u     $ feeds only the feedback gate
xsfp1 sf1 qb vddp vddp sg13_lv_pmos w=0.3u l=0.13u  $ clocked feedback, holds q and its load while ck is low
xsfp2 q ck sf1 vddp sg13_lv_pmos w=0.3u l=0.13u     $ clock device next to q, small clock load
xsfn2 q ckb sf2 vss sg13_lv_nmos w=0.15u l=0.13u    $ minimum, holds q only
xsfn1 sf2 qb vss vss sg13_lv_nmos w=0.15u l=0.13u   $ minimum, holds q only
.ends dff
