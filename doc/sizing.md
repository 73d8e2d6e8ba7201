# Sizing

`agatesizer size designs/miller.toml` (or `make size`) turns a design file into `build/miller/sized.json`, which holds every group's device, length, unit width and unit count, Cc as a count of MIM units, Rc as a res_xhigh_po width and length, the bias ratios m_diff and m_inv, and the predicted figures. Every binding row of the op-amp is predicted at each of the specification's 28 points, and the random offset, noise, slew, CMRR, gain, unity-gain frequency and p2 at the tt, ss and ff corners' own supply and temperature. PSRR, HD3, area and the bank's mirror rows are not predicted. The netlist and layout writers read only that file, so what is drawn is what was sized.

The op-amp is the pMOS-input two-stage Miller amplifier of the plan. The input pair m1/m2 (pfet) loads into the nfet mirror m3/m4, the nfet m6 drives OUT against the bank's pfet source m5, and Cc in series with Rc closes the loop from N1 to OUT. The bias bank's diode m8 takes IBIAS, and m7 and m5 mirror it into I_diff = m_diff · Ibias and I_inv = m_inv · Ibias.

## Device tables

The engine never uses a square law. It reads every small-signal value from tables that it sweeps itself in ngspice from sky130_fd_pr__nfet_g5v0d10v5 and pfet_g5v0d10v5, with the kit's combined library.

| Axis | Values |
|---|---|
| process | tt, ss, ff, sf, fs |
| temperature | −40, 27 and 125 °C |
| L | 0.5, 0.75, 1, 1.5, 2, 3 and 4 µm |
| VGS | 0 to 4 V in 25 mV steps |
| VDS | 0.05 to 4 V in 50 mV steps |
| noise bias | VGS in 0.1 V steps, VDS at a few points, at 100 kHz |

One run holds all seven lengths side by side at the reference width of 20 µm, so a table is a run per device, process and temperature (30 runs) plus one passive run per resistor and capacitor corner and temperature (9 runs) for res_xhigh_po and cap_mim_m3_1. The runs go in parallel, one ngspice thread each, and land in `build/tables/` under a key that hashes the deck and the model files, so a kit update sweeps them again. On this machine the 39 runs took 8 s with 7 workers and 20 s on two cores (34 s of CPU either way). Every deck asks ngspice for one thread with `set num_threads=1`, because ngspice sets its own OpenMP thread count and ignores OMP_NUM_THREADS. With its default of two threads, two runs sharing two cores took 260 s each against 1.2 s.

Each swept device carries the drain and source junctions of one drawn finger (ad, as, pd and ps from `UnitGeometry.junction`, 2.9 µm² and 20.29 µm at 20 µm), as the netlists do, so Cdd includes the junction capacitance that the schematic and extraction see. A table stores ID/W, gm/W, gds/W, VT, Cgg, Cgs, Cgd, Cdg and Cdd per width, and the thermal and flicker noise current densities. Two corrections turn the model's internal values into what the circuit sees at its terminals:

- The kit's models hold a few ohms of source and drain resistance outside the intrinsic device, so gm and gds are divided by 1 + (gm + gmbs)·Rs + gds·Rd, with the drops taken from the internal VGS and VDS. ngspice reports the pfet's internal voltages as magnitudes.
- The impact-ionisation current leaves through the drain, but BSIM4's gds leaves it out. Its slope along VDS is added to gds. For the nfet at L = 4 µm and VDS = 2.8 V it is a tenth of gds.

Lookups interpolate log ID, log gm and log gds as cubic Hermite curves, with the stored gm/ID and gds/ID as the slopes of log ID, so that ID, gm and gds stay consistent. Against direct ngspice operating points at 80 random biases of 20 µm devices the largest gds error was 0.04 % for the nfet and 1.0 % for the pfet (at VDS = 0.06 V), and `tests/test_tables.py` holds four points of each device to 2 %. One of them misses (see the table's weak points below). A bias outside the swept range is an error, never an extrapolation.

## Operating point

Every candidate is solved at every point of the specification. The 7 corners of `designs/miller.toml` at 2.97 and 3.63 V and at −40 and 125 °C make 28 points. At each point:

1. VSG8 comes from the m8 diode carrying Ibias.
2. The input common mode and OUT sit at mid-supply, as the servo bench holds them. The tail voltage is solved so that m7, at its own VSD, carries what the pair draws at the VSG that tail leaves it. The tail headroom is checked at every point, which covers m7's saturation at sf, −40 °C, 2.97 V.
3. I_inv is m5's current at VSG8 and its own VSD, and VGS6 is what m6 needs to sink it. m4's drain sits at VGS6 and m3's at VGS3, so the pair's currents split unevenly, and the systematic offset is VSG1 − VSG2.
4. The small-signal values of every device come from the tables at its own bias.

## Equations

The closed forms live in `agatesizer/equations.py`, each with its source by title and section.

| Figure | Equation |
|---|---|
| DC gain | A0 = gm1·gm11/((gds1 + gds3)(gds11 + gds12)) |
| Unity-gain frequency | ωu = gm1/Cc, then refined on the full loop |
| Output pole, zero, third pole | z1 and the widely spaced p1, p2 and p3 from "Common source amplifier: Poles and zeros". The p2 written to sized.json is the pole of the second stage with the bank's gate node beside it that falls with CL (see below) |
| Nulling resistor | Rc from 1/gm11 up to (1/gm11)(1 + (C1 + CL)/Cc + C1·CL/Cc²), where z1 lands on p2 |
| Cc/CL | the phase-margin quadratic of "Compensation cap sizing", in closed form |
| Input noise | S_vi ≈ 16kT/(3gm1)·(1 + gm3/gm1) plus the flicker term |
| Random offset | σVos² ≈ σVT1² + (gm3/gm1)²σVT3², with AVT from the kit's mismatch parameters |
| Slew rates | fall = I_diff/Cc, rise = min{I_diff/Cc, I_inv/(CL + Cc)} |

The slew edges are those of the nMOS-input circuit mirrored. In ours m5 sources I_inv, so the current into CL + Cc limits the rising edge.

The phase margin is read from the follower loop at transistor detail, which adds the mirror's pole and zero, p3, the tail's and the bank's own poles, the capacitance on X between Rc and Cc, and the feed-forward through every Cgd to the two-pole model.

Cc and Rc are chosen together. Rc is sized where gm11 is lowest and the resistor is smallest (the hottest points at res low), as a multiple of 1/gm11 there, in eight steps from 1 up to the multiple that puts the zero on p2 ("Common source amplifier: Frequency response" in "Integrated Circuit Operational Amplifiers"). The worst margin over the points rises with Rc at the hot end and falls with it at the cold end, so it peaks sharply between two steps. The engine therefore cuts the interval around the best step by thirds, eight times, and keeps the best Rc it has seen. For each count of MIM units it takes that Rc, and it keeps the fewest units whose margin holds the floor (55° at the parasitic budget below) at all 28 points. Fewer units give a higher crossover for the same gm1, so the bank can carry less current. The search for units starts at the Cc of the phase-margin quadratic, halves towards one unit, and evaluates the margin at the three worst points, then checks the rest; a point that falls short joins the search for another round.

## Rc in silicon

The kit's two model libraries disagree on the temperature coefficient of the res_xhigh_po body. The combined library, which sign-off and our tables use, puts tc1 = −1.47e-3 − 5e-7·rs per kelvin (−2.32e-3 at res low) and tc2 = 2.7e-6 on the body's model, and ngspice drops both because the body's value is an expression of its own voltage. The library under `libs.tech/ngspice` puts tc1 = −1.47e-3 and tc2 = 2.7e-6 on the body instance, which ngspice applies. For a 0p69 body of l = 3.9 µm at tt, ngspice 45 gives the following (10 mV across the resistor, 2026-12-26). The last column is our tables' value with the combined library's coefficients applied to the body.

| Temperature | Combined library, as simulated | libs.tech/ngspice library | Combined library's coefficients |
|---|---|---|---|
| −40 °C | 12.30 kΩ | 12.96 kΩ | 14.38 kΩ |
| 27 °C | 12.30 kΩ | 11.71 kΩ | 12.24 kΩ |
| 125 °C | 12.27 kΩ | 10.37 kΩ | 9.60 kΩ |

So sign-off's Rc has no body coefficient at all, and the combined library's coefficient, the larger, bounds the other library at both ends of the range. We take it as Rc's silicon value. The engine holds the margin floor with both values, and sized.json records `phase_margin` (silicon) and `phase_margin_simulated` (as ngspice simulates the kit's resistor) at every point. The single-point figures that the predict bench compares with simulation use the simulated value. In sign-off, the specification's `phase_margin` row sees Rc as the kit simulates it, and our own row `phase_margin_silicon` runs the loop bench with Rc replaced by plain resistors that carry the combined library's coefficients (`benches/loop_silicon.py`).

## Parasitic budget

Until the top cell is drawn and back-annotated, the engine puts its own estimates of wiring and array capacitance to VSS on the nodes of the loop. The routes are fixed numbers, and the MIM array's plates scale with the candidate's unit count. The plates come from miller_cc's own extraction (`signoff extract`) at 11 unit counts from 2 to 40, as a line raised to lie on or above every one of them. Partial rows scatter OUT by 2.5 fF about the line, and `tests/test_parasitic_budget.py` extracts the drawn array again and holds it within 5 fF under the estimate.

| Net | Route | Per MIM unit | MIM array | Default design (13 units) |
|---|---|---|---|---|
| N1 | 100 fF | | | 100 fF |
| OUT | 120 fF | 1.335 fF | 6.9 fF | 144.3 fF |
| D1 | 80 fF | | | 80 fF |
| TAIL | 350 fF | | | 350 fF |
| X | 10 fF | 0.313 fF | 0.52 fF | 14.6 fF |

Magic also puts 1.9 fF a unit between OUT and X, which only adds to Cc, and we leave it out.

At the cold end, ff_rc_high at 3.63 V and −40 °C, Rc's silicon value is largest, and the pole of Rc with the capacitance on N1 and X falls towards the crossover. There the margin is steep in that capacitance, so a guard in degrees says little about how much wiring the design can take. The floor is held instead with every estimate raised by half (`sizing.PARASITIC_BUDGET`), with Rc both as silicon and as simulated, and at all 28 points. The crossover is taken at the same budget. After back-annotation the budget becomes the extracted values raised by a fifth. Where the budget alone leaves a row unmet that the plain estimates meet, the engine sizes at the plain estimates, and `agatesizer size` says in one line that the design waits for back-annotation before sign-off. sized.json records the budget, the estimates and that flag under `parasitics`.

The table gives the engine's worst margin with Rc at its silicon value, for the design of commit d34027f, which was sized at the plain estimates with a 3° guard, and for the design sized at the budget (both evaluated on 2026-12-26 with the engine of commit 3fc76bf).

| Estimates times | d34027f design | Design sized at the budget |
|---|---|---|
| 1 | 58.1° (ss_rc_low, 2.97 V, 125 °C) | 59.8° (ss_rc_low, 2.97 V, 125 °C) |
| 1.2 | 55.5° (ff_rc_high, 3.63 V, −40 °C) | 59.0° (ss_rc_low, 2.97 V, 125 °C) |
| 1.5 | 50.4° (ff_rc_high, 3.63 V, −40 °C) | 57.8° (ss_rc_low, 2.97 V, 125 °C) |
| 2 | 43.4° (ff_rc_high, 3.63 V, −40 °C) | 51.5° (ff_rc_high, 3.63 V, −40 °C) |
| 3 | 33.5° (ff_rc_high, 3.63 V, −40 °C) | 41.7° (ff_rc_high, 3.63 V, −40 °C) |

A transistor-level loop of `tests/opamp_deck.py` at ff_rc_high, 3.63 V, −40 °C with Rc at its silicon value gave 44.6° for the d34027f design at twice the estimates and 58.6° for the new design at the budget (`pytest -s tests/test_parasitic_budget.py`, 2026-12-26).

p2 is told from the other poles of the second stage by how it moves with the load. Each root at CL is matched to exactly one root at 1.2 CL, and the pole that falls fastest, at least as CL^−0.5, is p2. At small loads p2 can meet another pole and form a complex pair. The pair then counts as one pole, whose fall is that of the product of its two roots and whose magnitude is reported. p2 is only a reported figure, and no row or choice depends on it; where no pole follows the load, it is written as null. The margin with Rc shorted is also recorded at every point (`pm_rc_shorted_deg`), because the rc_short fault relies on it.

## Output swing

Swing is sized on the specification's own criterion. The gain with OUT held at a given voltage is A1·A2, with m5, m6, m2 and m4 looked up at the VDS that OUT gives them. From the gain at mid-supply the engine steps OUT outwards in 0.1 V steps until the gain has fallen by 6 dB, halves the last step and interpolates. The gds(VDS) axis of the tables is what makes this work. Against a transistor-level window run of the design of 2026-12-26 the engine's swing came out 1 to 8 mV narrower at every point (`doc/engine_vs_ngspice.md`).

## Search

The search varies m_diff, m_inv, the pair's and the load's length and unit count, and the driver's unit count, within the count limits in `sizing.LIMITS`. Every binding row with its guard is a floor, and so is the tail headroom. A candidate that holds every floor ranks above one that does not, and among those the least quiescent current at its worst point wins, counted in 1 µA steps. Margins, each capped at two guards and compared from the smallest up, break ties, and then the smaller gate area. A candidate short of a floor ranks by its worst shortfall in guards, so a row out of reach is still reported with its best figure.

| Row | Guard |
|---|---|
| dc_gain | 0.3 dB |
| unity_gain_freq | 10 % of the limit |
| phase_margin | the limit itself at the parasitic budget; 3° is the unit it ranks in |
| output_swing | 15 mV |
| quiescent_current | 5 % of the limit |
| offset_sigma | 10 % of the limit |
| offset_systematic | 0.1 mV |
| tail headroom | 4kT/q plus 50 mV |

The guards on gain and swing were 1 dB and 30 mV until the engine was checked against transistor-level runs. For the design of 2026-12-25 its gain agreed to 0.02 dB and its swing came out 2 to 9 mV narrower than a window bench at every point (0.05 dB and 1 to 8 mV for the design of 2026-12-26), and no design of this topology held 67 dB and 2.63 Vpp at once, so those floors could never rank a design by its current.

The search runs in two phases. A coordinate search from the first cut moves one or two variables at a time (including the paired moves that keep VGS6 against VGS3) until no neighbour ranks higher. A descent then takes one unit of I_inv or I_diff away (alone, or with the driver or the pair narrowed by one unit), and repairs the cheaper candidate with at most six passes of moves that keep the bank's ratios, until it holds every floor again. Each repaired design is polished by the coordinate search, and the descent stops where no step can be repaired.

Every candidate of a pass is evaluated before any is compared, in worker processes forked with the tables, one for each usable core (`--jobs` sets the count). They are compared in the order the moves are listed, so the same sized.json comes out whatever the worker count (`tests/test_sizing.py` sizes a one-corner design with one and with three workers). A candidate that already draws more current than the best, or falls short of a floor that the best holds, is dropped before its loop and swing are computed, and the figures that remain can only lower its rank. `make benchmark` sweeps the 39 tables into a fresh folder and sizes the default design from them in one run. On 2026-12-26, with the sizing code of commit 0d0dbb3, it took 11.3 s and 39.8 s on 6 cores (3.5 times the sweep) and 24.0 s and 74.9 s on 2 cores (3.1 times). The swing scan is the largest part of a candidate's time.

Unit counts of groups that share an array are even, so that each group's centroid lies on the array's centre, and the bank's counts are whole multiples of m8's. A design that needs more than the limits, or a target no sizing can reach (a GBW that needs more current than the quiescent limit leaves, for example), is refused with the key named.

## The default design

`make size` on 2026-12-26 with the sizing code of commit 3fc76bf (tables of format 6) chose the following from 389 candidates.

| Group | Device | Units | W/L |
|---|---|---|---|
| m1, m2 | pfet_g5v0d10v5 | 6 each | 240/1.5 µm |
| m3, m4 | nfet_g5v0d10v5 | 2 each | 80/2 µm |
| m6 | nfet_g5v0d10v5 | 2 | 80/0.5 µm |
| m8 | pfet_g5v0d10v5 | 2 | 80/0.5 µm |
| m7 | pfet_g5v0d10v5 | 2 (m_diff = 1) | 80/0.5 µm |
| m5 | pfet_g5v0d10v5 | 6 (m_inv = 3) | 240/0.5 µm |
| Cc | cap_mim_m3_1 | 13 units of 8 µm | 1.73 pF |
| Rc | res_xhigh_po | 1 | 0.69/3.56 µm, 11.2 kΩ at 27 °C |

I_diff is 10 µA and I_inv 30 µA. Rc is 3.9/gm11 at ss_rc_low, 2.97 V, 125 °C, where it is sized, and p2 lies between 15 and 38 MHz over the 28 points.

The predicted worst case of each row over the 28 points, from the same run. Crossover and margin are taken at the parasitic budget, and the margin with the plain estimates is given beside it.

| Row | Limit | Worst predicted | At |
|---|---|---|---|
| dc_gain | ≥ 66 dB | 66.70 dB | sf, 3.63 V, 125 °C |
| unity_gain_freq | ≥ 5 MHz | 5.51 MHz | ss, 2.97 V, 125 °C |
| phase_margin, silicon Rc, budget | ≥ 55° | 57.8° | ss_rc_low, 2.97 V, 125 °C |
| phase_margin, simulated Rc, budget | ≥ 55° | 62.1° | ss_rc_low, 2.97 V, 125 °C |
| phase_margin, silicon Rc, plain estimates | | 59.8° | ss_rc_low, 2.97 V, 125 °C |
| output_swing | ≥ 2.6 Vpp | 2.615 Vpp | ss, 2.97 V, 125 °C |
| quiescent_current | ≤ 200 µA | 79.2 µA | ff, 3.63 V, 125 °C |
| offset_systematic | within ±1 mV | 0.52 mV | sf, 3.63 V, 125 °C |
| offset_sigma | ≤ 2 mV | 1.31 mV | ff, 3.63 V, −40 °C |

Against the design of commit d34027f, which was sized at the plain estimates with a 3° guard on the margin, the search kept the same bank and current and moved to a wider pair (6 units against 4), two more MIM units (1.73 pF against 1.46 pF) and a shorter Rc (11.2 kΩ against 12.2 kΩ), whose cold-end pole lies further above the crossover. The crossover floor (5.5 MHz) now binds instead of the margin.

| | d34027f design | Sized at the budget |
|---|---|---|
| Quiescent current, worst point | 79.1 µA | 79.2 µA |
| Crossover, worst point (plain estimates) | 6.26 MHz | 5.51 MHz |
| Figure of merit GBW·CL/Iq | 396 MHz·pF/mA | 348 MHz·pF/mA |
| Margin at the budget, silicon Rc | 50.4° (ff_rc_high, 3.63 V, −40 °C) | 57.8° (ss_rc_low, 2.97 V, 125 °C) |
| Margin at the budget, simulated Rc | 59.8° (ss_rc_low, 2.97 V, 125 °C) | 62.1° (ss_rc_low, 2.97 V, 125 °C) |

The engine's figures in this table come from evaluating both designs with the engine of commit 3fc76bf. With Rc shorted the margin falls to between 37.2° and 54.8° at every point (`pm_rc_shorted_deg`, plain estimates), so the rc_short fault still fails the row.

The local sign-off run of the same build (`make signoff` on 2026-12-26, schematic netlists with junctions and without wiring) met every row. Its worst points were gain 66.72 dB, crossover 5.97 MHz, margin 67.8° with the kit's Rc and 63.2° with Rc's silicon value (`phase_margin_silicon`, both at ss_rc_low, 2.97 V, 125 °C), swing 2.621 Vpp, 79.2 µA, systematic offset 0.52 mV and random offset 1.18 mV. Every stretch row held (noise 31.3 nV/√Hz, rising slew 3.98 V/µs, HD3 −94.4 dBc, PSRR 85.5 dB and CMRR 73.0 dB at ss).

The mirror's pole is low in this design, because the load is two units at L = 2 µm carrying 5 µA each. It lies between 0.75 and 1.9 times the crossover over the 28 points (`mirror_over_ugf` in sized.json), and near p2. The margin model includes its pole and zero. The predict bench's fit placed p2 at 18.9 MHz at ss beside a pole at 15.8 MHz, and predicted_p2 read 24.3 % there, against its 30 % limit (`doc/predict.md`).

`doc/engine_vs_ngspice.md` holds the engine's gain, unity-gain frequency, phase margin, swing and systematic offset against a transistor-level ngspice run of the same sized schematic at all 28 points, written by `doc/engine_vs_ngspice.py`. That run carries every finger's junctions and the engine's wiring estimates times the parasitic budget, with Cc and Rc as ideal elements at the engine's silicon values, so it checks the engine's model on the circuit the engine sized. In the run of 2026-12-26 the largest differences were 0.055 dB in gain, 2.0 % in crossover, 0.67° in margin, 8 mV in swing and 4 µV in systematic offset.

## The 20 pF design

`designs/miller_20pf.toml` is the default design with CL = 20 pF. The tests size it (`tests/test_sizing.py` and `tests/test_load_cases.py`). Sized at the parasitic budget with the code of commit 3fc76bf on 2026-12-26, it met every row: m_diff 2, m_inv 7, Cc 20 units (2.66 pF), Rc 6.8 kΩ at 27 °C (5.6/gm11 where it is sized), 153.9 µA at its worst point, a crossover of 6.28 MHz and a margin of 56.3° at the budget. Before the search looked for the least current it had left four rows unmet (2026-12-25), with 4.51 MHz and 207 µA among them. At tt its p2 is 13.8 MHz against a crossover of 10.3 MHz.

Its slew edges differ by 1.53 (6.35 V/µs falling against 4.15 V/µs rising at tt), not by the factor of 2 the plan expected. The two hand values I_diff/Cc and I_inv/(CL + Cc) are the engine's own, so they lie as far apart, and a swapped mapping fails the test. `tests/test_equations.py` checks both edges against a transient simulation of a two-stage netlist where they differ by more.

## Other loads

The default design's targets, supply, temperatures, Ibias and corners were also sized at CL = 0.5, 1, 2, 50 and 57 pF (`tests/cases/miller_0p5pf.toml` and its siblings). `tests/test_load_cases.py` sizes these five and the 20 pF design, and fails on a crash, on an unmet row without its report line, on a refusal that does not start with a design key and on any row that changes when p2 is taken away. The table comes from `agatesizer.sizing.size` with three workers on 2026-12-26, with the sizing code of commit 3fc76bf and the tables of format 6. Crossover and margin are at the parasitic budget.

| CL | m_diff, m_inv | Cc | Rc at 27 °C | Quiescent current | DC gain | Unity-gain frequency | Phase margin | Swing |
|---|---|---|---|---|---|---|---|---|
| 0.5 pF | 1, 2 | 10 units, 1.33 pF | 7.9 kΩ | 63.3 µA | 66.32 dB | 5.91 MHz | 55.6° | 2.629 Vpp |
| 1 pF | 1, 2 | 11 units, 1.46 pF | 9.1 kΩ | 63.3 µA | 66.32 dB | 5.54 MHz | 56.6° | 2.629 Vpp |
| 2 pF | 1, 2 | 11 units, 1.46 pF | 11.4 kΩ | 63.4 µA | 66.34 dB | 6.38 MHz | 55.5° | 2.629 Vpp |
| 5 pF | 1, 3 | 13 units, 1.73 pF | 11.2 kΩ | 79.2 µA | 66.70 dB | 5.51 MHz | 57.8° | 2.615 Vpp |
| 20 pF | 2, 7 | 20 units, 2.66 pF | 6.8 kΩ | 153.9 µA | 66.51 dB | 6.28 MHz | 56.3° | 2.623 Vpp |
| 50 pF | 3, 9 | 30 units, 3.99 pF | 7.2 kΩ | 196.7 µA | 66.65 dB | 5.42 MHz | 55.7° | 2.614 Vpp |
| 57 pF, plain estimates | 3, 9 | 30 units, 3.99 pF | 7.9 kΩ | 196.7 µA | 66.65 dB | 5.27 MHz | 55.8° | 2.614 Vpp |

Each figure is the worst over the 28 points, with Rc at its silicon value, and no load was refused. Every load up to 50 pF met every row at the budget, and the currents are those the loads had at the plain estimates with a 3° guard. The 50 pF design meets every limit but not every floor: its crossover is 5.42 MHz against the 5.5 MHz floor, and its 196.7 µA lies above the 190 µA floor, so it is the candidate with the smallest shortfall and has little margin left. Its rising edge (2.26 V/µs at tt) is close to the 2 V/µs stretch row.

At 57 pF (`tests/cases/miller_57pf.toml`) the budget alone makes two rows unreachable. The best candidate at the budget missed the crossover (4.92 MHz) and the swing (2.597 Vpp) at 197.2 µA, while the plain estimates meet every row, so the design is sized at the plain estimates and `agatesizer size` prints that it waits for back-annotation before sign-off. Outside the tests, 55 pF met every row at the budget (5.18 MHz, 55.6°, 196.7 µA), 58 pF fell back as 57 pF does, and 60 pF missed the crossover and swing either way (4.92 MHz and 2.597 Vpp at the budget).

## Weak points

- The pfet's gds near threshold at VDS below 0.15 V bends between the 50 mV VDS points. At VGS = 1.0125 V and VDS = 0.125 V the table's gds was 2.3 % high for a 20 µm device, and 3.6 % against a 40 µm one, because the kit's pfet is not exactly proportional to width (about 1 % in ID from 20 to 40 µm). No device of the op-amp runs there.
- The kit writes res_xhigh_po's body resistance as an expression of its own voltage, and ngspice then leaves out the body's temperature coefficients and keeps only those of the two heads (see "Rc in silicon"). The passive runs therefore also print one head per width and the kit parameters that the coefficients name, and the tables keep both models' tc1, tc2 and tnom as read from `models_resistors.spice`. `xhigh_po` gives the silicon value, with the body's coefficients applied, and `xhigh_po_simulated` gives what ngspice and sign-off see. For 5.73/2.7 µm at res low that is 667.5 Ω against 829.7 Ω at 125 °C, and 964.8 Ω against 836.5 Ω at −40 °C. On the default design's schematic, sign-off's loop read 67.8° with the kit's resistor and 63.2° with its silicon value at ss_rc_low, 2.97 V, 125 °C.
- The wiring estimates are ours until the top cell is drawn and extracted. The budget covers half as much capacitance again on every net at once. A net that comes out more than that above its estimate, N1 above all, can still take the cold-end margin under 55°, and only the extraction of the top cell will show it.
- The worst margin over the points is taken to rise and then fall with Rc, with one peak, when the engine refines Rc between its steps. A margin with two peaks in one step would leave the refinement on the lower one.
- ngspice's pole-zero analysis fails on the kit's MOSFETs (rbodymod = 1), so the poles come from the equations and the margin from the loop model, never from `pz`.
