# The default design with CL = 57 pF, where the parasitic budget alone leaves the crossover and swing unmet
name = "miller_57pf"
load = "57 pF"
supply = ["2.97 V", "3.63 V"]
temperature = ["-40 C", "125 C"]
ibias = "10 uA"

[targets]
gbw = "5 MHz"
phase_margin = "55 deg"
dc_gain = "66 dB"
swing = "2.6 V"
quiescent_current = "200 uA"
offset_sigma = "2 mV"
offset_systematic = "1 mV"

# Every corner is sized at both supply and both temperature extremes. Its own
# vdd and temp are where mismatch and the single-point figures are predicted.
[[corner]]
name = "tt"
process = "tt"
vdd = "3.3 V"
temp = "27 C"

[[corner]]
name = "ss"
process = "ss"
res = "high"
cap = "high"
vdd = "2.97 V"
temp = "125 C"

[[corner]]
name = "ff"
process = "ff"
res = "low"
cap = "low"
vdd = "3.63 V"
temp = "-40 C"

[[corner]]
name = "sf"
process = "sf"
vdd = "2.97 V"
temp = "-40 C"

[[corner]]
name = "fs"
process = "fs"
vdd = "2.97 V"
temp = "125 C"

[[corner]]
name = "ss_rc_low"
process = "ss"
res = "low"
cap = "low"
vdd = "2.97 V"
temp = "125 C"

[[corner]]
name = "ff_rc_high"
process = "ff"
res = "high"
cap = "high"
vdd = "3.63 V"
temp = "-40 C"
