# Listed misses

Test cases that fail and stay in. Each is marked `xfail` with a reason starting "listed miss", so it shows in the
pytest summary as `x` without failing CI, and is listed here with the figure that the last run gave.

| Test | What misses | Figure |
|---|---|---|
| `tests/test_tables.py::test_lookup_matches_ngspice[triode_between_nodes-pfet_g5v0d10v5]` | pfet gds at VGS = 1.0125 V, VDS = 0.125 V, L = 1 um, between the 50 mV VDS points near threshold, against a direct ngspice operating point of a 40 um device | 3.55 % high against the 2 % limit (2.3 % of it interpolation, seen at 20 um; the rest is the kit pfet's width dependence); `pytest tests/test_tables.py` on 2026-12-25 |
| `tests/test_sizing.py::test_miller_20pf_slew_edges_differ_by_two` | the engine's slew edges of the sized 20 pF design at tt, where the plan expected the falling edge to be more than twice the rising one | 1.17 (5.48 V/us falling against 4.69 V/us rising); `designs/miller_20pf.toml` sized with the cached tables on 2026-12-25 |
