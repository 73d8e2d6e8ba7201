"""Counts and ranges that a design file or sized.json may ask for, each with its reason.

The design readers (design.load and sizing.load_sized) hold every value to
these before anything is swept, drawn or simulated.
"""

from . import tables

# bias bank unit: 5 uA in 2 x 20 um at L = 0.5 um keeps m5 in weak inversion
# for the swing. Ibias must be a whole, even number of these. Any new unit
# must leave one m5 unit above 2 % of I_inv plus the clean mirror error, or
# the minv_finger fault can no longer be caught.
BANK_UNIT_CURRENT = 5e-6

# counts the sizing search may reach. The pair and load groups stay under half
# of the driver's 96 units, and Cc under 400 MIM units of 8 um, which alone
# take about 31000 um2 of the 40000 um2 area row at the capm.2a spacing.
LIMITS = {
    "m_diff": (1, 12),
    "m_inv": (1, 32),
    "pair_units": (2, 48),
    "load_units": (2, 48),
    "driver_units": (2, 96),
    "cc_units": (1, 400),
}

# units a group of the bias bank; m5 = m_inv x m8 and m7 = m_diff x m8 stay
# within it, so Ibias stays at or below 96 units (480 uA)
BANK_UNITS_LIMIT = 96

# The arrays a cell are set by block.py, one for the bank and three for the
# op-amp, and no input changes them.

# the specification's area row for the op-amp with its bank. The gate area of
# every finger and the MIM area of Cc are a floor under the drawn area, so a
# sized design whose floor passes it can never be drawn within the row.
AREA_UM2 = 40000.0

# corners a design file; every corner adds four sizing points and up to two
# temperatures to sweep. The specification has seven.
CORNERS_LIMIT = 16

# the gm/ID tables sweep VGS and VDS to 4.0 V, under the thick-oxide devices'
# 5 V gate rating, and no device sees more than the supply
SUPPLY_V = (0.0, min(tables.VGS_TOP, tables.VDS_TOP))

# the range over which the kit's device models are characterised
TEMPERATURE_C = (-40.0, 125.0)

# a load under 0.1 pF is less than the output node's own drains (0.17 to
# 0.19 pF at the 28 points of the default design's sized.json, by the
# engine). Above 1 nF no Cc within cc_units comes near the 0.3 CL that the
# sizing of designs/miller_20pf.toml gave (45 units, 5.98 pF).
LOAD_F = (0.1e-12, 1e-9)

# the kit's g5v0d10v5 model bins run from L = 0.5 to 100 um and W = 0.42 to
# 100 um; every finger is one device line, so its width is the bin's W
LENGTH_UM = (0.5, 100.0)
FINGER_UM = (0.42, 100.0)
GRID_UM = 0.005
