Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and the plan was changed as each row says. A later reading of the plan found three more cases, building the bias bank found one, building the op-amp's benches found three, two probes of bad design files found seven, a second simulation before the top cell found five, a review of the sizing found six, its reviewer nine more, and a second simulation of the silicon margin six, with one more found while building the change. A run of the kit's full KLayout deck on the drawn cells found one that sign-off's DRC had not reported. Each row names the test or run that covers it. Where that part is not built yet, the row says so and ``signoff/pending`` holds its ``plan:`` row.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Output swing. With m5 at 470/2 µm and m6 at 75/1 µm the 6 dB window at 2.97 V is only 2.17 Vpp at 125 °C, because gds rises long before the saturation knee. Tables swept at VDS = VDD/2 alone cannot see it.
     - blocks a binding row
     - Tables get a VDS axis. m5 and m6 get L = 0.5 µm in deep weak inversion, sized on the 6 dB criterion at 2.97 V and 125 °C, and the gain moves to the first stage.
     - ``tests/test_tables.py`` (lookups against ngspice at low VDS, one pfet point a listed miss) and ``tests/test_sizing.py`` (the 6 dB edge search). For the design of 2026-12-26 the engine predicts 2.615 Vpp at ss, 2.97 V, 125 °C (``doc/sizing.md``). The swing bench runs at all 28 points in every sign-off run, on the schematic until the op-amp is drawn, and gave 2.621 Vpp there (``doc/schematic_results.md``). ``tests/test_swing_bench.py`` holds it to 5 mV of a plain open-loop DC transfer sweep at that point.
   * - 2
     - Phase margin is worst at 125 °C with res and cap low. Rc falls to 0.68 of nominal while 1/gm11 rises, the zero moves into the right half-plane, and the first cut gives 50 to 52°.
     - blocks a binding row
     - Rc = 1/gm11 at 125 °C with res low. The margin model adds the mirror pole and zero and p3. Cc about 4.4 pF.
     - ``tests/test_equations.py`` (the follower loop model against ngspice), ``tests/test_engine_simulation.py`` (the sized design's margin against an ngspice loop) and ``doc/engine_vs_ngspice.md`` (all 28 points). Rc is now chosen with Cc (rows L2 and R1 below), and for the design of 2026-12-26 the loop bench gave 66.6° at ss_rc_low, 2.97 V, 125 °C on the schematic, and 62.0° there with Rc at its silicon value (``tests/test_rc_temperature.py``). ``tests/test_loop_bench.py`` holds its margin to 0.5° of an open-loop run with a 1 MH feedback inductor.
   * - 3
     - Dropping one m5 unit cannot fail output_swing, because less I_inv only relaxes m5 and m6.
     - blocks CI
     - The minv_finger fault names spec:mirror_inv. The swing entry is written on its own and listed as a miss.
     - ``[[fault]] minv_finger`` in ``signoff/miller.toml``. The swing entry comes with the op-amp's top cell, because the fault changes the bank's layout and the op-amp rows run on the schematic until then (``plan:fault:minv_finger_swing``).
   * - 4
     - Slew edges swapped. The nMOS-input formulas give the I1-limited edge as falling, but in our circuit m5 sources I1, so it is the rising one. At 5 pF the edges nearly coincide.
     - wrong predictions
     - The engine maps the edges by polarity, and its test compares both edges at CL = 20 pF with a simulation.
     - ``tests/test_equations.py`` (both edges against a transient simulation at CL = 20 pF) and ``tests/test_sizing.py`` (the sized 20 pF design against hand values). The 20 pF design sized on 2026-12-26 has edges that differ by 1.41, not 2, which ``tests/misses.md`` lists.
   * - 5
     - A follower's 2 V step leaves the pMOS pair's input range at 2.97 V, so the slew run is void at every 2.97 V point.
     - stretch rows unmeasured
     - Unity-gain inverting slew bench at a fixed common mode, which always prints a figure.
     - ``benches/slew.sp``, at tt, ss and ff in every sign-off run (5.45 V/µs rising and 5.56 V/µs falling at ss on the schematic), and ``tests/test_slew_bench.py`` at tt against I/C from an operating point, both edges, at 5 and 20 pF.
   * - 6
     - A group with an odd unit count cannot have its centroid on the array centre, so the layout check would fail a clean build.
     - blocks CI
     - Groups sharing an array get even counts. The pattern generator refuses an odd count and names the group. The design file gives m_diff and m_inv, and the bank draws twice as many units, so its counts are even.
     - ``tests/test_pattern.py``
   * - 7
     - The offset and noise budgets assumed gm3/gm1 of 0.3, where a 100 µm² load at L = 2 µm gives 0.75.
     - wasted work
     - Budgets use 0.75. The load is not lengthened.
     - The engine takes gm3/gm1 from its tables in ``offset_sigma`` and the noise density, checked by hand in ``tests/test_equations.py``. For the design of 2026-12-26 the offset σ row gave 1.30 mV at ff over 40 samples on the schematic, against 1.47 mV predicted, and the noise bench 27.0 nV/√Hz at tt against 26.7 predicted (``doc/schematic_results.md``).
   * - 8
     - Headroom is tightest on sf at −40 °C, where m7 keeps only about 0.26 V.
     - risk to GBW and current rows
     - Every figure is evaluated at every corner and the worst is picked by value.
     - ``tests/test_sizing.py`` (worst picks in both orders, every row at all 28 points) and ``tests/test_engine_simulation.py`` (I_diff at sf, −40 °C, 2.97 V against ngspice). The loop and supply benches run at sf, −40 °C in every sign-off run.
   * - 9
     - CI came to 46 to 60 minutes on 2 cores with every row at 28 points.
     - blocks CI
     - Systematic offset without mismatch, stretch rows at three corners in CI.
     - CI time is recorded with each landing. With every bench of the op-amp on the schematic, the sign-off run took the time given in ``doc/schematic_results.md`` on 2 cores.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A design re-sized for CL = 20 pF or a lower supply is simulated only at the locked table's 5 pF and 2.97 to 3.63 V, so it could pass sign-off for a load that was never simulated.
     - wrong sign-off
     - ``make signoff`` first holds the design file to the specification. A design whose load differs from the one the specification names, or whose supply or temperature range differs from the binding rows' points, is refused before ``signoff run``. Generating each design's own configuration and bench conditions is still to come.
     - ``tests/test_conditions.py`` and ``[[fault]] design_for_20pf``, which plants a 20 pF load in the default design in every sign-off run. The generated configurations are ``plan:design:own_conditions``.
   * - S2
     - The centroid check reads the groups from the tiler's labels in ``placement.json``. Tracks wired A A B B under a pattern labelled A B B A pass it, and LVS and the offset rows cannot see a gradient.
     - wrong sign-off
     - The layout check will find each unit's group from the GDS, by tracing its gate and drain to the named nets. A fault that swaps only the routing comes with it.
     - Not built yet (``plan:cell:layout_check``, ``plan:fault:routing_swapped``).
   * - S3
     - A Verilog-A model built from ``report.json`` cannot be rebuilt in a clean checkout before the run that writes the report, and a kept old report would let a stale model pass.
     - blocks CI
     - The measured figures go in a committed source file that the model is rebuilt from, and CI compares that file with the new ``report.json`` after sign-off.
     - Not built yet (``plan:view:verilog_a``).

Found while building the bias bank
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The first cut's m5 of 2000/0.5 µm in 16 units is 125 µm a unit, two fingers of 62.5 µm. In one row inside a ring, the middle of a finger lies about 33 µm from the n-tap, over the 15 µm of the kit's latch-up rule LU.3.
     - blocks DRC
     - The bank unit is two 20 µm fingers (m5 640/0.5 µm). At 5 µA a unit, tt and 27 °C, a single-device ngspice operating point gave gm/ID of 18.0 /V against 19.1 /V for the 125 µm unit. The array compiler refuses an array that breaks LU.3. The swing row is to be rechecked with the narrower m5 when the engine lands.
     - ``tests/test_layout.py`` (a finger just inside and just past the limit), and DRC of ``bias_bank`` in every sign-off run.

Found while building the op-amp's benches
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Sign-off runs ngspice in the kit's HSPICE compatibility mode, where a DC sweep of the swing servo's target fell back to gmin stepping at every point, about two minutes a run and 70 CPU-minutes for the 28 points. The project's own test decks ran without that mode and never saw it.
     - blocks CI
     - The swing bench takes one operating point and one AC point at 1 Hz a target, walking out from VDD/2 in 50 mV steps and halving the last step seven times. ``tests/bench_deck.py`` runs every test deck in the same mode.
     - ``tests/test_swing_bench.py`` (the window against a plain DC transfer sweep at ss, 2.97 V, 125 °C, within 5 mV, and a scan that finds no edge printing 0).
   * - O2
     - An unclamped servo settled at some swing targets in a second solution with tens of volts on the differential input, and during gmin stepping drove Rc's voltage-dependent body expression out of range, which voids the run.
     - blocks a binding row
     - The swing and offset servos are clamped (0.5 V and 0.2 V) with a gain of 100, and the swing bench starts each operating point from mid-supply with ``.nodeset``.
     - Every swing and offset run of the sign-off (28 points and 120 mismatch samples), and ``tests/test_supply_offset_bench.py`` (an unsettled servo printing a failing offset).
   * - O3
     - The predicted p2 was 39 to 42 % below the simulated one. The widely spaced form a1/a2 lies 12 % below the second root of its own cubic at tt, and the bank's IBIAS node, which m5's gate-drain capacitance ties to OUT, raises the simulated p2 by about 24 %.
     - blocks a binding row
     - The engine takes p2 as the pole of the second stage, with the bank's gate node that its loop model already had, that falls with CL, the rule the predict bench uses on the simulation.
     - ``tests/test_equations.py`` (without the bank, the cubic's own root and a hand value at tt) and the predicted_p2 row, 5.8 % at worst on the schematic with the units' junctions, which the engine leaves out (``doc/predict.md``).

Review of bad design files
--------------------------

Malformed design files were run through ``agatesizer build`` as a new user would write them, and five of them hung, crashed or were accepted. The rows below are the classes they stand for. Every limit and range is given once, with its reason, in ``agatesizer/limits.py``, and ``design.load`` and ``sizing.load_sized`` hold every value to it before anything is swept, drawn or simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - A count that no drawing can take reached the tiler (``ibias = "10 A"`` is two million bank units), and a design could list any number of corners, each of which adds sizing points and table sweeps.
     - hangs the tool
     - Ibias may be at most 96 bank units (480 µA), the limit of a bank group, and a design at most 16 corners. In sized.json every group is held to its array's unit limit and to an even count, the bank's three groups to one length and finger width, and the gate area of every finger with Cc's MIM area to the 40000 µm² area row, which they can only fall below when drawn.
     - ``tests/test_design_limits.py`` and ``tests/test_cli.py``, with the cases just past and just inside each limit in ``tests/cases/design_limits.toml`` and ``tests/cases/sized_limits.toml``.
   * - I2
     - Values outside what the quantity can physically take were accepted (``load = "1e999 pF"``, ``dc_gain = "-66 dB"``), and a length in the wrong unit reached klayout as a traceback.
     - wrong output
     - Load from 0.1 pF to 1 nF, supply above 0 and up to the tables' 4 V, temperatures within the kit's −40 to 125 °C, targets above zero, phase margin below 90°, swing and both offsets below the lower supply. Lengths and finger widths in sized.json lie within the kit model's bins (L 0.5 to 100 µm, W 0.42 to 100 µm), and they, Cc's side and Rc's length lie on the 5 nm grid. A supply that the first cut cannot bias is named as ``supply`` with the point.
     - The same tests, and ``test_garbled_value_names_its_key``, which puts nine kinds of wrong value into every line of the default design.
   * - I3
     - ``agatesizer build`` drew whatever sized.json held, even when the design file asked for another name, load, supply, temperature range, Ibias, target or corner list.
     - wrong output
     - sized.json records the design's targets and corners beside its conditions, and ``build`` refuses a sized.json that differs from the design file in any of them and asks for ``agatesizer size``.
     - ``test_build_refuses_a_sized_design_of_other_conditions`` in ``tests/test_design_limits.py``.
   * - I4
     - A TOML error named the file twice, and a sized.json error was prefixed with the design file instead of its own.
     - unclear message
     - The readers name the key and the command names the file the key belongs to.
     - ``test_command_names_a_garbled_file_once`` in ``tests/test_design.py`` and the prefix checks in ``tests/test_cli.py``.
   * - I5
     - A test that needs ngspice or the kit must fail when they are missing, never skip.
     - blocks CI
     - Every such test calls ``pytest.fail`` with the missing tool named.
     - ``tests/test_missing_tools.py`` runs one mirror bench test and one loop bench test without ngspice on PATH and without PDK_ROOT, and expects each to fail.
   * - I6
     - A probe of 177 further bad inputs found 31 that broke the rule. A newline inside a value, a key or a corner name split the message over two lines, a 300-letter name ended in a traceback from the output folder, a FIFO in place of the design file hung the reader, a 5000-digit number or lists nested 100000 deep in sized.json ended in a traceback, a non-ASCII digit was read as a number, and sized.json keys given twice, unknown groups and keys, and wrong devices, arrays and bank unit were taken without a word.
     - hangs the tool or wrong output
     - Values are echoed quoted, keys that are not plain words are quoted, names are at most 64 characters, only regular files are read, quantities take ASCII digits only, and the JSON reader refuses repeated keys, unknown keys and groups, and catches every parse error. sized.json's devices, arrays, nets and bank unit are checked. A byte-order mark is read past in a design file.
     - The cases added to ``tests/cases/design_limits.toml`` and ``tests/cases/sized_limits.toml``, ``tests/cases/sized_key_twice.json``, and the FIFO, byte-order mark and unreadable sized.json tests in ``tests/test_design.py`` and ``tests/test_cli.py``.
   * - I7
     - A second probe of 250 inputs, the first probe's again and 71 new ones, found 26 that broke the rule. Numbers past the float range in sized.json, an output folder that is a file, an output file that is a folder and a bad specification given to ``agatesizer conditions`` ended in tracebacks. An empty ``--out`` wrote into the working folder, an empty ``--sized`` was taken as no option, a newline in the ``--sized`` path reached the netlist header as a live SPICE line, argparse wrote two lines, and unknown keys inside sized.json's tables and wrong bank nets were taken.
     - wrong output
     - Paths may be neither empty nor hold a control character, output folders and files are checked before any sizing or drawing, every write error is one line, argparse errors are one line, and every table of sized.json refuses unknown keys. The comparison with the design file takes the corners by name.
     - ``tests/test_cli.py`` (options, output paths, numbers past the float range, the specification given to ``conditions``) and the cases added to ``tests/cases/sized_limits.toml``. A gain target past what the block can reach (``1000 dB``) is still sized, and the row is reported unmet with its best figure, as every unreachable row is.

Review of the changes made while building the bias bank
-------------------------------------------------------

The changes above (the conditions guard, the 20 µm bank fingers and the LU.3 refusal, the bank's layout and extraction, the mirror bench's parameter file, and the rules given for the layout check and the Verilog-A model) went to one more reviewer, who saw only the requirements, the plan and a page describing the changes. The reviewer worked by reading and by single-device and small-circuit ngspice runs, and the figures marked as simulated below come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With a ring alone, an array of two active rows and a dummy row top and bottom puts the middle of a 20 µm finger about 32 µm from a tap, over LU.3 (LU.2 for nMOS). The compiler refuses it, so the core's multi-row arrays could not be built.
     - blocks CI once the core is built
     - Tap rows between rows come with the core arrays. Until then the compiler refuses such an array with a message naming LU.3, and never draws one that breaks it.
     - ``tests/test_layout.py`` for the refusal. Tap rows are part of ``plan:cell:miller_opamp``.
   * - C2
     - At L = 0.5 µm the tail source does not hold its current at its own VSD. With the pair at VDD/2 and its drains at 0.85 V, I_diff was 17.5 µA at sf, −40 °C, 2.97 V and 36.2 µA at fs, 125 °C, 3.63 V against 30 µA (simulated). A GBW predicted at 30 µA would then be 54 to 64 % high at −40 °C and 2.97 V. The mirror bench holds the outputs at the diode voltage and cannot see it.
     - wrong predictions
     - The engine sizes I_diff at m7's own VSD from the VDS axis of its tables. m7 keeps the bank's length (see 11 below).
     - ``tests/test_engine_simulation.py`` (I_diff and I_inv at sf, −40 °C, 2.97 V within 1 % of an ngspice operating point).
   * - C3
     - The 40 µm unit cuts the gate area of each unit to a third, so the random ratio error nearly doubles. Forty mismatch samples at tt and 27 °C gave σ of 3.66 % for I_inv and 4.29 % for I_diff with 40 µm units, against 2.08 % and 2.26 % with 125 µm units (simulated). The specification's mirror rows run without mismatch, so they cannot see it.
     - risk
     - The engine chooses the bank's unit for mismatch as well as LU.3.
     - Still open, listed in ``plan:engine:bank_mismatch``. The bank's mismatch reaches the input offset only through VGS6/A1 (finding 12 of the channel-length review puts it near 10 µV), so the risk is to the current rows.
   * - C4
     - A guard that compares ranges by exact equality refuses a design whose supply is written as a rounded product (3.3 · 0.9 is 2.9699999999999998 in floating point), and it needs a plan row for the per-design configurations.
     - blocks CI
     - The guard allows 1 mV on the supply and 0.1 °C on the temperature, fails with a message when the specification names no load or more than one, or gives no supply and temperature points, and ``plan:design:own_conditions`` lists the per-design configurations.
     - ``tests/test_conditions.py`` (cases just inside and just past each tolerance, and an unclear specification).
   * - C5
     - m_diff and m_inv are the engine's choice, so a parameter file written from the design file would hold the layout to a ratio the sizing did not choose once the engine lands.
     - blocks CI once the engine lands
     - ``bias_bank.params`` is written from ``sized.json``.
     - ``tests/test_netlist.py`` and ``tests/test_mirror_bench.py``.
   * - C6
     - A fault that swaps the routing of every A and B unit turns A B B A into B A A B, which is still centred, so the layout check could never catch it. Tracing to named nets also needs names on inner nets.
     - minor
     - The routing_swapped fault swaps two units that are not mirror images (B A B A). The check groups units by connectivity or by nets labelled in the array cell.
     - Not built yet (``plan:cell:layout_check``, ``plan:fault:routing_swapped``).
   * - C7
     - The binding rows run only at the supply and temperature extremes, so the Verilog-A model's figures have no single typical point in ``report.json`` to be compared with.
     - risk
     - The model's source file names the corner, supply and temperature it stands for, and is compared with that point.
     - Not built yet (``plan:view:verilog_a``).

The reviewer also simulated the output stage with the narrower m5 (16 units against m6 of 1000/0.5 µm at 2.97 V). The 6 dB window stayed above 2.6 Vpp at every process corner at −40 and 125 °C, with 2.643 Vpp at ss and 125 °C against 2.659 Vpp for the 125 µm unit. The quiescent current came to 171.6 µA at most (ff, 125 °C, 3.63 V), which is under the 200 µA limit but above the plan's budget of 155 µA.

Review of the bank's channel length
-----------------------------------

Building the bank showed that m7 at L = 0.5 µm loses much of the tail current at its own VSD. A long bank L was proposed and given, with the requirements and the plan, to one reviewer, who worked by reading and by schematic ngspice runs with the plan's first cut and ideal Cc and Rc. The proposal was withdrawn, and the bank keeps L = 0.5 µm. The figures in the first three rows are the reviewer's simulations, so the sized design differs from them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - With 0.26 to 0.29 V across it (sf, −40 °C, 2.97 V, input common mode at VDD/2), m7 at L = 0.5 µm carries 0.56 of its mirrored share. The mirror rows hold the outputs at the diode's voltage and cannot see it.
     - risk to GBW and current rows
     - The engine sizes with what m7 and m5 carry at their own VSD, read from the tables' VDS axis.
     - ``tests/test_engine_simulation.py`` (I_diff and I_inv at sf, −40 °C, 2.97 V within 1 % of an ngspice operating point of the sized op-amp). The loop and supply benches run at sf, −40 °C in every sign-off run.
   * - 11
     - A long bank L fails the output swing, because m5 shares it (2.55 Vpp at ss, 125 °C and 2.50 Vpp at sf, −40 °C with m5 at 2560/2 µm). A mirror that mixes lengths spreads by −25 to +41 %.
     - blocks a binding row
     - The bank keeps L = 0.5 µm. If a row misses because of the tail current, the fallback is a second long-L reference diode for m7, fed by a copy leg whose drain is held at its diode's voltage.
     - The engine predicts the swing and the tail's headroom at every point (``doc/sizing.md``), 2.615 Vpp at ss, 2.97 V, 125 °C for the design of 2026-12-26. The swing bench runs at all 28 points, and its narrowest window on the schematic is 2.621 Vpp there.
   * - 12
     - The systematic offset depends on how far VGS6 lies from VGS3. A wide m6 put it at 1.3 to 2.1 mV at 125 °C, a narrow one left sf at 125 °C over ±1 mV and cut the swing at ss, 125 °C.
     - blocks a binding row
     - The engine predicts the offset as VSG1 − VSG2 with each device at its own bias at all 28 points, and its search moves m3 and m6 together. The design of 2026-12-26 has its worst at 0.51 mV at sf, 3.63 V, 125 °C.
     - ``tests/test_engine_simulation.py`` (the predicted offset against an ngspice servo at the point of largest offset, within 5 % and of the same sign) and ``doc/engine_vs_ngspice.md`` (all 28 points within 0.22 µV). The offset bench runs at all 28 points in every sign-off run and gave 0.512 mV at sf, 3.63 V, 125 °C on the schematic; ``tests/test_supply_offset_bench.py`` holds it to 2 % of the engine there.
   * - 13
     - With a long-L unit, m5 becomes 64 units and one dropped unit moves I_inv by −1.56 %, inside ±2 %, so the minv_finger fault would never be caught.
     - blocks CI
     - Moot at L = 0.5 µm with 5 µA units. The m5 of the design of 2026-12-26 is 6 units, so one unit is −16.6 % in sign-off. The comment at ``BANK_UNIT_CURRENT`` in ``agatesizer/limits.py`` asks for one m5 unit above 2 % of I_inv plus the clean error whenever the unit changes.
     - ``[[fault]] minv_finger`` in every sign-off run.
   * - 14
     - A long-L bank is 12,545 µm² at L = 2 µm and 46,110 µm² at 4 µm, the second above the 40,000 µm² area row by itself.
     - wrong prediction
     - Moot at L = 0.5 µm.
     - The area row once the top cell is drawn (``plan:spec:area``).

Found by a second simulation before the top cell
------------------------------------------------

Before the top cell was drawn, the op-amp was simulated again as a new user would, with the junctions of the drawn units on the schematic and the bank's extracted netlist in place of its schematic. That run found the loop bench's gain, UGF and margin within 0.5 % and 0.4° of an inductor-capacitor loop break and of a voltage injection, and it found the five cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The netlist writer gave no ad, as, pd or ps, so every drain and source junction was near zero on the schematic, and the schematic figures were optimistic by what the layout's diffusion adds.
     - wrong prediction
     - Every finger carries the junctions of the unit that draws it, from ``UnitGeometry.junction``: each 0.29 µm strip is shared by two fingers, which gives 2.9 µm² and 20.29 µm at 20 µm, as Magic extracts from the bank. The kit's netgen setup deletes these properties, and a bank netlist with ad = 9 µm² still passed LVS, so LVS neither checks them nor is changed by them.
     - ``tests/test_netlist.py`` (the hand values on every finger of the bank and the core cells, and 1.45 µm² and 10.29 µm at 10 µm for both devices), LVS of every drawn cell in every sign-off run, and ``doc/schematic_results.md``. The phase margin's worst point moved by about 0.5° and the UGF's by about 0.2 %.
   * - S2
     - With the junctions and the extracted bank at ss, 2.97 V, 125 °C, the swing bench read a gain of 3e-5 to 6e-5 at targets of 0.785 to 0.792 V and printed 2.040 Vpp. Gmin stepping had settled in a false operating point: Rc's far end X, which has no other DC path, ran off to about −2.5e15 V where the kit's body expression passes almost no current, N1 and TAIL rose above VDD, and OUT sat at a rail with the servo clamped.
     - blocks a binding row
     - OUT must sit within 1 mV of the target at each AC run's operating point (``keepopinfo``). A target that misses is solved again with source stepping, then from a start of OUT at the nearest solved target. If all three starts miss, the bench prints swing_vpp = 0 and the target, never a narrower window. The sign-off deck of that point with the bank's extracted netlist now gives 2.627 Vpp.
     - ``tests/test_swing_bench.py``: a start of X at −30 V puts every target's first start in the false solution under the ss corner's high passives, and the window comes out within 0.1 mV of the plain run. A start at −1e6 V defeats all three starts and prints 0. A servo aimed 0.95 mV off the checked target keeps the window and 1.05 mV off prints 0. The old bench fails all of these but the 0.95 mV case.
   * - S3
     - ``tests/misses.md`` listed the pfet gds miss but not the 20 pF slew-edge miss, although both are xfail.
     - blocks CI
     - Each xfail has its row with its figure and the run that gave it. CI prints the file.
     - ``tests/misses.md`` and ``.ci/run``.
   * - S4
     - pytest.approx keeps an absolute tolerance of 1e-12, so a ``rel=`` comparison of farads or amperes near 1e-13 always passed. Five comparisons were affected: the design's load, Cc at its high corner, the MIM hand value, the diode's current density and Ibias.
     - blocks CI
     - Those comparisons use ``abs=0`` through ``tests/tolerance.py`` with their own relative tolerance, and each has a case just past it in both directions that must fail.
     - ``tests/test_design.py``, ``tests/test_engine_simulation.py``, ``tests/test_tables.py`` and ``tests/test_netlist.py``.
   * - S5
     - The loop bench took the first falling crossing of 0 dB, so a loop that rises again above 0 dB would have printed the first crossing's margin.
     - blocks a binding row
     - The bench counts the crossings over the sweep. More than one prints ugf_mhz = 0 and pm_deg = 0 with the count.
     - ``tests/test_loop_bench.py``: a feedback path peaked by a series resonance near 30 MHz crosses three times and gives 0, and a sweep stopped on the peak crosses twice and gives 0. One crossing keeps the figures of the inductor loop break.

Sizing for least current
------------------------

A review of the sized default design of 2026-12-25, simulated on the schematic at all 28 points, found that the engine did not size as a designer would. The rows below are its findings, and the change that followed went to one reviewer (next section).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The search ranked candidates by their sorted margins, each capped at one guard, and quiescent current only broke ties once every margin reached a full guard. Gain and swing never got there, so the search bought hundredths of a dB with current: 176.3 µA at the worst point, a figure of merit GBW·CL/Iq of 163 MHz·pF/mA.
     - wrong prediction
     - Every row with its guard is a floor. Among candidates that hold every floor the least current at its worst point wins, in 1 µA steps, and margins break ties. A candidate short of a floor ranks by its worst shortfall. A descent takes one bank unit away at a time and repairs each step with moves that keep the bank's ratios. The guards on gain and swing went from 1 dB and 30 mV to 0.3 dB and 15 mV, because no design of this topology held 67 dB and 2.63 Vpp at once.
     - ``tests/test_sizing.py`` (two candidates in both orders for each rule, a case just past each floor, and a candidate dropped by a worker's copy of PRUNED). The default design now draws 79.1 µA at its worst point, 395 MHz·pF/mA predicted (``doc/sizing.md``).
   * - L2
     - Rc was fixed at 1/gm11, although the references also place the zero on p2 with Rc above 1/gm11 ("Common source amplifier: Frequency response"). A design at 106.5 µA with Rc = 3/gm11 met every row and ranked below the 176 µA design.
     - wrong prediction
     - Cc and Rc are chosen together: eight Rc steps from 1/gm11 to the zero on p2, and the fewest MIM units whose best Rc holds the floor at every point.
     - ``tests/test_sizing.py`` (the floor holds at every point, and one MIM unit fewer misses it with every Rc from 1 to 6 times 1/gm11).
   * - L3
     - ngspice drops the tc1 and tc2 of res_xhigh_po's body, which the kit writes as an expression of its own voltage. Silicon Rc falls by about a fifth at 125 °C and rises by about a sixth at −40 °C, and sign-off cannot see it.
     - blocks a binding row
     - The passive tables read both models' coefficients from the kit's model file and print the heads and the parameters they name. The engine uses the silicon value for sizing and the simulated one where it is compared with ngspice, and the margin's floor must hold with both.
     - ``tests/test_rc_temperature.py`` (the parser, a hand value, plain resistors in ngspice within 0.1 %, and the loop bench with Rc at its silicon value at ss_rc_low, 2.97 V, 125 °C). Since row P3 the own row ``phase_margin_silicon`` runs all 28 points in sign-off.
   * - L4
     - Loads of 1 and 2 pF were refused with "no pole falls with CL faster than CL^-0.5": p2 and the next pole form a complex pair, the nearest-root pairing matched both roots with the same root at 1.2 CL, and the error dropped every candidate although p2 was only a reported figure.
     - blocks a design
     - Roots are matched one to one, and a complex pair counts as one pole with the product of its roots. p2 is computed only where it is reported, and is null where no pole follows the load. The predict bench got the same rule, because its fit of the new design found p2 and the mirror's pole as a pair at ss.
     - ``tests/test_equations.py`` (a pair, a pair that turns real, and one-to-one matching), ``tests/test_predict_bench.py`` and ``tests/test_load_cases.py`` (0.5, 1, 2, 20 and 50 pF, each sized or refused with its key, and no row changing when p2 is taken away).
   * - L5
     - Sizing took 151 s on one core, most of it in the swing scan, the compensation's target steps, 100 bisections of every crossover and an output pole that no step used.
     - minor
     - The candidates of a pass are evaluated in worker processes and compared in a fixed order. A candidate that cannot rank above the best is dropped before its loop and swing are computed. The crossover is refined on two grids in place of the bisections.
     - ``tests/test_sizing.py`` (one and three workers give the same design). ``make benchmark`` prints the sizing and table sweep times of one run.
   * - L6
     - The device tables were swept without junctions, while the netlists carry them, so the engine's margin read about 2.4° high against the schematic for the first design of the new search.
     - wrong prediction
     - Each swept device carries the junctions of one drawn finger. The engine's margin then read about 1° high at three points checked.
     - ``doc/engine_vs_ngspice.md``.

Review of the sizing for least current
--------------------------------------

The change (the objective, the descent, Cc and Rc chosen together, Rc's temperature coefficient, junctions in the tables and the p2 rule) went to one reviewer, who saw only the requirements, the plan and a page describing the change with the design it gave at that stage: m_diff 2, m_inv 2, Cc 2.13 pF, Rc 11.4 kΩ and 75.2 µA, sized before the temperature coefficient was in the engine. The reviewer rebuilt that design and the old one at transistor level with ideal Cc and Rc scaled to the kit's corner values, and simulated the loop at all 28 points, the swing at 2.97 V, and noise, PSRR, CMRR, slew and HD3 at three corners. The figures in the second column are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Rc at its silicon value, 5 of the 28 points fell below 55°: 48.7° at ff_rc_high, 3.63 V, −40 °C and 53.4° at ss_rc_low, 2.97 V, 125 °C. A check at 125 °C alone would miss the cold points.
     - blocks a binding row
     - The engine applies the coefficients at every point, and the re-sized design was checked at all 28.
     - ``tests/test_rc_temperature.py`` runs the loop bench at all 28 points with silicon Rc (worst 62.0° at ss_rc_low, 2.97 V, 125 °C).
   * - R2
     - With the zero on p2, p3 ≈ 1/(Rc·C1) limits the margin where the crossover is highest (cold, fast, high supply), which the hot sizing point never sees. 100 fF more on N1 gave 51.2° at ff_rc_high, 3.63 V, −40 °C with the simulated Rc and 39.5° with silicon Rc.
     - blocks a binding row
     - The engine sizes with wiring and well capacitance on N1, OUT, D1 and TAIL (``sizing.WIRING``), estimated from the core cells' extraction, and the floor is checked at all 28 points. The re-sized design has one more unit of I_inv and fewer MIM units, with Rc at 4.2/gm11.
     - ``tests/test_rc_temperature.py`` (the loop bench with 100 fF more on N1 and silicon Rc, worst 59.9°). The top cell's extraction will replace the estimates (``plan:cell:miller_opamp``).
   * - R3
     - Taking the least current with every floor just met lets the margin, the row with the least complete model, set the design, and the stretch rows are not in the objective.
     - blocks a binding row
     - The margin keeps its 3° guard and must hold with both Rc values and the wiring estimates. The stretch rows have no targets in the design file, so they are not floors. The sign-off run of the re-sized design met every one of them.
     - ``doc/schematic_results.md``. Design files get their own specification with ``plan:design:own_conditions``.
   * - R4
     - The lowered guards on gain and swing rest on schematic agreement only.
     - minor
     - Kept. On the re-sized design the schematic gave 66.71 dB and 2.621 Vpp at the worst points, 0.03 dB and 6 mV above the engine.
     - The rows after extraction come with the top cell.
   * - R5
     - The rising slew halves against the old design (3.35 V/µs at tt), and the plan's (I_inv − I_diff)/(Cc + CL) would predict 0 for I_inv = I_diff.
     - weakens a stretch row
     - The engine keeps I_inv/(CL + Cc), which the simulation follows. The re-sized design has I_inv = 3 I_diff, and sign-off read 4.20 V/µs rising at ss.
     - ``tests/test_equations.py`` and the slew bench in every sign-off run.
   * - R6
     - Noise rose from 15.1 to 19.4 nV/√Hz at tt. PSRR, CMRR and HD3 stayed about the same.
     - minor
     - None. Sign-off read 32.3 nV/√Hz at ss on the re-sized design, against 40.
     - The stretch rows in every sign-off run.
   * - R7
     - The 300 kΩ inverting bench leaves only 40° of margin in its own loop, so the slew and HD3 benches ring.
     - minor
     - Left as it is. The benches measure what the specification asks, and their figures hold with margin.
     - Named in the issue's closing note.
   * - R8
     - The faults: Cc cut to a quarter gave at most 33° and Rc shorted at most 35°, so both still fail the margin. A removed m_inv unit gives −25 % on the mirror row, and the swing survives, as the plan expects.
     - minor
     - None. The re-sized design's margin with Rc shorted is 35.5° to 53.4° over the 28 points, and sign-off caught the minv_finger fault at −16.6 %.
     - ``sized.json`` (``pm_rc_shorted_deg``) and the fault entries in every sign-off run.
   * - R9
     - Ibias is counted twice if its sink returns to VSS.
     - minor
     - Left as it is. The specification's row is the supply current plus the Ibias input current, and the supply bench adds exactly those.
     - ``benches/supply.sp``.

Phase margin in silicon
-----------------------

A second simulation of the design of commit d34027f, run before the top cell was drawn, found that its margin in silicon hangs on parasitics that nobody had measured, at a point that sign-off cannot see. The plan was changed before this work ("Sizing" and "Verification", findings 20, 21, 28 to 32 and 37 of the shared review), and the rows below say how each finding was met. P7 was found while building the change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Rc's silicon value is largest at ff_rc_high, 3.63 V, −40 °C (16.7 kΩ), where its pole with N1 and X falls towards the crossover. The d34027f design kept 59.2° there at the engine's estimates, 50.4° at 1.5 times them and 43.4° at twice, and 55° was crossed at about 1.2 times. A 3° guard covered only that fifth.
     - binding row fails in silicon, unseen by sign-off
     - The margin's floor is the limit itself, held at every estimate times 1.5 (``sizing.PARASITIC_BUDGET``), with Rc as silicon and as simulated, at all 28 points. X and the MIM array's plates (per unit, from miller_cc's own extraction) are in the loop model. The new design keeps 57.8° at the budget, and 51.5° at twice the estimates.
     - ``tests/test_parasitic_budget.py``: the d34027f fixture fails the floor at the budget at that point and gives 44.6° in ngspice at twice the estimates; the new design holds 58.6° in ngspice at the budget; the new design at twice the estimates fails at −40 °C. ``tests/test_equations.py`` holds the loop with X against an ngspice netlist and the pole polynomial against a nodal determinant.
   * - P2
     - At ss_rc_low, 2.97 V, 125 °C the d34027f design kept 62.0° with Rc's silicon value on the schematic (``signoff sim`` of the own row), and the engine 58.1° at its estimates.
     - binding row thin
     - As P1. The new design's worst point at the budget is this one, 57.8° in the engine, and sign-off's own row read 63.2° on the schematic.
     - ``phase_margin_silicon`` at all 28 points in every sign-off run.
   * - P3
     - Sign-off drops a deck's own copies of models and cells, so a loop deck carrying its own res_xhigh_po would print the ngspice figure. The extracted resistor is renumbered with its width in the cell name.
     - own row passes without changing Rc
     - ``benches/loop_silicon.py`` replaces exactly one res_xhigh_po instance of the netlist that sign-off hands it (schematic or extracted form) by two heads and a body as plain resistors with the combined library's coefficients for the point's resistor corner, measures both values in ngspice and fails unless the plain value is within 0.1 % of the passive tables.
     - ``tests/test_loop_silicon.py`` (no instance, two instances, a garbled line, the extracted form, a value just past 0.1 % either way, a missing variable, and the method against a fixed resistor at one point: 62.0054° both ways).
   * - P4
     - A flat budget of twice the estimates would cost the 5 pF design 15 % current and make a 50 pF load miss UGF and swing before any layout exists.
     - blocks re-sizes
     - The budget is 1.5 times the estimates. Where it alone leaves a row unmet that the plain estimates meet, the engine sizes at the plain estimates and ``agatesizer size`` says in one line that the design waits for back-annotation. The 5 pF design kept 79.2 µA, every load from 0.5 to 55 pF met every row at the budget, and 57 pF falls back (4.92 MHz and 2.597 Vpp at the budget, every row met at the plain estimates).
     - ``tests/test_parasitic_budget.py`` (the fallback rule in six cases and the report line) and ``tests/test_load_cases.py`` (the 57 pF case sizes at the plain estimates and prints the line). The 50 pF case that the plan expected to show the line is a listed miss, because it meets every row at the budget.
   * - P5
     - The tests ran the silicon-margin loop at all 28 points, which the own row now repeats in sign-off.
     - blocks CI
     - ``tests/test_rc_temperature.py`` keeps one point (ss_rc_low, 2.97 V, 125 °C).
     - CI time on 2 cores in the closing note. The tests still run on one core, as before.
   * - P6
     - The kit's two libraries disagree on the body's coefficient, and res_high_po's sign and the reference's current formula were misstated in the plan.
     - wrong prediction
     - The two libraries were run in ngspice and compared with our tables (``doc/sizing.md``, "Rc in silicon"). The res_high_po facts belong to the constant-gm reference, which is not built.
     - ``doc/sizing.md``.
   * - P7
     - Once the margin's floor moved to the limit, a candidate with one MIM unit fewer held 56.1° with Rc at 2.4/gm11, between two of the eight Rc steps. The worst margin peaks sharply in Rc, so the steps missed designs with fewer units.
     - wrong prediction
     - The interval around the best step is cut by thirds eight times.
     - ``tests/test_sizing.py`` (one MIM unit fewer misses the floor with every Rc from 1 to 6 times 1/gm11).

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Documents omitted that rows hold only at VDD/2, the HD3 and slew resistors, and that joined extracted cells miss predicted_p2; the array page showed an older build.
     - misleading documents
     - Stated where readers look; page regenerated.
     - ``tests/test_results.py``.

Thick-oxide marker
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The thick-oxide marker (hvi) of the four MOS cells lay on the outer ring's implant edge, 0.125 µm beyond the tap, short of the 0.18 µm that the kit's hvdifftap.22 asks of its enclosure of diffusion and tap; four edges in each cell, which sign-off's DRC did not report.
     - breaks a kit rule
     - In a cell of MOS arrays the marker and the cell's boundary lie 0.18 µm beyond the outermost tap.
     - ``tests/test_thick_oxide.py``: the value read from the kit's sky130A.lydrc, the enclosure measured on every MOS cell drawn from a fixture design, cases at and just short of the value, and the planted fault ``tests/faults/hvi_on_implant.patch`` (the marker back on the implant edge), caught at 0.125 µm on four edges of each cell.
