* distortion: third harmonic of the op-amp, unity-gain inverting, 2 Vpp at 10 kHz
.include $ROOT/build/miller/miller_opamp.params

* At 300k the feedback pair draws 3.3 uA at the 1 V peak, a thirtieth of the I_inv pull-up, and larger values put
* the pole of R/2 with the input pair's gate capacitance inside the loop bandwidth.
.param frequency=10k amplitude=1 resistance=300k

* counts, each held to the limit checked below
.param settle_periods=2 kept_periods=2 samples=128 substeps=2
.csparam frequency={frequency}
.csparam settle_periods={settle_periods}
.csparam kept_periods={kept_periods}
.csparam samples={samples}
.csparam substeps={substeps}
.param sample_step={1 / (frequency * samples)}

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
iref ibias vss {i_ref}
vin in 0 dc {vdd/2} sin({vdd/2} {amplitude} {frequency})
rin in inn {resistance}
rfeedback inn out {resistance}
xdut vdd vss cm inn out ibias miller_opamp
cload out vss {c_load}

* Saving starts one sample before the kept periods because fourier refuses a record no longer than its period.
.tran {sample_step} {(settle_periods + kept_periods) / frequency} {settle_periods / frequency - sample_step} {sample_step / substeps}

.control
set num_threads=1
if settle_periods < 1 or settle_periods > 8 or kept_periods < 2 or kept_periods > 8
  echo distortion: settle_periods must be 1 to 8 and kept_periods 2 to 8
  quit 1
end
if samples < 32 or samples > 512 or substeps < 1 or substeps > 8
  echo distortion: samples must be 32 to 512 and substeps 1 to 8
  quit 1
end
option reltol=1e-5
run

* uniform grid
linearize v(out)
set transient = $curplot
let record = kept_periods * samples

* ngspice's own fourier over the kept periods, with the window as its fundamental
let window_frequency = frequency / kept_periods
let harmonics = 5 * kept_periods + 1
set nfreqs = $&harmonics
set fourgridsize = $&record
fourier $&window_frequency v(out)
let magnitude = fourier11[1]
let hd3_fourier_dbc = db(magnitude[3 * kept_periods] / magnitude[kept_periods])
echo hd3_fourier_dbc = $&hd3_fourier_dbc

* kept periods for the post script
let kept_time = time[1, $&record]
let kept_out = v(out)[1, $&record]
setplot new
let time = {$transient}.kept_time
let out = {$transient}.kept_out
setscale time
wrdata distortion.data out
.endc
.end
