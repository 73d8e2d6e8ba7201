* swing: output range where the open-loop gain stays within 6 dB of its mid-supply value
.include $ROOT/build/miller/miller_opamp.params
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
iref ibias vss {i_ref}
xdut vdd vss inp inn out ibias miller_opamp
cload out vss {c_load}

* The common mode stays at VDD/2 and only the differential input moves. The servo holds OUT at
* the target, and the AC run at 1 Hz reads dVout/dVid there. The ratio is the open-loop gain
* whatever drives dif, so the servo stays in place for the AC run. The servo is clamped at 0.5 V
* because an unclamped one settled at some targets in a second solution with tens of volts on dif.
einp inp cm dif 0 0.5
einn inn cm dif 0 -0.5
vtarget target 0 dc {vdd/2}
bservo servo 0 v = 0.5 * tanh(200 * (v(target) - v(out)))
vhold dif servo dc 0 ac 1

* Without a start near mid-supply, gmin stepping at -40 C drove Rc's voltage-dependent body
* expression out of range, which voids the run. out_start moves the start of OUT for a target
* that does not solve from mid-supply.
.param out_start={vdd/2}
.nodeset v(out)={out_start} v(dif)=0 v(servo)=0 v(inp)={vdd/2} v(inn)={vdd/2}

.control
set num_threads=1
set numdgt=12

* the held input is read back to a microvolt and OUT moves a few mV for each, so every
* operating point converges far tighter than usual
option reltol=1e-7 vntol=1e-13 abstol=1e-16 keepopinfo

* A dc sweep of the target fell back to gmin stepping at every point under the kit's HSPICE
* compatibility mode (two minutes a run), so the targets are taken one at a time. The scan walks
* out from VDD/2 in 50 mV steps to the first target below half the mid-supply gain, then halves
* that step seven times. State lives in the const plot, and each target's plots are destroyed
* once read.
*
* Gmin stepping can settle in a false operating point where Rc's far end X runs off to about
* -1e15 V (the kit's body expression passes almost no current there, and X has no other DC
* path), OUT sits at a rail with the servo clamped, and the AC run reads a gain near zero. So OUT must sit within 1 mV of the target at each AC run's operating point. A target
* that misses is solved again with source stepping, then from a start of OUT at the nearest
* solved target, and a target that none of the three starts solves ends the bench with no window.
let step = 0.05
let rail = 0.05
let bisections_limit = 7
let targets_limit = 200
let phase = 0
let target = supply / 2
let half = 0
let gain_middle = 0
let inside = 0
let outside = 0
let gain_inside = 0
let gain_outside = 0
let bisections = 0
let targets = 0
let edge_low = 0
let edge_high = 0
let failed = 0
let starts_limit = 3

while phase < 5
  alter vtarget dc = target

  * solve the target, from a new start while its operating point is false
  let start = 0
  let solved = 0
  while (solved = 0) & (start < starts_limit)
    if start = 1
      option gminsteps=0
    end
    if start = 2
      let out_start = supply / 2
      if phase > 0
        let out_start = inside
      end
      alterparam out_start = $&out_start
      reset
      option reltol=1e-7 vntol=1e-13 abstol=1e-16 keepopinfo gminsteps=1
      alter vtarget dc = target
    end
    ac lin 1 1 1
    let gain_now = mag(v(out) / v(dif))
    set gain_text = "$&gain_now"
    setplot previous
    let out_now = v(out)
    let dif_now = v(dif)
    let supply_now = i(vdd)
    set out_text = "$&out_now"
    set dif_text = "$&dif_now"
    set supply_text = "$&supply_now"
    destroy all
    let out_now = $out_text
    let dif_now = $dif_text
    let supply_now = $supply_text
    if abs(out_now - target) < 1e-3
      let solved = 1
    else
      echo swing: start $&start at $&target V leaves OUT at $&out_now V with dif at $&dif_now V and I(VDD) at $&supply_now A
    end
    let start = start + 1
  end
  if start > 1
    option gminsteps=1
  end
  if solved = 0
    echo swing: no operating point holds OUT at $&target V after $&starts_limit starts
    let failed = 1
    break
  end

  let gain = $gain_text
  let out_middle = out_now
  let targets = targets + 1
  if targets > targets_limit
    echo swing: more than $&targets_limit targets
    let failed = 1
    break
  end

  * phase 0 middle, 1 scan down, 2 halve down, 3 scan up, 4 halve up
  if phase = 0
    if abs(out_middle - supply / 2) > 1e-3
      echo swing: OUT sits at $&out_middle V against VDD/2 at the middle
      let failed = 1
      break
    end
    let gain_middle = gain
    let half = gain / 2
    echo middle_gain = $&gain
  end
  if (phase = 1) | (phase = 3)
    if gain >= half
      let inside = target
      let gain_inside = gain
    else
      let outside = target
      let gain_outside = gain
      let phase = phase + 1
      let bisections = 0
    end
  end
  if (phase = 2) | (phase = 4)
    if target <> outside
      if gain >= half
        let inside = target
        let gain_inside = gain
      else
        let outside = target
        let gain_outside = gain
      end
      let bisections = bisections + 1
    end
    if bisections = bisections_limit
      let edge = inside + (outside - inside) * (gain_inside - half) / (gain_inside - gain_outside)
      if phase = 2
        let edge_low = edge
        let inside = supply / 2
        let gain_inside = gain_middle
      else
        let edge_high = edge
      end
      let phase = phase + 1
    end
  end
  if phase = 0
    let inside = target
    let gain_inside = gain
    let phase = 1
  end

  * next target
  if phase = 1
    let target = inside - step
  end
  if phase = 3
    let target = inside + step
  end
  if (phase = 2) | (phase = 4)
    let target = (inside + outside) / 2
  end
  if (target < rail) | (target > supply - rail)
    echo swing: the gain stays within 6 dB out to $&inside V
    let failed = 1
    break
  end
end

let swing_vpp = 0
if failed = 0
  let swing_vpp = edge_high - edge_low
  echo swing_low_v = $&edge_low
  echo swing_high_v = $&edge_high
end
echo swing_targets = $&targets
echo swing_vpp = $&swing_vpp
.endc
.end
