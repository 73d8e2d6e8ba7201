* bias_bank, written by agatesizer.netlist from designs/miller.toml; m7 fingers narrowed by hand to 19.5 um
.subckt bias_bank VDD VSS IBIAS ITAIL IINV
Xm8_1a IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm8_1b IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm8_2a IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm8_2b IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm7_1a ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=0.5 ad=2.8275 as=2.8275 pd=19.79 ps=19.79
Xm7_1b ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=0.5 ad=2.8275 as=2.8275 pd=19.79 ps=19.79
Xm7_2a ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=0.5 ad=2.8275 as=2.8275 pd=19.79 ps=19.79
Xm7_2b ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=0.5 ad=2.8275 as=2.8275 pd=19.79 ps=19.79
Xm7_3a ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=0.5 ad=2.8275 as=2.8275 pd=19.79 ps=19.79
Xm7_3b ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=0.5 ad=2.8275 as=2.8275 pd=19.79 ps=19.79
Xm7_4a ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=0.5 ad=2.8275 as=2.8275 pd=19.79 ps=19.79
Xm7_4b ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=0.5 ad=2.8275 as=2.8275 pd=19.79 ps=19.79
Xm7_5a ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=0.5 ad=2.8275 as=2.8275 pd=19.79 ps=19.79
Xm7_5b ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=0.5 ad=2.8275 as=2.8275 pd=19.79 ps=19.79
Xm7_6a ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=0.5 ad=2.8275 as=2.8275 pd=19.79 ps=19.79
Xm7_6b ITAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=19.5 L=0.5 ad=2.8275 as=2.8275 pd=19.79 ps=19.79
Xm5_1a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_1b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_2a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_2b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_3a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_3b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_4a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_4b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_5a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_5b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_6a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_6b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_7a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_7b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_8a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_8b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_9a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_9b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_10a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_10b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_11a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_11b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_12a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_12b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_13a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_13b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_14a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_14b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_15a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_15b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_16a IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
Xm5_16b IINV IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=2.9 as=2.9 pd=20.29 ps=20.29
.ends
