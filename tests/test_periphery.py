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


def macro_instances():
    """The top level's instances and the core's, which share their net names."""
    top = instances("spice/alyra.spice")
    core = instances("spice/alyra_array.spice")
    assert not set(top) & set(core)
    return {**top, **core}


@pytest.mark.parametrize("block", BLOCKS)
def test_periphery_matches_the_macro(block):
    macro = macro_instances()
    periphery = instances("benches/lib/periphery.sp")
    assert block in macro and block in periphery
    assert periphery[block] == macro[block]


def test_every_macro_block_outside_the_columns_is_in_the_periphery():
    macro = {name for name in macro_instances() if not name.startswith("xcolumn") and name != "xcore"}
    assert macro == set(BLOCKS)


def test_core_is_wired_by_its_own_port_names():
    ports = re.sub(r"\n\+", " ", open("spice/alyra_array.spice").read())
    ports = re.search(r"^\.subckt alyra_array (.*)$", ports, re.MULTILINE).group(1).split()
    assert instances("spice/alyra.spice")["xcore"] == ports + ["alyra_array"]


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
