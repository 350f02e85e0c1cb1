# =============================================================================
# test_energy.py    energy per cycle of the control blocks' cells
# =============================================================================

import numpy as np
import pytest

from alyra import energy
from alyra.waves import WaveError

VDD = 1.2
EDGES = [10e-9, 20e-9, 30e-9, 40e-9, 50e-9]

DECK = """\
.subckt blk a b vdd vss
x1 a b vdd vss cell_a
x2 b
+ a vdd vss cell_b
c1 a vss 1f
.ends blk
xdut n1 n2 vdd 0 blk
.save v(n1)
+ v(n2)
.tran 10p 60n
.control
wrdata waves.dat v(n1) v(n2)
.endc"""


def lines(text=DECK):
    return text.splitlines()


# -----------------------------------------------------------------------------
# Meters in a deck
# -----------------------------------------------------------------------------

def test_every_instance_gets_its_own_meter():
    out, placed, instances = energy.metered(lines(), "blk")
    assert placed == "xdut"
    assert instances == ["x1", "x2"]
    assert "vmeter_x1 vdd vdd_x1 0" in out
    assert "x1 a b vdd_x1 vss cell_a" in out
    assert "x2 b a vdd_x2 vss cell_b" in out
    assert "c1 a vss 1f" in out
    assert "xdut n1 n2 vdd 0 blk" in out


def test_an_instance_without_a_supply_pin_is_left_alone():
    out, _, instances = energy.metered(lines(DECK.replace("x1 a b vdd vss", "x1 a b vss vss")), "blk")
    assert instances == ["x2"]
    assert "x1 a b vss vss cell_a" in out
    assert not any(line.startswith("vmeter_x1") for line in out)


def test_the_meters_are_saved_and_written():
    out, _, _ = energy.metered(lines(), "blk")
    saved = [line for line in out if line.startswith(".save")]
    written = [line for line in out if line.startswith("wrdata")]
    currents = "i(v.xdut.vmeter_x1) i(v.xdut.vmeter_x2)"
    assert saved == [f".save v(n1) v(n2) {currents}"]
    assert written == [f"wrdata waves.dat v(n1) v(n2) {currents}"]


@pytest.mark.parametrize("text, words", [
    (DECK.replace(".subckt blk", ".subckt other"), "no subcircuit"),
    (DECK.replace("xdut n1 n2 vdd 0 blk", "xdut n1 n2 vdd 0 blk\nxtwo n1 n2 vdd 0 blk"), "2 times"),
    (DECK.replace(".save v(n1)\n+ v(n2)\n", ""), "0 .save"),
    (DECK.replace("wrdata", "print"), "0 wrdata"),
    (DECK.replace("x1 a b vdd vss cell_a\nx2 b\n+ a vdd vss cell_b\n", ""), "no instance"),
])
def test_a_deck_that_cannot_be_metered_fails(text, words):
    with pytest.raises(WaveError, match=words):
        energy.metered(lines(text), "blk")


# -----------------------------------------------------------------------------
# Groups
# -----------------------------------------------------------------------------

GROUPS = (("clock", r"xclock"), ("registers", r"xaddr\d"))


@pytest.mark.parametrize("order", [["xclock", "xaddr0", "xaddr1"], ["xaddr1", "xaddr0", "xclock"]])
def test_groups_in_either_order(order):
    found = energy.grouped(order, GROUPS)
    assert list(found) == ["clock", "registers"]
    assert found["clock"] == ["xclock"]
    assert sorted(found["registers"]) == ["xaddr0", "xaddr1"]


@pytest.mark.parametrize("instances, words", [
    (["xclock", "xaddr0", "xspare"], "0 energy groups"),
    (["xclock"], "no instance in the energy group registers"),
])
def test_an_instance_outside_the_groups_or_an_empty_group_fails(instances, words):
    with pytest.raises(WaveError, match=words):
        energy.grouped(instances, GROUPS)


def test_an_instance_in_two_groups_fails():
    with pytest.raises(WaveError, match="2 energy groups"):
        energy.grouped(["xaddr0"], GROUPS + (("all", r"x\w+"),))


def test_every_control_instance_falls_in_one_group():
    for subckt, groups in energy.GROUPS.items():
        text = open(f"spice/{subckt}.spice").read().splitlines()
        deck = text + [f"xdut {subckt}", ".save v(a)", "wrdata waves.dat v(a)"]
        _, _, instances = energy.metered(deck, subckt)
        found = energy.grouped(instances, groups)
        assert sum(len(members) for members in found.values()) == len(instances)


# -----------------------------------------------------------------------------
# Energies
# -----------------------------------------------------------------------------

def waves(currents, end=60e-9, step=10e-12):
    time = np.arange(0, end + step / 2, step)
    found = {"vdd": np.full_like(time, VDD)}
    found.update({name: np.full_like(time, value) for name, value in currents.items()})
    return time, found


def test_a_steady_current_gives_its_charge_times_vdd():
    time, table = waves({"i(v.xdut.vmeter_x1)": 10e-6, "i(v.xdut.vmeter_x2)": 30e-6})
    found = energy.group_energies(time, table, EDGES[:2], "xdut", {"one": ["x1"], "both": ["x1", "x2"]})
    assert found["one"] == pytest.approx([120.0, 120.0], rel=1e-6)
    assert found["both"] == pytest.approx([480.0, 480.0], rel=1e-6)


def test_a_pulse_lands_in_its_own_cycle():
    time, table = waves({"i(v.xdut.vmeter_x1)": 0.0})
    table["i(v.xdut.vmeter_x1)"][(time > 21e-9) & (time < 22e-9)] = 100e-6
    found = energy.group_energies(time, table, EDGES[:3], "xdut", {"one": ["x1"]})
    assert found["one"][0] == pytest.approx(0, abs=1e-9)
    assert found["one"][1] == pytest.approx(120.0, rel=0.02)
    assert found["one"][2] == pytest.approx(0, abs=1e-9)


def test_a_missing_meter_fails():
    time, table = waves({"i(v.xdut.vmeter_x1)": 10e-6})
    with pytest.raises(WaveError, match="vmeter_x2"):
        energy.group_energies(time, table, EDGES[:1], "xdut", {"one": ["x2"]})


def test_the_processor_mix_takes_the_second_write_and_both_reads():
    assert energy.processor_mix([100.0, 20.0, 60.0, 40.0, 5.0]) == pytest.approx(45.0)
    assert energy.processor_mix([5.0, 40.0, 60.0, 20.0, 100.0]) == pytest.approx(45.0)


def test_the_processor_mix_needs_five_cycles():
    with pytest.raises(WaveError, match="4 processor cycles"):
        energy.processor_mix([1.0, 2.0, 3.0, 4.0])


def test_the_datapath_mix_is_the_mean():
    assert energy.datapath_mix([30.0, 10.0]) == pytest.approx(20.0)
    with pytest.raises(WaveError, match="no datapath cycle"):
        energy.datapath_mix([])


def test_port_figures_split_the_control_supply():
    class Placed:
        placed, instances = "xcontrol", ["xclock", "xaddr0"]

    currents = {"i(v.xcontrol.vmeter_xclock)": 10e-6, "i(v.xcontrol.vmeter_xaddr0)": 5e-6,
                "i(vcontrol)": 20e-6, "i(vdecoder)": 2e-6, "i(vcolumn)": 1e-6}
    time, table = waves(currents)
    old = energy.GROUPS["alyra_control_proc"]
    energy.GROUPS["alyra_control_proc"] = GROUPS
    try:
        found = energy.port_figures("proc", (time, table), EDGES, Placed())
    finally:
        energy.GROUPS["alyra_control_proc"] = old
    assert found["energy_proc_clock_fj"] == pytest.approx(120.0, rel=1e-6)
    assert found["energy_proc_registers_fj"] == pytest.approx(60.0, rel=1e-6)
    assert found["energy_proc_control_loads_fj"] == pytest.approx(60.0, rel=1e-6)
    assert found["energy_proc_decoder_fj"] == pytest.approx(24.0, rel=1e-6)
    assert found["energy_proc_columns_fj"] == pytest.approx(72.0, rel=1e-6)


def test_no_block_takes_the_name_of_a_group():
    for port, setting in energy.PORTS.items():
        groups = {key for key, _ in energy.GROUPS[setting["subckt"]]}
        assert not groups & set(setting["blocks"]), port
        assert "control_loads" not in groups | set(setting["blocks"]), port
