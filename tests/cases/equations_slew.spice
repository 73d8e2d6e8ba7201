* equations_slew: pMOS-input Miller op-amp as a follower, 1 V steps into CL = 20 pF
* the kit's .lib line is placed ahead of this body by the testbench

* pair in its own well at the tail, 16 units of 20/1 a half
Xm1_1 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_2 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_3 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_4 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_5 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_6 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_7 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_8 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_9 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_10 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_11 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_12 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_13 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_14 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_15 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm1_16 n3 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_1 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_2 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_3 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_4 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_5 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_6 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_7 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_8 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_9 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_10 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_11 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_12 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_13 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_14 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_15 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1
Xm2_16 n1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1

* mirror load, 4 units of 20/2 a half
Xm3_1 n3 n3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
Xm3_2 n3 n3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
Xm3_3 n3 n3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
Xm3_4 n3 n3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
Xm4_1 n1 n3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
Xm4_2 n1 n3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
Xm4_3 n1 n3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
Xm4_4 n1 n3 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2

* driver, 10 units of 20/0.5
Xm6_1 out n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
Xm6_2 out n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
Xm6_3 out n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
Xm6_4 out n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
Xm6_5 out n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
Xm6_6 out n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
Xm6_7 out n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
Xm6_8 out n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
Xm6_9 out n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5
Xm6_10 out n1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5

* ideal tail and output-stage sources, ideal Cc, Rc at 1/gm11 (gm11 is 1.42 mS at tt, 27 C)
vdd vdd 0 3.3
i0 vdd tail 30u
i1 vdd out 80u
rc n1 nc 700
cc nc out 4.4p
cl out 0 20p

* follower, up from 1 V at 1 us and back down at 5 us
vin inp 0 pulse(1 2 1u 1n 1n 4u 10u)
vfeedback inn out 0

.temp 27
.control
set num_threads=1
tran 1n 9u
meas tran rise10 when v(out)=1.1 rise=1
meas tran rise90 when v(out)=1.9 rise=1
meas tran fall90 when v(out)=1.9 fall=1
meas tran fall10 when v(out)=1.1 fall=1
let rise_vus = 0.8 / (rise90 - rise10) / 1e6
let fall_vus = 0.8 / (fall10 - fall90) / 1e6
echo sr_rise_vus = $&rise_vus
echo sr_fall_vus = $&fall_vus
.endc
.end
