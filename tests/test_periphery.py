# =============================================================================
# test_periphery.py    block benches wired and driven as the macro
# =============================================================================

import re

import pytest

BLOCKS = ("xcontrol_proc", "xdecoder_proc", "xcontrol_dp", "xdecoder_dp", "xreplica_row", "xreplica_column",
          "xwires_proc", "xwires_dp")


def instances(path):
    """Each instance line of a subcircuit file, joined and split into nodes."""
    text = re.sub(r"\n\+", " ", open(path).read())
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            found[fields[0].lower()] = fields[1:]
    return found


@pytest.mark.parametrize("block", BLOCKS)
def test_periphery_matches_the_macro(block):
    macro = instances("spice/alyra.spice")
    periphery = instances("benches/lib/periphery.sp")
    assert block in macro and block in periphery
    assert periphery[block] == macro[block]


def test_every_macro_block_outside_the_columns_is_in_the_periphery():
    macro = {name for name in instances("spice/alyra.spice") if not name.startswith("xcolumn")}
    assert macro == set(BLOCKS)


def capacitors(path):
    return sorted(tuple(line.split()) for line in open(path) if line.lower().startswith("c"))


def test_wire_loads_stand_only_in_the_wire_block():
    assert capacitors("spice/alyra.spice") == []
    assert capacitors("benches/lib/periphery.sp") == []
    assert len(capacitors("spice/alyra_wires.spice")) == 28


def elements(path):
    return [line.split() for line in open(path) if line.strip() and not line.startswith("*")]


def test_input_harness_matches_the_macro_harness():
    inputs = elements("benches/lib/input_harness.sp")
    macro = elements("benches/lib/macro_harness.sp")
    assert len(inputs) == 26
    assert inputs == macro[:len(inputs)]
