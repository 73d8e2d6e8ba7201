# AgateSizer

AgateSizer sizes a two-stage Miller op-amp on SKY130 thick-oxide devices, draws it as common-centroid arrays of unit devices, and proves it in ngspice before and after extraction. A design file in `designs/` holds what changes from one week to the next (load, supply, temperature range, targets and the bias current), and `make` turns it into netlists, a GDS and a sign-off report.

The sizing engine comes first. It sweeps its own gm/ID tables of the kit's thick-oxide devices in ngspice, sizes the op-amp from the closed-form Miller equations at every corner, supply and temperature point of the specification, and writes `build/miller/sized.json`. Of the designs that hold every row with the engine's guard, it keeps the one with the least quiescent current. The first block drawn from it is the bias bank, the pMOS mirror that turns the IBIAS input into the tail current I_diff and the output-stage current I_inv. The op-amp's core is drawn as five cells of its own (input pair, mirror load, second-stage driver, Cc and Rc), each signed off for DRC, LVS and extraction. The op-amp itself is written as a schematic netlist from the same file and is signed off on that schematic until its top cell is drawn. The op-amp's layout and the hand-over views follow, and `signoff/pending` lists what is not built or not met yet.

## Set-up and use

Two commands do all of the set-up on a fresh machine:

```sh
make        # installs the Python packages into .venv, sizes and builds designs/miller.toml, runs sign-off
make test   # installs, sizes, builds and runs the tests
```

`make size` alone runs `agatesizer size designs/miller.toml`, which prints the predicted figures at every point with the worst of each row marked, and names any row that the equations cannot meet with its best predicted figure. The phase margin and crossover are held with the engine's wiring estimates raised by half, the parasitic budget of `doc/sizing.md`, until the top cell is back-annotated. Where that budget alone leaves a row unmet that the plain estimates meet, the design is sized at the plain estimates and `make size` prints one line saying that it waits for back-annotation before sign-off. `DESIGN=designs/miller_20pf.toml make size` sizes another design into `build/miller_20pf/`. The first run sweeps the device tables into `build/tables/` (39 ngspice runs, about 35 s of CPU time), and later runs reuse them until the kit's model files change. `make benchmark` sweeps the tables again into a temporary folder and sizes the design from them on every core the process may use, then prints both times and their ratio and deletes the folder (run it under `taskset -c 0,1` to see what two cores take).

A design file is checked before anything is swept or drawn. A missing key, a value in the wrong unit or outside what the block can take stops the tool with exit status 2 and one line that names the key, and nothing is written. `agatesizer/limits.py` gives every count and range with its reason, and `agatesizer build` also refuses a `sized.json` that was sized from another design file, one that differs in name, load, supply, temperatures, Ibias, targets or corners.

Both expect the EDA tools of the SKY130 machine image on `PATH` (ngspice, Magic, Netgen, KLayout) and the kit under `$PDK_ROOT`. The Python packages (klayout, numpy, sympy and pytest, pinned in `pyproject.toml`) come from PyPI, which serves every package the requirements name. `doc/sizing.md` explains the sizing with the default design as its example, `doc/bias_bank.md` describes the first block, `doc/core_arrays.md` shows the core cells' patterns, `doc/schematic_results.md` gives the op-amp's figures on the schematic, `doc/predict.md` says how the predict bench takes its figures and `doc/design_review.rst` keeps the design review. Test cases that fail and stay in are listed in `tests/misses.md`.

Build output goes to `build/miller/`:

| File | Contents |
|---|---|
| `sized.json` | the sized design and its predicted figures, written by `agatesizer size` |
| `bias_bank.spice` | schematic netlist, one kit device line a finger |
| `bias_bank.gds` | layout |
| `bias_bank.params` | Ibias and the ratios m_diff and m_inv, read by the mirror bench |
| `miller_pair.gds`, `.spice` | input pair m1 and m2 in their own n-well on TAIL |
| `miller_load.gds`, `.spice` | mirror load m3 (diode) and m4 |
| `miller_driver.gds`, `.spice` | second-stage driver m6 |
| `miller_cc.gds`, `.spice` | Cc as MIM units, bottom plates on OUT, top plates on X |
| `miller_rc.gds`, `.spice` | Rc between N1 and X |
| `miller_opamp.spice` | schematic netlist of the op-amp: pair, load and driver one kit device line a finger, Cc as MIM units, Rc, and one bias_bank instance with IINV on OUT |
| `miller_opamp.params` | Ibias and the load, read by the op-amp benches |
| `placement.json` | every drawn cell's arrays (groups, units, dummies, tap rows and ring outline), MIM units and resistor |

Every finger in the netlists carries the drain and source junctions of the unit cell that draws it (ad, as, pd and ps from `UnitGeometry.junction`), so the schematic benches see the diffusion capacitance that extraction will add. At 20 µm fingers these are 2.9 µm² and 20.29 µm, the values Magic extracts from the bank. The kit's netgen setup drops these properties, so LVS neither checks nor needs them, and `tests/test_netlist.py` holds them to the hand values.

## Sign-off

Sign-off is the `signoff` command, which the project needs and does not ship. `make signoff` runs `signoff run signoff/miller.toml`, which checks DRC, LVS and extraction, simulates every row of the specification (`signoff/miller.limits.toml`, a copy of the locked file) on the extracted netlists and plants the faults listed in `signoff/miller.toml`. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The DRC that sign-off runs does not report the kit's hvdifftap.22 (the thick-oxide marker's 0.18 µm enclosure of every diffusion and tap, in the kit's sky130A.lydrc deck), so `tests/test_thick_oxide.py` stands in for it: it reads the value from that deck and measures the enclosure on every MOS cell drawn from a fixture design.

Rc is a res_xhigh_po, and ngspice drops the temperature coefficients of its body in the kit's combined library. The specification's `phase_margin` row therefore simulates Rc as the library gives it, without the body's coefficient, and our own row `phase_margin_silicon` (in `signoff/miller.toml`, not in the locked limits) carries the coefficient and is held to the same limit at all 28 points.

The testbenches are plain ngspice decks in `benches/`, one for each figure of the specification. Every row of the op-amp is taken with both inputs at VDD/2 (the inverting benches hold INP there, and their feedback holds INN near it); the mirror rows take the bias bank alone. The input common-mode range is not a row. In a unity-gain follower at −40 °C the crossover falls below 5 MHz at sf with the input in the upper half of the output swing, and at 3.63 V the margin falls below 55° at ff with the input in its lower part.

| Bench | Figures | Set-up |
|---|---|---|
| `loop.sp` | gain_db, ugf_mhz, pm_deg | unity-gain follower at VDD/2, loop gain from Tian's probe between OUT and INN (two AC runs). A loop gain that crosses 0 dB more than once in the sweep gets 0 for ugf_mhz and pm_deg, and a line giving the count |
| `swing.sp` | swing_vpp | a servo on the differential input holds OUT at each target, the common mode stays at VDD/2, and the window ends where dVout/dVid falls to half its mid-supply value. A target whose operating point does not hold OUT within 1 mV is solved again with source stepping and then from the nearest solved target; if all three starts miss, swing_vpp is 0 with a line naming the target |
| `supply.sp` | iq_ua | follower at VDD/2, supply current plus the Ibias source |
| `offset.sp` | vos_mv | differential input that puts OUT at VDD/2, found by a servo; the same deck serves the σ row (40 samples) and the systematic row |
| `mirror.sp` | idiff_err_pct, iinv_err_pct | the bank alone, both outputs held at the m8 diode's voltage |
| `noise.sp` | vn_nv | follower, input-referred density at 100 kHz |
| `distortion.sp` | hd3_dbc | unity-gain inverting with 300 kΩ input and feedback resistors, 2 Vpp at 10 kHz; `distortion.py` takes the FFT of two settled periods. OUT sources no more than I_inv, so lower resistances raise the distortion sharply |
| `slew.sp` | sr_rise_vus, sr_fall_vus | unity-gain inverting with 100 kΩ input and feedback resistors at a common mode of VDD/2, 2 V output step, 20 % to 80 %. OUT sources no more than I_inv, so lower resistances take more of it from CL and Cc on the rising edge |
| `rejection.sp` | psrr_db, cmrr_db | open loop held at VDD/2 by a servo that is then replaced by a DC source, AC at 1 kHz |
| `predict.py` | gain_err_db, gbw_err_pct, p2_err_pct, noise_err_pct | command bench: simulates the block at the corner and compares with `sized.json` |
| `loop_silicon.py` | pm_deg, gain_db, ugf_mhz, rc_simulated_ohm, rc_silicon_ohm | command bench: replaces the one res_xhigh_po instance of the netlist (Rc) by two heads and a body as plain resistors with the kit's tc1, tc2 and tnom for the point's resistor corner, runs `loop.sp` and prints Rc as the kit simulates it and as the plain resistors give it. It fails unless exactly one instance was replaced and the plain value is within 0.1 % of the passive tables |

`signoff sim signoff/miller.toml BENCH --schematic` runs one bench on its own while working.

`signoff/pending` is the one list of what is unmet. Rows keyed `miller:CHECK:ITEM` are signoff's, and rows keyed `plan:PART:NAME` are parts of the plan that are not built yet.

## Layout

A transistor unit is two 20 µm gate fingers around a shared drain, with sources at both ends, so that the units of a row abut on their sources. The pFET and nFET units share their geometry and differ in implant. The array compiler places the groups of an array in a common-centroid pattern, closes every row with a dummy unit, runs gates and drains on met2 tracks (met3 trunks where a net has more than one track) and puts a tap ring round the array: n+ in the n-well for pFETs, p+ for nFETs. The input pair and the mirror load take at least two rows, so that their centroids coincide in both directions. A multi-row array has a dummy row top and bottom and a tap row between every two rows, joined to the ring under the row's source strap. An n-well array then gets a p+ substrate ring tied to VSS.

The finger width is limited by the latch-up rules LU.2 and LU.3, because no diffusion may lie more than 15 µm from a tap of the other type, and the compiler refuses an array that breaks them with the sized.json key of the finger width.

Cc is a grid of square MIM units on one met3 sheet (OUT), each with two rows of via3 under a met4 strap, and the straps are joined on met4 (X). Rc is one res_xhigh_po of a kit width. Its sized length is drawn between the contact slots, which is the length that Magic extracts. Both passives have a p+ ring to VSS.

`make arrays-doc RUN="..."` writes `doc/core_arrays.md` and its pictures from `placement.json` and the last sign-off report.
