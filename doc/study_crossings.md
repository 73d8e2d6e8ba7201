# Crossings of the specification's ranges

The specification's seven corners pair ss and ff with their own passive corners and with the opposite ones, and leave sf and fs at nominal passives. Before the corners count as closed, the op-amp's shortest benches were run outside CI at the combinations that the table leaves out: every process with every passive corner it does not already have, each at 2.97 and 3.63 V and at −40 and 125 °C. That is eight more corners and 32 more points.

| Corner | Process | Passives |
|---|---|---|
| tt_rc_low, tt_rc_high | tt | low, high |
| ss_rc_nom, ff_rc_nom | ss, ff | nominal |
| sf_rc_low, sf_rc_high | sf | low, high |
| fs_rc_low, fs_rc_high | fs | low, high |

`signoff/study_crossings.toml` adds these corners to the specification and lists the loop, supply, offset and swing benches. The runs were `signoff sim signoff/study_crossings.toml BENCH --schematic` for each of the four benches on 2026-12-26, on the schematic of the default design as sized that day (commit e0f7da3: m_diff 1, m_inv 3, Cc 1.46 pF, Rc 12.2 kΩ), over all 60 points.

| Row | Limit | Worst of the 32 added points | Where | Worst of the 28 specification points |
|---|---|---|---|---|
| dc_gain | ≥ 66 dB | 66.71 dB | sf_rc_high, 3.63 V, 125 °C | 66.71 dB at sf, 3.63 V, 125 °C |
| unity_gain_freq | ≥ 5 MHz | 6.61 MHz | sf_rc_high, 2.97 V, 125 °C | 6.74 MHz at sf, 2.97 V, 125 °C |
| phase_margin | ≥ 55° | 66.88° | sf_rc_low, 2.97 V, 125 °C | 66.59° at ss_rc_low, 2.97 V, 125 °C |
| output_swing | ≥ 2.6 Vpp | 2.621 Vpp | ss_rc_nom, 2.97 V, 125 °C | 2.621 Vpp at ss, 2.97 V, 125 °C |
| quiescent_current | ≤ 200 µA | 79.1 µA | ff_rc_nom, 3.63 V, 125 °C | 79.1 µA at ff, 3.63 V, 125 °C |
| offset_systematic | ±1 mV | 0.511 mV | sf_rc_low, 3.63 V, 125 °C | 0.511 mV at sf, 3.63 V, 125 °C |

Every row holds at every crossing. The one new worst is again the unity-gain frequency at sf with the MIM capacitance high, 6.61 MHz against 6.74 MHz at the table's worst (sf with nominal passives). The high corner's larger Cc takes 2 % of it. It keeps 32 % of margin and is not added as a row. The margin with Rc low at sf and tt (66.9° and 67.5° at 2.97 V, 125 °C) lies within 1° of the table's worst at ss_rc_low. The gain, swing, current and offset do not depend on the passives, and their worst values repeat at the added corners.

The same study on the design of 2026-12-25 (m_diff 4, m_inv 7) found 5.51 MHz at sf_rc_high against 5.75 MHz at ss, and every row held there too.
