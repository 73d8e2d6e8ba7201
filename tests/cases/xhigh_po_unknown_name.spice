* res_xhigh_po whose body tc1 names a parameter the kit does not define
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param rhead = {188.2/(w+1.41)}
+ rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*l/w} ; body from the sheet resistance

rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1+0.01*abs(v(t1,t2)))}

.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs_unknown} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4
+ tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po

.subckt sky130_fd_pr__res_high_po r0 r1 b
rbody r0 r1 resbody r = 1k
.model resbody r tc1 = 1 tc2 = 1 tnom = 30
.ends sky130_fd_pr__res_high_po
