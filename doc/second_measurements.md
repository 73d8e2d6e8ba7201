# Second measurements of the benches

Sign-off runs our benches and judges what they print, but it cannot tell whether a bench measures the right thing. So each kind of figure is measured once more at one point, by another method or by hand, in a test. The tolerances are tight enough to catch a factor of 2 or a swapped edge or sense. The figures below come from one run of those tests with `pytest -s` on 2026-12-26, on the schematic netlists of the design sized that day (m_diff 1, m_inv 3, Cc 1.46 pF, Rc 12.2 kΩ) with every finger's junctions, in plain ngspice with the kit's combined library and the same HSPICE compatibility mode as sign-off. Four comparisons miss their tolerance on this design and are listed in `tests/misses.md`.

| Figure | Point | Bench | Second method | Second figure | Tolerance | Test |
|---|---|---|---|---|---|---|
| pm_deg | tt, 3.3 V, 27 °C | 83.49° | loop broken by 1 MH to INN, driven through 1 kF | 84.31° | 0.5° (listed miss) | `tests/test_loop_bench.py` |
| ugf_mhz | same | 9.581 MHz | same | 9.662 MHz | 1 % | same |
| gain_db | same | 70.326 dB | same, at 10 Hz | 70.326 dB | 0.1 dB | same |
| swing_vpp | ss, 2.97 V, 125 °C | 0.2101 to 2.8309 V | open loop, differential input swept in 0.5 µV steps, no servo | 0.2101 to 2.8309 V | 5 mV a side | `tests/test_swing_bench.py` |
| iq_ua | fs, 3.63 V, 125 °C | 78.860 µA | the engine's I_diff + I_inv + 2 Ibias from its own tables | 78.865 µA | 1 % | `tests/test_supply_offset_bench.py` |
| vos_mv | sf, 3.63 V, 125 °C | 0.51097 mV | the engine's VSG1 − VSG2, each device at its own bias | 0.51423 mV | 2 % | same |
| sr_rise_vus, sr_fall_vus | tt, 5 pF | 4.659 and 5.112 V/µs | I0/Cc and I_inv/(CL + Cc) from an operating point | 5.982 V/µs for both | 20 % (the rising edge a listed miss) | `tests/test_slew_bench.py` |
| sr_rise_vus | tt, 5 pF | 4.659 V/µs | (I_inv − 5 µA)/(CL + Cc), less the feedback resistor's current at the edge's midpoint | 5.590 V/µs | 20 % | same |
| sr_rise_vus, sr_fall_vus | tt, 20 pF | 1.590 and 5.153 V/µs | I_inv/(CL + Cc) rising, I0/Cc falling | 1.916 and 5.982 V/µs | 20 % | same |
| psrr_db | tt | 88.71 dB | follower's gain from VDD to OUT | −88.71 dB | 1 dB | `tests/test_rejection_bench.py` |
| cmrr_db | tt | 75.02 dB | a closed servo's input that cancels a common-mode input at OUT | −75.02 dB | 1 dB | same |
| hd3_dbc | tt | −99.812 dBc | ngspice `fourier` on the same two periods (harmonics 2 to 5 compared) | −99.811 dBc | 0.1 dB | `tests/test_distortion_bench.py` |
| vn_nv | tt | 23.37 nV/√Hz thermal part (27.01 with flicker) | 16kT/(3 gm1)·(1 + gm3/gm1) from an operating point | 23.17 nV/√Hz | 30 % in power | `tests/test_noise_bench.py` |
| p2 | tt | 31.5 MHz | hand root of the engine's cubic from an operating point (21.3 MHz fitted with the bank's gate node held, a listed miss against the hand root) | 33.1 MHz | a factor of 1.5 | `tests/test_predict_bench.py` |

The slew edges at 20 pF differ by 3.2 times, so a swapped edge would show there. At 5 pF the rising edge reads 22 % under I_inv/(CL + Cc), because m5's current falls as OUT rises and the 100 kΩ feedback resistor takes 2 to 8 µA of the 30 µA I_inv. Less that current at the edge's midpoint, it reads 17 % under. The PSRR and CMRR comparisons agree to 0.01 dB because both methods use the same small-signal model. They catch a wrong ratio, sense or operating point, not a model error. The loop break by an inductor leaves OUT without the load of m1's gate, which the probe keeps, and with the 1.46 pF Cc of this design that moves the margin by 0.8°. The p2 comparison is looser, because the bench's p2 includes the bank's gate node and the mirror's pole, which the hand calculation leaves out (`doc/predict.md`).

The swing window, the loop figures and the supply current are measured by the sign-off run at all 28 points, the offset also over 40 mismatch samples at tt, ss and ff, and the other figures at tt, ss and ff. Their worst values are in `doc/schematic_results.md`.
