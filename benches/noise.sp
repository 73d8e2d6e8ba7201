* noise: input-referred noise density of the op-amp at 100 kHz, unity-gain follower at VDD/2
.include $ROOT/build/miller/miller_opamp.params

* We close the loop as a follower instead of holding an open loop with a servo, because
* ngspice refers the output noise back through the follower's own gain, which gives the
* same input density without a servo that has to settle.
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc {vdd/2} ac 1
iref ibias vss {i_ref}
xdut vdd vss inp out out ibias miller_opamp
cload out vss {c_load}

.control
set num_threads=1
noise v(out) vin lin 1 100k 100k
let vn_nv = inoise_spectrum * 1e9

* A fully-on nfet with negative thermal noise gives a nan or a density near zero.
* Such a run must fail, not pass the max limit.
if vn_nv > 1e-3
  if vn_nv < 1e6
    echo vn_nv = $&vn_nv
    quit 0
  end
end
echo noise: input-referred density at 100 kHz is $&vn_nv nV/rtHz, not a positive finite figure
quit 1
.endc
.end
