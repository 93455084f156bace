.subckt bitcell wl bl blb vdd vss
* storage latch
xpul q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum width, kept weak so the access device wins a write
xpur qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum width, kept weak so the access device wins a write
xpdl q qb vss vss sg13_lv_nmos w=0.55u l=0.13u  $ 2.75 times the access width, for read stability
xpdr qb q vss vss sg13_lv_nmos w=0.55u l=0.13u  $ 2.75 times the access width, for read stability

* access
xaxl bl wl q vss sg13_lv_nmos w=0.2u l=0.13u    $ sets the read current, 37 uA at ss_cold
xaxr blb wl qb vss sg13_lv_nmos w=0.2u l=0.13u  $ sets the read current, 37 uA at ss_cold
.ends bitcell
