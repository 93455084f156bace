cell butterfly, read and hold
.include ../netlist/bitcell.sp

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell wl bl blb vdd 0 bitcell

* loop breakers: 1 mohm forces a node, 1 tohm leaves it free
vq forceq 0 0
rq forceq xcell.q 1e-3
vqb forceqb 0 0
rqb forceqb xcell.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set top = $&supply

* read: word line and both bitlines at vdd
dc vq 0 $top 2m
wrdata read_forward.txt v(xcell.qb)
alter rq 1e12
alter rqb 1e-3
dc vqb 0 $top 2m
wrdata read_backward.txt v(xcell.q)

* hold: word line low
alter vwl 0
dc vqb 0 $top 2m
wrdata hold_backward.txt v(xcell.q)
alter rqb 1e12
alter rq 1e-3
dc vq 0 $top 2m
wrdata hold_forward.txt v(xcell.qb)
.endc
.end
