* supply: quiescent current of the op-amp with its bias bank, follower at VDD/2, Ibias counted on top
.include $ROOT/build/miller/miller_opamp.params

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
iref ibias vss {i_ref}
xdut vdd vss cm out out ibias miller_opamp
cload out vss {c_load}

.control
set num_threads=1
op

* the Ibias input current is counted again on top of what VDD delivers through m8
let out_v = v(out)
let iq_ua = (-i(vdd) + i_ref) * 1e6
let out_error_mv = 1e3 * (out_v - v(cm))
echo out_error_mv = $&out_error_mv
if abs(out_error_mv) > 10
  echo supply: OUT sits $&out_error_mv mV from VDD/2, so the follower is not at its operating point
  let iq_ua = 1e6
end
echo iq_ua = $&iq_ua
.endc
.end
