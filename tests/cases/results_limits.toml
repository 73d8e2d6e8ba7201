# A small specification for the results tests: one row of each sense and a stretch row
[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 66
unit = "dB"

[[spec]]
name = "current"
figure = "supply.iq_ua"
max = 200
unit = "uA"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -1
max = 1
unit = "mV"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 40
unit = "nV/rtHz"
stretch = true
