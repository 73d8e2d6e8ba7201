# Crossings of the specification's ranges

The specification's seven corners pair ss and ff with their own passive corners and with the opposite ones, and leave sf and fs at nominal passives. Before the corners count as closed, the op-amp's shortest benches were run outside CI at the combinations that the table leaves out: every process with every passive corner it does not already have, each at 2.97 and 3.63 V and at −40 and 125 °C. That is eight more corners and 32 more points.

| Corner | Process | Passives |
|---|---|---|
| tt_rc_low, tt_rc_high | tt | low, high |
| ss_rc_nom, ff_rc_nom | ss, ff | nominal |
| sf_rc_low, sf_rc_high | sf | low, high |
| fs_rc_low, fs_rc_high | fs | low, high |

`signoff/study_crossings.toml` adds these corners to the specification and lists the loop, supply, offset and swing benches. The runs were `signoff sim signoff/study_crossings.toml BENCH --schematic` for each of the four benches on 2026-12-25, on the schematic of the default design, over all 60 points.

| Row | Limit | Worst of the 32 added points | Where | Worst of the 28 specification points |
|---|---|---|---|---|
| dc_gain | ≥ 66 dB | 67.09 dB | ff_rc_nom, 2.97 V, 125 °C | 67.09 dB at ff_rc_high, 2.97 V, 125 °C |
| unity_gain_freq | ≥ 5 MHz | 5.51 MHz | sf_rc_high, 2.97 V, 125 °C | 5.75 MHz at ss, 2.97 V, 125 °C |
| phase_margin | ≥ 55° | 60.70° | tt_rc_low, 2.97 V, 125 °C | 60.29° at ss_rc_low, 2.97 V, 125 °C |
| output_swing | ≥ 2.6 Vpp | 2.628 Vpp | ss_rc_nom, 2.97 V, 125 °C | 2.628 Vpp at ss, 2.97 V, 125 °C |
| quiescent_current | ≤ 200 µA | 176.3 µA | fs_rc_low, 3.63 V, 125 °C | 176.3 µA at fs, 3.63 V, 125 °C |
| offset_systematic | ±1 mV | 0.512 mV | sf_rc_low, 3.63 V, 125 °C | 0.512 mV at sf, 3.63 V, 125 °C |

Every row holds at every crossing. The one new worst is the unity-gain frequency at sf with the MIM capacitance high, 5.51 MHz against 5.75 MHz at the table's worst (ss with high passives). At sf, 2.97 V, 125 °C the nominal passives give 6.17 MHz, and the high corner's larger Cc takes 11 % of it. It keeps 10 % of margin and is not added as a row. The gain, swing, current and offset do not depend on the passives, and their worst values repeat at the added corners.
