* only res_high_po, no res_xhigh_po
.subckt sky130_fd_pr__res_high_po r0 r1 b
rbody r0 r1 resbody r = 1k
.model resbody r tc1 = 1 tc2 = 1 tnom = 30
.ends sky130_fd_pr__res_high_po
