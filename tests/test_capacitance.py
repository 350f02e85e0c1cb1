# =============================================================================
# test_capacitance.py    capacitor values read from SPICE netlists
# =============================================================================

import pytest

from alyra import capacitance
from alyra.capacitance import LoadError

CASE = "tests/cases/column_extract.spice"


# -----------------------------------------------------------------------------
# Wiring sum
# -----------------------------------------------------------------------------

def test_known_sum():
    # 5 fF to vss, 1.5 fF to rwl0 written with a unit, 0.25 pF to pre_d_b
    text = open(CASE).read()
    assert capacitance.wiring(text, "rbl") == pytest.approx(256.5e-15, rel=1e-9)


def test_other_nets_left_out():
    text = open(CASE).read()
    assert capacitance.wiring(text, "blb") == pytest.approx(7e-15, rel=1e-9)


@pytest.mark.parametrize("text, farads", [("9.483e-17", 9.483e-17), ("12.1f", 12.1e-15), ("0.2p", 0.2e-12), ("3", 3.0)])
def test_known_values(text, farads):
    assert capacitance.value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.5.2", "1.5x", "f", "abc", "1.5meg"])
def test_garbled_values_fail(text):
    with pytest.raises(LoadError):
        capacitance.value(text)


def test_short_line_fails():
    with pytest.raises(LoadError):
        capacitance.wiring("Cw1 rbl vss\n", "rbl")


def test_negative_capacitor_fails():
    with pytest.raises(LoadError):
        capacitance.wiring("Cw1 rbl vss -1f\n", "rbl")


def test_no_wiring_fails():
    with pytest.raises(LoadError):
        capacitance.wiring("Cw1 bl vss 1f\n", "rbl")
