* loop: loop gain of the op-amp in unity-gain feedback at VDD/2, Tian's probe between OUT and INN
.include $ROOT/build/miller/miller_opamp.params

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
iref ibias vss {i_ref}
xdut vdd vss cm inn out ibias miller_opamp
cload out vss {c_load}

* probe: vprobe carries the loop from OUT to INN, iprobe injects into INN
vprobe inn out dc 0 ac 1
iprobe vss inn dc 0 ac 0

.control
set num_threads=1
ac dec 50 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 1g

* Tian's double injection: run 1 drives the voltage source, run 2 the current source
let vx1 = ac1.v(inn)
let ix1 = ac1.i(vprobe)
let vx2 = ac2.v(inn)
let ix2 = ac2.i(vprobe)
let tloop = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac gain_db find tdb at=10

* crossings of 0 dB over the sweep
let points = length(tdb)
let above = tdb gt 0
let steps = above[1,points-1] - above[0,points-2]
* ngspice has no sum(), so we take the mean step times the number of steps
let crossings = floor(mean(abs(steps)) * (points - 1) + 0.5)

* A loop gain that comes back above 0 dB has no single margin, so we print 0 for both figures
* and skip the measures, which would report the first crossing as if it were the only one.
if crossings > 1
  echo loop gain crosses 0 dB $&crossings times and has no single crossover
  let ugf_mhz = 0
  let pm_deg = 0
else
  meas ac ugf_hz when tdb=0 fall=1
  meas ac phase_deg find tph at=ugf_hz
  let ugf_mhz = ugf_hz / 1e6
  let pm_deg = 180 + phase_deg
end
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg
.endc
.end
