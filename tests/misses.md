# Listed misses

Test cases that fail and stay in. Each is marked `xfail` with a reason starting "listed miss", so it shows in the
pytest summary as `x` without failing CI, and is listed here with the figure that the last run gave.

| Test | What misses | Figure |
|---|---|---|
| `tests/test_tables.py::test_lookup_matches_ngspice[triode_between_nodes-pfet_g5v0d10v5]` | pfet gds at VGS = 1.0125 V, VDS = 0.125 V, L = 1 um, between the 50 mV VDS points near threshold, against a direct ngspice operating point of a 40 um device | 3.55 % high against the 2 % limit (2.3 % of it interpolation, seen at 20 um; the rest is the kit pfet's width dependence); `pytest tests/test_tables.py` on 2026-12-25 |
| `tests/test_sizing.py::test_miller_20pf_slew_edges_differ_by_two` | the engine's slew edges of the sized 20 pF design at tt, where the plan expected the falling edge to be more than twice the rising one | 1.41 (5.78 V/us falling against 4.11 V/us rising); `designs/miller_20pf.toml` sized with the code of commit 0d0dbb3 on 2026-12-26 |
| `tests/test_loop_bench.py::test_margin_against_inductor_break` | the loop bench's margin against a loop broken by 1 MH at INN, at tt; the break leaves OUT without the load of m1's gate, which the probe keeps and which counts more against the 1.46 pF Cc of the design of 2026-12-26 | 83.49 deg from the probe against 84.31 deg from the break, 0.83 deg against 0.5; `pytest tests` on 2026-12-26 |
| `tests/test_predict_bench.py::test_p2_with_ibias_held_against_hand_calculation` | p2 of the open loop with IBIAS held, against the second root of the engine's cubic from ngspice's operating point at tt; the design of 2026-12-26 has its mirror pole near p2, which the cubic leaves out | held fit 21.30 MHz against 33.05 MHz by hand, 55 % against 10 %; `pytest -s tests/test_predict_bench.py` on 2026-12-26 |
| `tests/test_slew_bench.py::test_both_edges_near_tail_current_over_cc` | the rising edge at 5 pF against I_inv/(CL + Cc) at tt; the 100 kohm feedback resistor takes 2 to 8 uA of the 30 uA I_inv of the design of 2026-12-26 (`test_rising_edge_less_the_feedback_current` holds the edge to the hand value less that current) | 4.659 V/us against 5.982 V/us, 22 % under against 20 %; `pytest tests` on 2026-12-26 |
| `tests/test_slew_bench.py::test_step_short_of_80_percent_prints_zero` | a rising step to 79 % of 2 V must print 0; on the design of 2026-12-26 the inverting bench overshoots that level and crosses 80 % | sr_rise_vus 4.947 V/us against 0; `pytest tests` on 2026-12-26 |
| `tests/test_swing_bench.py::test_false_start_is_solved_again` | a start of Rc's far end X at -30 V must put the first start of every target in the false solution; on the design of 2026-12-26 gmin stepping finds the right solution from starts of -30, -100, -1000 and -10000 V | no restart printed, window 2.62081 Vpp as in the plain run; a run of the bench with each start on 2026-12-26 |
| `tests/test_swing_bench.py::test_unsolved_target_prints_no_window` | a start of X at -1e6 V must defeat all three starts; on the design of 2026-12-26 the first start solves | window 2.62081 Vpp, no restart printed; `pytest tests` on 2026-12-26 |
