* offset: differential input that brings OUT to VDD/2 at a common mode of VDD/2, found by a servo
.include $ROOT/build/miller/miller_opamp.params

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
iref ibias vss {i_ref}
xdut vdd vss inp inn out ibias miller_opamp
cload out vss {c_load}

* Only the differential input moves. A servo gain of 100 leaves OUT within 0.1 mV of VDD/2 for
* offsets up to 10 mV, which moves the input by well under a microvolt, and keeps gmin stepping
* converging in the mismatch samples where a gain of 1e4 did not.
einp inp cm dif 0 0.5
einn inn cm dif 0 -0.5

* The servo is clamped at 0.2 V because an unclamped one drove Rc's body expression out of
* range during gmin stepping at ff_rc_high, 125 C, which voids the run.
bservo dif 0 v = 0.2 * tanh(500 * (v(cm) - v(out)))

.control
set num_threads=1
op

let vos_mv = 1e3 * v(dif)
let out_error_mv = 1e3 * (v(out) - v(cm))
echo out_error_mv = $&out_error_mv
if abs(out_error_mv) > 0.1
  echo offset: OUT sits $&out_error_mv mV from VDD/2, so the servo did not settle
  let vos_mv = 1e3
end
echo vos_mv = $&vos_mv
.endc
.end
