# Edits to tests/cases/sized_bank.json just past each limit of the sized.json
# reader, and just inside it. Each edit sets one dotted key to a value.

# units a group and per MIM array

[[case]]
key = "groups.m1.units"
past = [["groups.m1.units", 50], ["groups.m2.units", 50]]
inside = [["groups.m1.units", 48], ["groups.m2.units", 48]]

[[case]]
key = "groups.m3.units"
past = [["groups.m3.units", 50], ["groups.m4.units", 50]]
inside = [["groups.m3.units", 48], ["groups.m4.units", 48]]

[[case]]
key = "groups.m6.units"
past = [["groups.m6.units", 98]]
inside = [["groups.m6.units", 96]]

[[case]]
key = "groups.m3.units"
past = [["groups.m3.units", 3], ["groups.m4.units", 3]]
inside = [["groups.m3.units", 2], ["groups.m4.units", 2]]

[[case]]
key = "cc.units"
past = [["cc.units", 401]]
inside = [["cc.units", 400]]

[[case]]
key = "cc.units"
past = [["cc.units", 0]]
inside = [["cc.units", 1]]

# lengths and widths: the kit model's bins and the 5 nm grid

[[case]]
key = "groups.m8.finger_width_um"
past = [["groups.m8.finger_width_um", 0.415], ["groups.m7.finger_width_um", 0.415], ["groups.m5.finger_width_um", 0.415]]
inside = [["groups.m8.finger_width_um", 0.42], ["groups.m7.finger_width_um", 0.42], ["groups.m5.finger_width_um", 0.42]]

[[case]]
key = "groups.m8.length_um"
past = [["groups.m8.length_um", 0.495], ["groups.m7.length_um", 0.495], ["groups.m5.length_um", 0.495]]
inside = [["groups.m8.length_um", 0.505], ["groups.m7.length_um", 0.505], ["groups.m5.length_um", 0.505]]

[[case]]
key = "groups.m1.length_um"
past = [["groups.m1.length_um", 100.005], ["groups.m2.length_um", 100.005]]
inside = [["groups.m1.length_um", 100.0], ["groups.m2.length_um", 100.0], ["groups.m1.units", 2], ["groups.m2.units", 2]]

[[case]]
key = "groups.m1.finger_width_um"
past = [["groups.m1.finger_width_um", 100.01], ["groups.m2.finger_width_um", 100.01]]
inside = [["groups.m1.finger_width_um", 100.0], ["groups.m2.finger_width_um", 100.0]]
# the reader takes the model bin's 100 um, and the pair's unit cell then refuses it
drawn = "LU.3"

[[case]]
key = "groups.m3.finger_width_um"
past = [["groups.m3.finger_width_um", 20.001], ["groups.m4.finger_width_um", 20.001]]
inside = [["groups.m3.finger_width_um", 20.005], ["groups.m4.finger_width_um", 20.005]]

# drawing limits: the longest pair finger whose diffusion stays within LU.3 of a tap

[[case]]
key = "groups.m1.finger_width_um"
past = [["groups.m1.finger_width_um", 26.615], ["groups.m2.finger_width_um", 26.615]]
inside = [["groups.m1.finger_width_um", 26.61], ["groups.m2.finger_width_um", 26.61]]

[[case]]
key = "groups.m7.length_um"
past = [["groups.m7.length_um", 1.0]]

[[case]]
key = "groups.m2.length_um"
past = [["groups.m2.length_um", 2.0]]

[[case]]
key = "cc.unit_side_um"
past = [["cc.unit_side_um", 40.01]]
inside = [["cc.unit_side_um", 40.0], ["cc.units", 20]]

[[case]]
key = "cc.unit_side_um"
past = [["cc.unit_side_um", 8.0013]]
inside = [["cc.unit_side_um", 8.005]]

[[case]]
key = "rc.length_um"
past = [["rc.length_um", 2.7013]]
inside = [["rc.length_um", 2.705]]

# area: the gates (1560 um2 here) and Cc alone within the 40000 um2 row

[[case]]
key = "cc.units"
past = [["cc.unit_side_um", 10.0], ["cc.units", 385]]
inside = [["cc.unit_side_um", 10.0], ["cc.units", 384]]

[[case]]
key = "groups.m5.units"
past = [["groups.m8.length_um", 100.0], ["groups.m7.length_um", 100.0], ["groups.m5.length_um", 100.0]]

[[case]]
key = "rc.length_um"
past = [["rc.length_um", 200.01]]
inside = [["rc.length_um", 200.0]]

[[case]]
key = "rc.length_um"
past = [["rc.length_um", 0.99]]
inside = [["rc.length_um", 1.0]]

[[case]]
key = "rc.width_um"
past = [["rc.width_um", 5.0]]

# nets and devices

[[case]]
key = "groups.m4.drain"
past = [["groups.m4.drain", "D1"]]

[[case]]
key = "groups.m6.device"
past = [["groups.m6.device", "pfet_g5v0d10v5"]]

[[case]]
key = "cc.top"
past = [["cc.top", "OUT"]]

[[case]]
key = "rc.ends"
past = [["rc.ends", ["X", "N1"]]]

# conditions; inside these only load, since the design file asks for others

[[case]]
key = "conditions.load_f"
past = [["conditions.load_f", 1.01e-9]]
inside = [["conditions.load_f", 1e-9]]

[[case]]
key = "conditions.load_f"
past = [["conditions.load_f", 0]]

[[case]]
key = "conditions.load_f"
past = [["conditions.load_f", "5 pF"]]

[[case]]
key = "conditions.supply_v"
past = [["conditions.supply_v", [2.97, 4.01]]]
inside = [["conditions.supply_v", [2.97, 4.0]]]

[[case]]
key = "conditions.temperature_c"
past = [["conditions.temperature_c", [-40.1, 125.0]]]
inside = [["conditions.temperature_c", [-40.0, 125.0]]]

[[case]]
key = "conditions.ibias_a"
past = [["conditions.ibias_a", 2e-5]]

[[case]]
key = "conditions"
past = [["conditions", "tt"]]

[[case]]
key = "conditions.targets.gbw"
past = [["conditions.targets.gbw", "5 MHz"]]

[[case]]
key = "conditions.corners"
past = [["conditions.corners", []]]

[[case]]
key = "conditions.corners[0].vdd"
past = [["conditions.corners.0.vdd", "3.3 V"]]

# devices, arrays and keys that the writers would not read

[[case]]
key = "cc.device"
past = [["cc.device", "res_xhigh_po"]]

[[case]]
key = "rc.device"
past = [["rc.device", "cap_mim_m3_1"]]

[[case]]
key = "groups.m3.array"
past = [["groups.m3.array", "pair"]]

[[case]]
key = "groups.m9"
past = [["groups.m9", {device = "pfet_g5v0d10v5"}]]

[[case]]
key = "m_dif"
past = [["m_dif", 3]]

[[case]]
key = "bank_unit_current_a"
past = [["bank_unit_current_a", 1e-6]]

[[case]]
key = "name"
past = [["name", 7]]

[[case]]
key = "conditions.vdd_nominal"
past = [["conditions.vdd_nominal", 3.3]]

[[case]]
key = "groups.m1.fingers"
past = [["groups.m1.fingers", 4]]

[[case]]
key = "cc.unit"
past = [["cc.unit", 41]]

[[case]]
key = "rc.length"
past = [["rc.length", 2.7]]

[[case]]
key = "groups.m7.drain"
past = [["groups.m7.drain", "VSS"]]

[[case]]
key = "groups.m8.gate"
past = [["groups.m8.gate", 5]]

[[case]]
key = "rows"
past = [["rows", "garbage"]]

[[case]]
key = "conditions.corners"
past = [["conditions.corners.1.name", "tt"]]
