* slew: unity-gain inverting at a fixed common mode of VDD/2, 2 V output step each way, CL = 5 pF
.include $ROOT/build/miller/miller_opamp.params

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
iref ibias vss {i_ref}
xdut vdd vss cm inn out ibias miller_opamp
cload out vss {c_load}

* INP stays at VDD/2, so m2 keeps the tail in range while INN swings by half the input step
* and steers the pair fully to one side. 100k keeps the feedback current under 10 uA against
* the 60 to 145 uA that m5 gives over the step, and the step settles with about 4 % overshoot.
rin in inn 100k
rfb inn out 100k

* input falls at 0.2 us (OUT rises) and rises at 2.2 us (OUT falls), 1 ns edges
vin in 0 pulse({vdd/2 + 1} {vdd/2 - 1} 0.2u 1n 1n 2u 10u)

* Which current limits which edge. m5 (IINV from the bank) sources OUT and m6 sinks it. On the
* falling edge m6 can sink far more than it needs, so the tail current I0 through m2 into Cc
* sets the rate at I0/Cc. On the rising edge only m5 can charge CL and Cc, and m6 has to turn
* down to let it, so the rate is the lesser of I0/Cc and I_inv/(CL + Cc). At 5 pF both edges
* sit near I0/Cc, but m5's current falls as OUT nears VDD and the top of the rising edge
* becomes m5-limited.

.control
set num_threads=1
tran 1n 4.3u 0 2n

* edge windows and levels
let rise_start = 0.2e-6
let fall_start = 2.2e-6
let fall_end = 4.2e-6
let low_level = v(cm)[0] - 1
let high_level = v(cm)[0] + 1
let step = high_level - low_level

* The rate is taken from 20 % to 80 % of the step. Below 20 % the edge still carries the
* feed-through of the 1 ns input edge, and above 80 % the rate falls away into linear
* settling and overshoot.
let rise_span = (v(out) - low_level) / step
let fall_span = (high_level - v(out)) / step

* Each track is held at -1 before its window and at 2 after it, so every crossing below is
* found and no measure can fail. The run goes 0.1 us past the last window to leave samples
* there. Whether the edge itself got there is checked from the span inside the window.
let rise_before = time lt rise_start
let rise_after = time ge fall_start
let rise_inside = 1 - rise_before - rise_after
let rise_track = rise_span * rise_inside - rise_before + 2 * rise_after
let fall_before = time lt fall_start
let fall_after = time ge fall_end
let fall_inside = 1 - fall_before - fall_after
let fall_track = fall_span * fall_inside - fall_before + 2 * fall_after

meas tran rise_low when rise_track=0.2 rise=1
meas tran rise_high when rise_track=0.8 rise=1
meas tran fall_low when fall_track=0.2 rise=1
meas tran fall_high when fall_track=0.8 rise=1
meas tran rise_from find v(out) at=0.2e-6
meas tran fall_from find v(out) at=2.2e-6

* An edge that starts more than 0.1 V from its level or never reaches 80 % prints 0.
let sr_rise_vus = 0
let rise_peak = vecmax(rise_span * rise_inside)
if abs(rise_from - low_level) > 0.1
  echo slew: OUT starts the rising edge at $&rise_from V and not near $&low_level V
else
  if rise_peak < 0.8
    echo slew: the rising edge never reaches 80 % of the step
  else
    let sr_rise_vus = 0.6 * step / (rise_high - rise_low) * 1e-6
  end
end

let sr_fall_vus = 0
let fall_peak = vecmax(fall_span * fall_inside)
if abs(fall_from - high_level) > 0.1
  echo slew: OUT starts the falling edge at $&fall_from V and not near $&high_level V
else
  if fall_peak < 0.8
    echo slew: the falling edge never reaches 80 % of the step
  else
    let sr_fall_vus = 0.6 * step / (fall_high - fall_low) * 1e-6
  end
end

echo sr_rise_vus = $&sr_rise_vus
echo sr_fall_vus = $&sr_fall_vus
.endc
.end
