# Edits to designs/miller.toml just past each limit of the design reader, and
# just inside it. Each edit replaces the one line of the default design that
# equals its first string.
# `corners` pads the corner list with tt corners up to that count.

# counts

[[case]]
key = "ibias"
past = [['ibias = "10 uA"', 'ibias = "490 uA"']]
inside = [['ibias = "10 uA"', 'ibias = "480 uA"']]

[[case]]
key = "ibias"
past = [['ibias = "10 uA"', 'ibias = "10 A"']]

[[case]]
key = "corner"
past = []
past_corners = 17
inside = []
inside_corners = 16

# load

[[case]]
key = "load"
past = [['load = "5 pF"', 'load = "1.01 nF"']]
inside = [['load = "5 pF"', 'load = "1 nF"']]

[[case]]
key = "load"
past = [['load = "5 pF"', 'load = "0.099 pF"']]
inside = [['load = "5 pF"', 'load = "0.1 pF"']]

[[case]]
key = "load"
past = [['load = "5 pF"', 'load = "1e999 pF"']]

[[case]]
key = "load"
past = [['load = "5 pF"', 'load = "-5 pF"']]

# supply, up to the tables' 4 V

[[case]]
key = "supply[1]"
past = [['supply = ["2.97 V", "3.63 V"]', 'supply = ["2.97 V", "4.01 V"]']]
inside = [['supply = ["2.97 V", "3.63 V"]', 'supply = ["2.97 V", "4 V"]']]

[[case]]
key = "supply[0]"
past = [['supply = ["2.97 V", "3.63 V"]', 'supply = ["0 V", "3.63 V"]']]

[[case]]
key = "supply[1]"
past = [['supply = ["2.97 V", "3.63 V"]', 'supply = ["2.97 V", "30 V"]']]

# temperature, the kit's characterised range

[[case]]
key = "temperature[0]"
past = [['temperature = ["-40 C", "125 C"]', 'temperature = ["-40.1 C", "125 C"]']]
inside = [['temperature = ["-40 C", "125 C"]', 'temperature = ["-40 C", "125 C"]']]

[[case]]
key = "temperature[1]"
past = [['temperature = ["-40 C", "125 C"]', 'temperature = ["-40 C", "125.1 C"]']]

[[case]]
key = "temperature[1]"
past = [['temperature = ["-40 C", "125 C"]', 'temperature = ["-40 C", "150 C"]']]

# targets

[[case]]
key = "targets.dc_gain"
past = [['dc_gain = "66 dB"', 'dc_gain = "0 dB"']]
inside = [['dc_gain = "66 dB"', 'dc_gain = "0.01 dB"']]

[[case]]
key = "targets.dc_gain"
past = [['dc_gain = "66 dB"', 'dc_gain = "-66 dB"']]

[[case]]
key = "targets.phase_margin"
past = [['phase_margin = "55 deg"', 'phase_margin = "90 deg"']]
inside = [['phase_margin = "55 deg"', 'phase_margin = "89.99 deg"']]

[[case]]
key = "targets.phase_margin"
past = [['phase_margin = "55 deg"', 'phase_margin = "0 deg"']]
inside = [['phase_margin = "55 deg"', 'phase_margin = "0.01 deg"']]

[[case]]
key = "targets.swing"
past = [['swing = "2.6 V"', 'swing = "2.97 V"']]
inside = [['swing = "2.6 V"', 'swing = "2.96 V"']]

[[case]]
key = "targets.gbw"
past = [['gbw = "5 MHz"', 'gbw = "0 Hz"']]
inside = [['gbw = "5 MHz"', 'gbw = "1 Hz"']]

[[case]]
key = "targets.quiescent_current"
past = [['quiescent_current = "200 uA"', 'quiescent_current = "0 A"']]
inside = [['quiescent_current = "200 uA"', 'quiescent_current = "1 nA"']]

[[case]]
key = "targets.offset_sigma"
past = [['offset_sigma = "2 mV"', 'offset_sigma = "2.97 V"']]
inside = [['offset_sigma = "2 mV"', 'offset_sigma = "2.96 V"']]

[[case]]
key = "targets.offset_sigma"
past = [['offset_sigma = "2 mV"', 'offset_sigma = "0 V"']]

[[case]]
key = "targets.offset_systematic"
past = [['offset_systematic = "1 mV"', 'offset_systematic = "2.97 V"']]
inside = [['offset_systematic = "1 mV"', 'offset_systematic = "2.96 V"']]

# garbled structure

[[case]]
key = "targets"
past = [['[targets]', 'targets = "fast"'], ['gbw = "5 MHz"', ''], ['phase_margin = "55 deg"', ''],
        ['dc_gain = "66 dB"', ''], ['swing = "2.6 V"', ''], ['quiescent_current = "200 uA"', ''],
        ['offset_sigma = "2 mV"', ''], ['offset_systematic = "1 mV"', '']]

[[case]]
key = "first_cut"
past = [['ibias = "10 uA"', "ibias = \"10 uA\"\nfirst_cut = { m_inv = 100000 }"]]

# text that would break the one-line message or the output folder

[[case]]
key = "load"
past = [['load = "5 pF"', 'load = "0 pF\n"']]

[[case]]
key = "load"
past = [['load = "5 pF"', 'load = "٥ pF"']]

[[case]]
key = "'vdd\\nmax'"
past = [['ibias = "10 uA"', "ibias = \"10 uA\"\n\"vdd\\nmax\" = 1"]]

[[case]]
key = "corner[0].name"
past = [['name = "tt"', 'name = "t\nt"']]

[[case]]
key = "name"
past = [['name = "miller"', 'name = "mmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmm"']]
inside = [['name = "miller"', 'name = "mmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmmm"']]
