* rejection: supply and common-mode rejection at 1 kHz, open loop at OUT = VDD/2
.include $ROOT/build/miller/miller_opamp.params

vdd vdd 0 {vdd} ac 0
vss vss 0 0
vcm cm 0 {vdd/2} ac 0
iref ibias vss {i_ref}
xdut vdd vss inp inn out ibias miller_opamp
cload out vss {c_load}

* The inputs sit at cm +- dif/2, so only the differential input moves with dif.
einp inp cm dif 0 0.5
einn inn cm dif 0 -0.5

* We use a servo and then a hold rather than a follower with an LC break. The servo finds the
* differential input that puts OUT at VDD/2, then eservo is turned off and vhold holds that
* input as a plain DC source, so the AC runs see the open-loop amplifier at its own operating
* point with no break element in the signal path. The servo is clamped at 0.2 V like the
* offset bench's, which unclamped drove Rc's body expression out of range in gmin stepping.
bservo servo 0 v = 0.2 * tanh(500 * (v(cm) - v(out)))
eservo dif hold servo 0 1
vhold hold 0 dc 0 ac 0

.control
set num_threads=1
op

* hold the servo's input and check that OUT stays at VDD/2
let held = v(dif)
alter eservo gain = 0
alter vhold dc = held
op
let out_error_mv = 1e3 * (v(out) - v(cm))
echo out_error_mv = $&out_error_mv

* The AC runs below make new plots that cannot see this one's vectors, so the error is kept
* as a variable for the check at the end.
set out_error_mv = $&out_error_mv

* differential, common-mode and supply gains at 1 kHz in dB, one source driven in each run
alter vhold acmag = 1
ac lin 1 1k 1k
let gain = db(v(out))
set differential_db = $&gain
alter vhold acmag = 0
alter vcm acmag = 1
ac lin 1 1k 1k
let gain = db(v(out))
set common_db = $&gain
alter vcm acmag = 0
alter vdd acmag = 1
ac lin 1 1k 1k
let gain = db(v(out))
set supply_db = $&gain

let psrr_db = $differential_db - $supply_db
let cmrr_db = $differential_db - $common_db

* An output that left VDD/2 once the servo was held prints 0 for both figures.
if abs($out_error_mv) > 10
  echo rejection: OUT sits $out_error_mv mV from VDD/2 with the input held and the gains are not taken
  let psrr_db = 0
  let cmrr_db = 0
end
echo differential_db = $differential_db
echo common_db = $common_db
echo supply_db = $supply_db
echo psrr_db = $&psrr_db
echo cmrr_db = $&cmrr_db
.endc
.end
