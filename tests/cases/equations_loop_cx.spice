* equations_loop_cx: small-signal Miller loop with the mirror doublet, first-cut values and 2 pF on X
.param gm1=285u gm3=200u gm11=1.04m g1=4u gl=8u c1=0.8p cl=5p cc=4.4p mirror=60meg
.param rc={1/gm11}

vd inp 0 dc 0 ac 1

* pair halves, m2 straight into n1 and m1 through the mirror
g2 n1 0 inp 0 {gm1/2}
g1 0 mir inp 0 {gm1/2}
rmir mir 0 {1/gm3}
cmir mir 0 {gm3/(2*3.141592653589793*mirror)}
g4 n1 0 mir 0 {gm3}

* first-stage output
r1 n1 0 {1/g1}
c1 n1 0 {c1}

* second stage and compensation
g11 out 0 n1 0 {gm11}
rl out 0 {1/gl}
cl out 0 {cl}
rc n1 nc {rc}
cx nc 0 2p
cc nc out {cc}

.control
set num_threads=1
ac dec 200 1 10g
meas ac fu when vm(out)=1 fall=1
meas ac phase find vp(out) at=fu
let margin = 180 + phase*180/pi
echo crossover_hz = $&fu
echo margin_deg = $&margin
.endc
.end
