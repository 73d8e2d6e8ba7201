* res_xhigh_po with the body ahead of its heads, the head model first and its coefficients out of order
.subckt sky130_fd_pr__res_high_po r0 r1 b
rend1 r0 r1 reshead r = 1k
.model reshead r tc1 = 1 tc2 = 1 tnom = 30
.ends sky130_fd_pr__res_high_po

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody t1 t2 resbody r = {rbody*(1+0.01*abs(V(t1,t2)))}
rend2 t2 r1 reshead r = {rhead}
rend1 r0 t1 reshead r = {rhead}

.model reshead r tnom = 25 tc2 = -1.3e-5 tc1 = -4.3e-4
.model resbody r tnom = 25 tc2 = 2.7e-6 tc1 = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
.ends sky130_fd_pr__res_xhigh_po
