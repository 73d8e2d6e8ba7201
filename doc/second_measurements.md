# Second measurements of the benches

Sign-off runs our benches and judges what they print, but it cannot tell whether a bench measures the right thing. So each kind of figure is measured once more at one point, by another method or by hand, in a test. The tolerances are tight enough to catch a factor of 2 or a swapped edge or sense. The figures below come from one run of those tests with `pytest -s` on 2026-12-25, on the default design's schematic netlists with every finger's junctions, in plain ngspice with the kit's combined library and the same HSPICE compatibility mode as sign-off.

| Figure | Point | Bench | Second method | Second figure | Tolerance | Test |
|---|---|---|---|---|---|---|
| pm_deg | tt, 3.3 V, 27 °C | 70.02° | loop broken by 1 MH to INN, driven through 1 kF | 70.30° | 0.5° | `tests/test_loop_bench.py` |
| ugf_mhz | same | 7.810 MHz | same | 7.815 MHz | 1 % | same |
| gain_db | same | 71.857 dB | same, at 10 Hz | 71.857 dB | 0.1 dB | same |
| swing_vpp | ss, 2.97 V, 125 °C | 0.2056 to 2.8336 V | open loop, differential input swept in 0.5 µV steps, no servo | 0.2056 to 2.8336 V | 5 mV a side | `tests/test_swing_bench.py` |
| iq_ua | fs, 3.63 V, 125 °C | 176.311 µA | the engine's I_diff + I_inv + 2 Ibias from its own tables | 176.319 µA | 1 % | `tests/test_supply_offset_bench.py` |
| vos_mv | sf, 3.63 V, 125 °C | 0.51191 mV | the engine's VSG1 − VSG2, each device at its own bias | 0.51169 mV | 2 % | same |
| sr_rise_vus, sr_fall_vus | tt, 5 pF | 6.083 and 6.021 V/µs | I0/Cc from an operating point | 6.386 V/µs | 20 % | `tests/test_slew_bench.py` |
| sr_rise_vus, sr_fall_vus | tt, 20 pF | 3.190 and 6.058 V/µs | I_inv/(CL + Cc) rising, I0/Cc falling | 3.790 and 6.386 V/µs | 20 % | same |
| psrr_db | tt | 88.68 dB | follower's gain from VDD to OUT | −88.68 dB | 1 dB | `tests/test_rejection_bench.py` |
| cmrr_db | tt | 75.28 dB | a closed servo's input that cancels a common-mode input at OUT | −75.28 dB | 1 dB | same |
| hd3_dbc | tt | −102.702 dBc | ngspice `fourier` on the same two periods (harmonics 2 to 5 compared) | −102.703 dBc | 0.1 dB | `tests/test_distortion_bench.py` |
| vn_nv | tt | 12.70 nV/√Hz thermal part (15.07 with flicker) | 16kT/(3 gm1)·(1 + gm3/gm1) from an operating point | 12.19 nV/√Hz | 30 % in power | `tests/test_noise_bench.py` |
| p2 | tt | 64.8 MHz | hand root of the engine's cubic from an operating point (53.2 MHz fitted with the bank's gate node held) | 52.1 MHz | a factor of 1.5 | `tests/test_predict_bench.py` |

The slew edges at 20 pF differ by 1.9 times, so a swapped edge would show there although the two edges nearly coincide at 5 pF. The rising edge reads 16 % under I_inv/(CL + Cc) because m5's current falls as OUT rises and the feedback resistors take part of it. The PSRR and CMRR comparisons agree to 0.01 dB because both methods use the same small-signal model. They catch a wrong ratio, sense or operating point, not a model error. The p2 comparison is looser, because the bench's p2 includes the bank's gate node, which the hand calculation leaves out (`doc/predict.md`).

The swing window, the loop figures and the supply current are measured by the sign-off run at all 28 points, the offset also over 40 mismatch samples at tt, ss and ff, and the other figures at tt, ss and ff. Their worst values are in `doc/schematic_results.md`.
