# Prediction and noise benches

The sizing engine writes its own figures for the tt, ss and ff corners, each at the corner's own supply and temperature, into the `single_points` of `build/miller/sized.json`. The predict bench simulates the op-amp at the same points and prints how far four of those figures are from the simulation. It is a command bench, `benches/predict.py`, which signoff runs once per corner. The script includes `$SIGNOFF_HEADER` (the corner's models) and `$SIGNOFF_NETLIST` (the bank and the op-amp, extracted or, with `--schematic`, as drawn) in three decks of its own, sets `.temp` and `.param vdd` from `SIGNOFF_TEMP` and `SIGNOFF_VDD`, and runs them with ngspice in `$SIGNOFF_DIR`.

| Figure | Simulated | Predicted | Printed | Limit |
|---|---|---|---|---|
| gain_err_db | loop gain at 10 Hz, from `benches/loop.sp` | gain_db | \|simulated − predicted\| | 4 dB |
| gbw_err_pct | loop-gain crossover, from `benches/loop.sp` | ugf_mhz | \|simulated/predicted − 1\| | 30 % |
| p2_err_pct | the open-loop pole that follows CL (see below) | p2_mhz | \|simulated/predicted − 1\| | 30 % |
| noise_err_pct | input-referred density at 100 kHz, from `benches/noise.sp` | vn_nv | \|simulated/predicted − 1\| | 40 % |

The gain, crossover and noise come from running `benches/loop.sp` and `benches/noise.sp` themselves, with the corner's header and netlist in place of their title line, so the predict bench always measures what those benches measure. A record of the run, with both sets of figures and the p2 fit, goes to `predict.json` in the run folder.

The script refuses to compare two different circuits. The `single_points` entry of the corner must exist once, carry the four figures as finite numbers (the last three positive), and have been predicted at the run's process, res and cap corner (signoff's `typ` is the engine's `nom`), supply and temperature to within 1 µV and 1 µ°C. A failed ngspice run, a figure that is not printed, or a p2 that cannot be identified also stops it. In every such case it exits with 1 and one line on stderr naming the key, file or step, and prints no figure.

## Input noise

`benches/noise.sp` closes the op-amp as a unity-gain follower at VDD/2 and runs `.noise` at 100 kHz with the input source as reference. ngspice refers the output density back through the follower's own gain, so `inoise_spectrum` is the op-amp's input-referred density without a servo. The bench prints it as vn_nv in nV/rtHz. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which can turn the density into a NaN or a value near zero. There is no switch in this bench, but the deck still fails the run unless vn_nv lies between 0.001 and 10⁶ nV/rtHz.

At tt (3.3 V, 27 °C) the bench gave 15.07 nV/rtHz. An operating point of the same follower gave gm1 = 303 µS and gm3 = 314 µS for one side, for which S_vi = 16kT/(3 gm1)·(1 + gm3/gm1) is 12.19 nV/rtHz. ngspice's own thermal part (the total less every device's flicker part) was 12.70 nV/rtHz, 8.6 % above the formula in power. Flicker adds 8.11 nV/rtHz in quadrature at 100 kHz, which raises the density by 19 %. The engine includes flicker from its tables and predicted 14.48 nV/rtHz. `tests/test_noise_bench.py` holds the thermal part to the formula within 30 % in power. Run with `pytest -s tests/test_noise_bench.py` on 2026-12-25, on the netlists that carry the drain and source junctions, it printed the same thermal part, formula and total as above.

## p2

The engine's p2 is the output pole of the open loop's second stage (`output_pole` in `agatesizer/equations.py`): N1 and OUT with Cc and Rc between them, m6's feedforward, and the bank's gate node, which m5's gate-drain capacitance ties to OUT. Like the bench, the engine tells p2 from the other poles of that network by how it moves with CL, over the same 20 % step. The mirror's pole-zero doublet is left out, and the Rc zero sits in the numerator. ngspice's `pz` fails on the kit's MOSFETs (rbodymod = 1), so we take p2 from AC data.

### Method

1. The open-loop deck first solves the follower's operating point with the loop closed through a unity-gain VCVS. The VCVS is then set to zero and a source holds INN at INP plus the offset the follower found, so OUT stays at the follower's level (checked to 1 mV). Both operating points are solved with reltol = 10⁻⁶, because the open loop multiplies the follower's residual input error by its gain (OUT moved 3 mV at ff with the default tolerance).
2. The open-loop gain −V(OUT)/V(INN) is swept from 10 Hz to 1 GHz at 50 points a decade (401 points), once at CL and once at 1.2 CL.
3. Each sweep is fitted with a rational function N(s)/D(s), D of order 7 and N of order 6, by Sanathanan–Koerner iteration (30 weighted linear least-squares passes, s scaled by 100 MHz). The fit is accepted when its largest relative error over the sweep is below 10⁻³. Otherwise orders 8, 9 and 10 are tried, and the run fails after that. On the schematic, order 7 fitted to better than 2·10⁻⁶ at all three corners.
4. The candidates are the stable poles inside the sweep, a complex pair counting as one. A pole within 5 % of a zero of its own fit is a doublet, which hardly shows in the response and which the fit places poorly, and it is passed over. Every pole is matched to one pole of the heavy fit, the closest pairs first and each heavy pole used once, and its load sensitivity d ln|p|/d ln CL is taken over the 20 % step. A pair's sensitivity is that of the product of its two roots, and its magnitude is reported. p2 is the candidate with the steepest negative sensitivity, which must be −0.5 or steeper.

The pair rule came with the design of 2026-12-26, whose mirror pole lies near p2. At ss its light fit held p2 and the mirror's pole as one pair at 12.9 MHz, which turned into two real poles at 11.3 and 12.0 MHz at the heavy load. Matched to the nearest heavy pole the pair fell only as CL^−0.41 and the bench failed, while the product of its roots falls as CL^−1.15. The tables below are of the design of 2026-12-25 (m_diff 4, m_inv 7, Cc 5.31 pF, Rc 984 Ω) unless they say otherwise.

The rule follows from what p2 is. The output pole, gm11·Cc/(C1·Cc + Cc·CL + CL·C1), falls almost as 1/CL, while p1 (g1·gl/(gm11·Cc)), p3 (near 1/(Rc·C1)) and the poles of the mirror and bias nodes hardly move with CL. At tt the fit of `signoff sim signoff/miller.toml predict --schematic --corner tt,ss,ff` on 2026-12-25, on the netlists with junctions, gave the poles below. The sensitivities are those of `predict.json`, and the complex parts and the zeros were printed from the same fit.

| Pole | d ln\|p\|/d ln CL | What it is |
|---|---|---|
| 2.16 kHz | −0.001 | p1 |
| 20.7 ± 4.3j MHz (21.2 MHz) | −0.10 | mirror node D1 coupled with the bank's IBIAS node |
| 64.8 MHz | −0.79 | p2 |
| 214 MHz | −0.08 | higher pole |
| 297 MHz | +0.13 | p3 |

The zeros of the same fit were at 24.6 MHz, 40.3 ± 39.8j MHz, 327 ± 174j MHz and +1.18 GHz. With IBIAS held in AC (1 F to VDD), the pair becomes a single pole at 19.0 MHz, the mirror pole, and p2 drops to 53.2 MHz (the held deck of `pytest -s tests/test_predict_bench.py` on 2026-12-25). Taking the lowest pole above p1 would therefore report the pair. A phase reading fares worse, because the zeros' lead holds the open-loop phase at or above −135° up to about 800 MHz at tt. It touches −135.0° near 32 MHz, between the pair and p2, and then rises to −119° before it falls again.

The method has its limits. If p2 came within 5 % of a zero (Rc·gm11 is 1.5 to 2 here, which puts the Rc zero nearby), the bench would fail rather than guess, because the pole then barely shows in the response. If p2 is one of a complex pair, the pair's magnitude is reported, which lies between p2 and its partner. The sensitivity is taken over a 20 % step, not as a derivative. An extracted netlist can need a higher fit order, and beyond order 10 the bench fails. `tests/test_predict_bench.py` checks the rule on synthetic gains with known poles, with a zero 10 % from p2 and with zeros 4.9 and 5.1 % from it.

### Second method at tt

The test also computes p2 by hand from an ngspice operating point of the follower at tt, 3.3 V, 27 °C. It takes the engine's denominator with the values of the netlist's fingers summed. The values below are from `pytest -s tests/test_predict_bench.py` on 2026-12-25, on the netlists that give every finger its drain and source junctions (2.9 µm² and 20.29 µm at 20 µm fingers). The test prints only the three p2 figures, so the other values were computed with its own deck and sums.

| Value | tt | From |
|---|---|---|
| gm11 | 1.684 mS | 12 fingers of m6 |
| g1 | 1.59 µS | gds of m2 and m4 |
| gl | 81.7 µS | gds of m6 and m5 |
| C1 | 0.471 pF | gate of m6 (Cgg + Cgso), drains of m2 and m4 (Cdd + Cgdo + junction) |
| CL | 5.24 pF | 5 pF, drains of m6 and m5 |
| Cc | 5.31 pF | 40 MIM units of 132.8 fF |
| Rc | 984 Ω | DC run of a lone res_xhigh_po of the same size |

Cgd of m6 (70 fF, 1.3 % of Cc) is left out, as in the engine. The roots are 2.19 kHz, 52.1 MHz and 356 MHz, and a1/a2 of the same polynomial is 45.5 MHz.

| p2 at tt | MHz |
|---|---|
| engine, a1/a2 (an earlier sized.json) | 46.59 |
| engine, second root of the cubic (an earlier sized.json) | 52.92 |
| engine, output pole with the bank's gate node (sized.json now) | 67.49 |
| hand, a1/a2 from the operating point | 45.45 |
| hand, second root of the same denominator | 52.11 |
| bench fit with IBIAS held in AC | 53.19 |
| bench fit | 64.76 |

Once the IBIAS node is held, the fit finds the hand model's own root within 2.1 %, and the test holds that to 10 %. On the design of 2026-12-26 it does not: the held fit gave 21.30 MHz against 33.05 MHz by hand, because the mirror's pole lies near p2 and the hand cubic leaves it out, and the case is a listed miss (`tests/misses.md`). The bench's figure is 24 % above the hand root, and the test holds that ratio within a factor of 1.5. The difference is the bank. Cgd of m5 (118 fF) couples OUT to the IBIAS node, and above that node's pole m5 returns a current against OUT that acts as extra output conductance. With a1/a2, which falls 13 % short of the root because p3 is only seven times p2, the engine's p2 was about 40 % low and the predicted_p2 row missed at all three corners. With the root alone (52.9, 37.5 and 76.9 MHz at tt, ss and ff) it is 17 to 27 % low against the bench figures below. The engine's output pole now carries the bank's gate node, which its loop model already had for the phase margin, and comes within 6 % of the bench (below).

## Results

`signoff sim signoff/miller.toml predict --schematic --corner tt,ss,ff` and `signoff sim signoff/miller.toml noise --schematic`, one corner at a time, on 2026-12-25 (signoff 1.6c, ngspice-45), on the schematic netlists with the junctions of every finger, with ideal bench sources and the engine's output pole:

| Corner | gain dB sim / pred | ugf MHz sim / pred | p2 MHz sim / pred | vn nV/rtHz sim / pred | gain_err_db | gbw_err_pct | p2_err_pct | noise_err_pct |
|---|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 °C | 71.86 / 71.87 | 7.81 / 7.83 | 64.8 / 67.5 | 15.07 / 14.48 | 0.008 | 0.24 | 4.0 | 4.0 |
| ss, 2.97 V, 125 °C | 68.91 / 69.47 | 5.74 / 5.78 | 47.5 / 48.5 | 18.28 / 17.55 | 0.56 | 0.66 | 2.1 | 4.2 |
| ff, 3.63 V, −40 °C | 74.01 / 73.33 | 10.71 / 10.66 | 90.0 / 95.5 | 12.79 / 12.23 | 0.69 | 0.48 | 5.8 | 4.6 |

Against the earlier run on netlists without junctions, the simulated p2 is 1.3 to 1.6 % lower at every corner, the crossover about 0.01 MHz lower, and the gain and noise are unchanged to the digits shown. A corner's three ngspice runs take about 2 s of one core, and the noise bench about 1 s. The input_noise stretch row read 15.07, 18.28 and 12.79 nV/rtHz at tt, ss and ff against its 40 nV/rtHz limit.

The sign-off run of the design of commit d34027f (`signoff run signoff/miller.toml` on 2026-12-26, schematic netlists with junctions) gave the figures below at the same three corners, from its `predict.json` files. The engine's figures carry its wiring estimates, which the schematic lacks.

| Corner | gain dB sim / pred | ugf MHz sim / pred | p2 MHz sim / pred | vn nV/rtHz sim / pred | gain_err_db | gbw_err_pct | p2_err_pct | noise_err_pct |
|---|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 °C | 70.33 / 70.32 | 9.58 / 9.89 | 31.5 / 31.9 | 27.00 / 26.66 | 0.002 | 3.1 | 1.1 | 1.3 |
| ss, 2.97 V, 125 °C | 68.59 / 68.61 | 7.00 / 7.16 | 20.4 / 25.4 | 32.31 / 31.85 | 0.020 | 2.2 | 19.4 | 1.4 |
| ff, 3.63 V, −40 °C | 71.27 / 71.24 | 12.85 / 13.35 | 40.2 / 41.1 | 23.46 / 22.86 | 0.032 | 3.7 | 2.3 | 2.6 |

The design sized at the parasitic budget (m_diff 1, m_inv 3, pair 6 units of 40/1.5 µm, Cc 13 units, Rc 0.69/3.56 µm) gave the figures below in a local `make signoff` of 2026-12-26 on its schematic netlists. The predictions are taken at the plain wiring estimates, not at the budget. At ss the fit found p2 at 18.9 MHz (d ln|p|/d ln CL of −1.27) beside a pole at 15.8 MHz that hardly moves with the load (−0.29), most likely the mirror's. The engine's p2 leaves the first stage out and reads 24 % high there, against the 30 % limit.

| Corner | gain dB sim / pred | ugf MHz sim / pred | p2 MHz sim / pred | vn nV/rtHz sim / pred | gain_err_db | gbw_err_pct | p2_err_pct | noise_err_pct |
|---|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 °C | 70.19 / 70.19 | 8.48 / 8.70 | 29.4 / 31.4 | 25.98 / 25.85 | 0.001 | 2.6 | 6.6 | 0.5 |
| ss, 2.97 V, 125 °C | 68.39 / 68.41 | 6.13 / 6.25 | 18.9 / 25.0 | 31.26 / 31.07 | 0.021 | 1.8 | 24.3 | 0.6 |
| ff, 3.63 V, −40 °C | 71.21 / 71.18 | 11.46 / 11.84 | 38.3 / 40.6 | 22.46 / 22.04 | 0.031 | 3.2 | 5.8 | 1.9 |
