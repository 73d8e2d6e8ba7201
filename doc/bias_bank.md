# Bias bank

The bias bank turns the IBIAS input current into the op-amp's two bias currents. IBIAS is sunk from the diode m8, and m7 and m5 mirror it into the tail current I_diff = m_diff · Ibias at ITAIL and the output-stage current I_inv = m_inv · Ibias at IINV. All three are thick-oxide pFETs (pfet_g5v0d10v5) with their sources and n-well at VDD, built from one unit that carries 5 µA at the bank's operating point.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | sources and n-well |
| VSS | supply | substrate ring |
| IBIAS | input | bias current sunk from the m8 diode, 10 µA nominal |
| ITAIL | output | I_diff to the input pair's tail |
| IINV | output | I_inv to the output node |

The numbers come from the sizing engine's `build/miller/sized.json` (see `doc/sizing.md`). For the default design as sized on 2026-12-26:

| Group | Role | Units | W/L |
|---|---|---|---|
| m8 | diode | 2 | 80/0.5 µm |
| m7 | tail source, m_diff = 1 | 2 | 80/0.5 µm |
| m5 | output-stage source, m_inv = 3 | 6 | 240/0.5 µm |

A unit is two 20 µm fingers around a shared drain. The plan's first cut had 125 µm units for m5 (2000/0.5 µm), but a 62.5 µm finger inside a ring leaves the middle of the diffusion about 33 µm from the nearest n-tap, and the kit's latch-up rule LU.3 allows 15 µm. At 5 µA a unit (tt, 27 °C), a single-device ngspice operating point gave gm/ID of 18.0 /V for the 40 µm unit and 19.1 /V for the 125 µm one, so the bank stays close to weak inversion. The output-swing row depends on m5, and the engine sizes it with m5 at this length.

## Layout

The 10 units sit in one row in a common-centroid order, with a dummy unit at each end. Units abut on their sources, so the row is one diffusion strip. Each group's units are placed in pairs mirrored about the centre of the row, which puts every group's centroid exactly on it. Pairs are handed out from the centre outwards in proportion to the group sizes, which spreads m8 and m7 through m5 instead of clustering them.

Every gate is on IBIAS, so one met2 track above the row collects the gate contacts. The drains run down on met1 to one met2 track per net (IBIAS, ITAIL, IINV), and a met3 trunk at the left end joins the IBIAS gate and drain tracks, which closes the diode. The sources go up to a met1 strap that joins the n+ ring to VDD. A dummy's gate, drain and source are all tied to that strap. A p+ ring to VSS surrounds the n-well, spaced from the n+ ring by the 0.76 µm of difftap.20, and the whole cell is under the thick-oxide marker, which encloses every diffusion and tap by the 0.18 µm of hvdifftap.22.

`build/miller/placement.json` records each unit's row, column and centre, the dummies and the ring outline.

## Results

The mirror bench holds ITAIL and IINV at the m8 diode's voltage, so the error it reports is the ratio accuracy of the drawn bank, not the channel-length modulation of the op-amp's operating point. The bank is extracted with wire resistance, so the source strap and the tracks are included.

The figures below come from the run of .ci/run on a clean clone of commit 5b58ecc on 2 cores (signoff 1.6c, 2026-12-26): the sign-off stage, and for hvdifftap.22 the test stage.

| Item | Result |
|---|---|
| DRC (sign-off's KLayout deck and Magic's full rules) | no violation |
| hvdifftap.22, thick-oxide marker round every diffusion and tap (`tests/test_thick_oxide.py`) | no edge short of 0.18 µm |
| LVS | 20 devices and 5 ports match |
| Area | 681.5 µm² |
| Wiring capacitance | 153.0 fF |
| mirror_diff, 28 points | 0.013 to 0.019 %, worst at ff, −40 °C, 2.97 and 3.63 V (limit ±2 %) |
| mirror_inv, 28 points | 0.036 to 0.056 %, worst at fs, −40 °C, 2.97 and 3.63 V (limit ±2 %) |
| minv_finger fault | caught by mirror_inv at −16.6 % |

The 28 points are every process corner of the specification at 2.97 and 3.63 V and at −40 and 125 °C, so the bank's crossings of slow, fast, cold, hot and low supply are already among them.
