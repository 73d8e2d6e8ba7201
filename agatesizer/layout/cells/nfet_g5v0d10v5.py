"""Thick-oxide nFET unit: the pFET unit's two fingers under n+ implant, in the p-substrate."""

from .pfet_g5v0d10v5 import MIN_LENGTH, UnitGeometry, UnitSizeError, draw  # noqa: F401

IMPLANT = "nsdm"
WELL = None
TAP = "p"
LATCH_UP = "LU.2"
