import pytest


def within(expected, rel):
    """pytest.approx at rel alone.

    The default abs of 1e-12 passes any two capacitances below a picofarad and outweighs rel on small currents,
    so we set it to zero.
    """
    return pytest.approx(expected, rel=rel, abs=0)


def past(expected, rel, direction=1):
    return expected * (1 + direction * 1.05 * rel)
