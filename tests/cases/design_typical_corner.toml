# The default design at its typical corner alone, for the search's worker-count test
name = "miller_typical"
load = "5 pF"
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
