# =============================================================================
# test_column_loads.py    lumped column loads from the column extraction
# =============================================================================

import pytest

from alyra import column_loads
from alyra.capacitance import LoadError

CASE = "tests/cases/column_lines.spice"
LINES = ("wl0", "rwl0", "pre_p_b", "write")


def case_loads(lines=LINES):
    capacitors, devices = column_loads.parse(open(CASE).read())
    return column_loads.loads(capacitors, devices, lines)


def in_microns(groups):
    """gates of one line as {(model, length um, body): width um}, rounded."""
    return {(model, round(length * 1e6, 6), body): round(width * 1e6, 6)
            for (model, length, body), width in groups.items()}


def full_column():
    """A column with one capacitor and one gate on every loaded line."""
    out = [".subckt alyra_column"]
    for index, line in enumerate(column_loads.SHARED + column_loads.OWN):
        out.append(f"X{index} vss {line} vss vss sg13_lv_nmos w=0.2u l=0.13u")
        out.append(f"C{index} {line} vss 1f")
    out.append(".ends")
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------

def test_wiring_to_ground_sums_every_other_net():
    ground, _, _ = case_loads()
    # wl0: 1 fF to vss and 0.5 fF to a storage node
    assert ground["wl0"] == pytest.approx(1.5e-15, rel=1e-9)
    assert ground["rwl0"] == pytest.approx(0.25e-15, rel=1e-9)
    assert ground["pre_p_b"] == pytest.approx(0.4e-15, rel=1e-9)


def test_line_outside_the_set_counts_as_ground():
    ground, coupling, _ = case_loads()
    # write: 2 fF to vss and 0.1 fF to din, which is not in the set
    assert ground["write"] == pytest.approx(2.1e-15, rel=1e-9)
    assert not any("din" in pair for pair in coupling)


def test_coupling_between_lines_is_kept_once():
    ground, coupling, _ = case_loads()
    assert coupling == {("rwl0", "wl0"): pytest.approx(1.25e-15, rel=1e-9)}
    assert ground["wl0"] < 2e-15 and ground["rwl0"] < 1e-15


def test_own_line_takes_its_coupling_to_ground():
    ground, coupling, _ = case_loads(("din",))
    assert ground["din"] == pytest.approx(3.1e-15, rel=1e-9)
    assert coupling == {}


# -----------------------------------------------------------------------------
# Gates
# -----------------------------------------------------------------------------

def test_gates_summed_by_model_length_and_body():
    _, _, gates = case_loads()
    assert in_microns(gates["wl0"]) == {("sg13_lv_nmos", 0.13, "vss"): 0.3}
    assert in_microns(gates["rwl0"]) == {("sg13_lv_nmos", 0.13, "vss"): 0.3}
    assert in_microns(gates["write"]) == {("sg13_lv_nmos", 0.13, "vss"): 0.8}
    assert in_microns(gates["pre_p_b"]) == {("sg13_lv_pmos", 0.13, "vdd"): 0.15}


def test_lengths_kept_apart():
    _, _, gates = case_loads(("din",))
    assert in_microns(gates["din"]) == {("sg13_lv_nmos", 0.2, "vss"): 0.8, ("sg13_lv_pmos", 0.13, "vdd"): 0.3}


def test_drain_and_source_of_the_column_are_ignored():
    text = open(CASE).read().replace("X0 xcell0_q wl0 bl vss", "X0 vss wl0 vdd vss")
    capacitors, devices = column_loads.parse(text)
    _, _, gates = column_loads.loads(capacitors, devices, LINES)
    assert in_microns(gates["wl0"]) == {("sg13_lv_nmos", 0.13, "vss"): 0.3}


# -----------------------------------------------------------------------------
# Written subcircuits
# -----------------------------------------------------------------------------

def test_scaled_subcircuit_lines():
    text = "\n".join(column_loads.subcircuit("loads", list(LINES), *case_loads(), scale="columns"))
    assert ".subckt loads wl0 rwl0 pre_p_b write vdd vss columns=12" in text
    assert "cwire_wl0 wl0 vss {columns*1.5000e-15}" in text
    assert "ccouple_rwl0_wl0 rwl0 wl0 {columns*1.2500e-15}" in text
    assert "xgate_wl0_0 vss wl0 vss vss sg13_lv_nmos w={columns*0.3e-6} l=0.13u" in text
    assert "xgate_pre_p_b_0 vdd pre_p_b vdd vdd sg13_lv_pmos w={columns*0.15e-6} l=0.13u" in text


def test_unscaled_subcircuit_lines():
    text = "\n".join(column_loads.subcircuit("din_load", ["din"], *case_loads(("din",))))
    assert ".subckt din_load din vdd vss\n" in text + "\n"
    assert "cwire_din din vss 3.1000e-15" in text
    assert "w=0.8e-6 l=0.2u" in text and "w=0.3e-6 l=0.13u" in text


def test_main_writes_both_subcircuits(tmp_path):
    extracted = tmp_path / "alyra_column.spice"
    extracted.write_text(full_column())
    output = tmp_path / "loads" / "column_loads.spice"
    assert column_loads.main(["", str(extracted), str(output)]) == 0
    text = output.read_text()
    assert text.count(".subckt ") == 2
    assert "cwire_rwl15 rwl15 vss {columns*1.0000e-15}" in text
    assert "xgate_capture_0 vss capture vss vss sg13_lv_nmos w={columns*0.2e-6} l=0.13u" in text
    assert "cwire_din din vss 1.0000e-15" in text


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_line_without_wiring_fails():
    capacitors, devices = column_loads.parse(open(CASE).read())
    with pytest.raises(LoadError, match="no wiring on read"):
        column_loads.loads(capacitors, devices, LINES + ("read",))


def test_line_without_gate_fails():
    text = open(CASE).read().replace("X4 bl write pull", "X4 bl vss pull")
    capacitors, devices = column_loads.parse(text)
    with pytest.raises(LoadError, match="no gate on write"):
        column_loads.loads(capacitors, devices, LINES)


@pytest.mark.parametrize("line", [
    "Cw9 wl0 vss",
    "Cw9 wl0 vss 1.5x",
    "Cw9 wl0 vss -1f",
    "X9 bl wl0 q vss sg13_lv_nmos w=0.15u",
    "X9 bl wl0 q",
    "R9 wl0 vss 10",
])
def test_garbled_lines_fail(line):
    with pytest.raises(LoadError):
        column_loads.parse(open(CASE).read().replace(".ends", line + "\n.ends"))


def test_body_off_the_supplies_fails():
    text = open(CASE).read().replace("X0 xcell0_q wl0 bl vss", "X0 xcell0_q wl0 bl well")
    capacitors, devices = column_loads.parse(text)
    with pytest.raises(LoadError, match="body"):
        column_loads.loads(capacitors, devices, LINES)


def test_missing_or_short_extraction_fails(tmp_path):
    output = tmp_path / "column_loads.spice"
    assert column_loads.main(["", str(tmp_path / "none.spice"), str(output)]) == 1
    assert column_loads.main(["", CASE, str(output)]) == 1
    assert not output.exists()
