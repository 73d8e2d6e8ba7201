* mirror: bias bank ratio accuracy with ITAIL and IINV held at the m8 diode voltage
.include $ROOT/build/miller/bias_bank.params

vdd vdd 0 {vdd}
vss vss 0 0
iref ibias vss {i_ref}
xbank vdd vss ibias itail iinv bias_bank

* outputs follow the diode, currents read through zero-volt sources
etail tail_hold vss ibias vss 1
vtail itail tail_hold 0
einv inv_hold vss ibias vss 1
vinv iinv inv_hold 0

.control
set num_threads=1
op
let tail_error = 100 * (i(vtail) / (m_diff * i_ref) - 1)
let inv_error = 100 * (i(vinv) / (m_inv * i_ref) - 1)
echo idiff_err_pct = $&tail_error
echo iinv_err_pct = $&inv_error
.endc
.end
