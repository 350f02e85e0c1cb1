# =============================================================================
# test_model_stages.py    stage delays, charges and model output
# =============================================================================

import math

import numpy as np
import pytest

from alyra import model, stages
from alyra import sequences as seq
from alyra.waves import WaveError

VDD = 1.2
STEP = 5e-12
RAMP = 40e-12
EDGES = [10e-9, 20e-9, 30e-9]
CLOCK_DELAY = 60e-12


def base(end=40e-9):
    time = np.arange(0, end + STEP / 2, STEP)
    return time, {"vdd": np.full_like(time, VDD)}


def ramp(time, crossing, old, new):
    """old before crossing - RAMP / 2, new after crossing + RAMP / 2, straight between."""
    share = np.clip((time - crossing + RAMP / 2) / RAMP, 0, 1)
    return (old + (new - old) * share) * VDD


def steps(time, start, moves):
    """A level that starts at start and takes each (crossing, level) in turn."""
    values = np.full_like(time, start * VDD)
    level = start
    for crossing, new in moves:
        values += ramp(time, crossing, level, new) - level * VDD
        level = new
    return values


def pulses(time, starts, width):
    values = np.zeros_like(time)
    for start in starts:
        values += ramp(time, start, 0, 1) - ramp(time, start + width, 0, 1)
    return values


# -----------------------------------------------------------------------------
# Datapath stages
# -----------------------------------------------------------------------------

def dp_waves(clock=(0.30e-9, 0.35e-9, 0.30e-9), decode=0.5e-9, replica=0.8e-9, rise=0.36e-9, fall=0.46e-9):
    """Reads at EDGES. From the second, dp_dout0 rises and dp_dout1 falls, and
    then the other way round."""
    time, waves = base()
    edges = [edge + CLOCK_DELAY for edge in EDGES]
    waves["dp_clk"] = pulses(time, edges, 5e-9)
    registers = [edge + delay for edge, delay in zip(edges, clock)]
    waves["xcontrol.replica"] = steps(time, 0, [(when, index % 2 == 0) for index, when in enumerate(registers)])
    wordlines = [when + decode for when in registers]
    waves["rwl_replica"] = pulses(time, wordlines, 1.2e-9)
    dones = [when + replica for when in wordlines]
    waves["done"] = pulses(time, dones, 1.0e-9)
    waves["dp_dout0"] = steps(time, 0, [(dones[1] + rise, 1), (dones[2] + fall, 0)])
    waves["dp_dout1"] = steps(time, 1, [(dones[1] + fall, 0), (dones[2] + rise, 1)])
    return time, waves


OUTPUTS = [{"dp_dout0": "rise", "dp_dout1": "fall"}, {"dp_dout0": "fall", "dp_dout1": "rise"}]


def test_dp_stages_known_answer():
    figures = stages.dp_stages(*dp_waves(), EDGES[1:], OUTPUTS)
    assert figures["T_DP_CLOCK_NS"] == pytest.approx(0.35, abs=2e-3)
    assert figures["T_DP_DECODE_NS"] == pytest.approx(0.5, abs=2e-3)
    assert figures["T_DP_REPLICA_NS"] == pytest.approx(0.8, abs=2e-3)
    assert figures["T_DP_OUTPUT_RISE_NS"] == pytest.approx(0.36, abs=2e-3)
    assert figures["T_DP_OUTPUT_FALL_NS"] == pytest.approx(0.46, abs=2e-3)
    assert figures["dp_chain_ns"] == pytest.approx(0.35 + 0.5 + 0.8 + 0.46, abs=2e-3)


@pytest.mark.parametrize("clock", [(0.30e-9, 0.42e-9, 0.31e-9), (0.30e-9, 0.31e-9, 0.42e-9)])
def test_dp_stages_take_the_longest_read_in_either_order(clock):
    figures = stages.dp_stages(*dp_waves(clock=clock), EDGES[1:], OUTPUTS)
    assert figures["T_DP_CLOCK_NS"] == pytest.approx(0.42, abs=2e-3)


def test_dp_stages_swapped_output_edge_fails():
    swapped = [{"dp_dout0": "fall", "dp_dout1": "rise"}, {"dp_dout0": "rise", "dp_dout1": "fall"}]
    with pytest.raises(WaveError):
        stages.dp_stages(*dp_waves(), EDGES[1:], swapped)


def test_dp_stages_need_both_output_directions():
    with pytest.raises(WaveError):
        stages.dp_stages(*dp_waves(), EDGES[1:2], [{"dp_dout0": "rise"}])


def test_dp_stages_missing_signal_fails():
    time, waves = dp_waves()
    del waves["done"]
    with pytest.raises(WaveError):
        stages.dp_stages(time, waves, EDGES[1:], OUTPUTS)


def test_dp_stages_output_that_changes_twice_fails():
    time, waves = dp_waves()
    waves["dp_dout0"] = waves["dp_dout0"] - pulses(time, [EDGES[1] + 4e-9], 0.5e-9)
    with pytest.raises(WaveError):
        stages.dp_stages(time, waves, EDGES[1:], OUTPUTS)


def test_clock_without_edge_fails():
    time, waves = dp_waves()
    waves["dp_clk"] = np.zeros_like(time)
    with pytest.raises(WaveError):
        stages.dp_stages(time, waves, EDGES[1:], OUTPUTS)


# -----------------------------------------------------------------------------
# Processor stages
# -----------------------------------------------------------------------------

def proc_waves(window=(1.8e-9, 1.7e-9), sense=(0.42e-9, 0.40e-9)):
    """A write of row 5 at 10 ns and its read at 20 ns: column 0 reads 1 and
    column 1 reads 0."""
    time, waves = base(30e-9)
    nominal = [10e-9, 20e-9]
    edges = [edge + CLOCK_DELAY for edge in nominal]
    waves["proc_clk"] = pulses(time, edges, 5e-9)
    registers = [edge + 0.36e-9 for edge in edges]
    waves["xcontrol.replica"] = steps(time, 1, [(when, index % 2) for index, when in enumerate(registers)])
    opens = [when + 0.65e-9 for when in registers]
    waves["wl5"] = sum(ramp(time, start, 0, 1) - ramp(time, start + width, 0, 1) for start, width in zip(opens, window))
    # the write pulls the bitlines too, which the read measure must not take
    waves["xcolumn0.xsense_blb_low"] = pulses(time, [opens[0] + 0.2e-9, opens[1] + sense[0]], 1.0e-9)
    waves["xcolumn0.xsense_bl_low"] = pulses(time, [opens[0] + 0.2e-9], 1.0e-9)
    waves["xcolumn1.xsense_bl_low"] = pulses(time, [opens[0] + 0.2e-9, opens[1] + sense[1]], 1.0e-9)
    waves["xcolumn1.xsense_blb_low"] = pulses(time, [opens[0] + 0.2e-9], 1.0e-9)
    waves["proc_dout0"] = steps(time, 0, [(opens[1] + sense[0] + 0.27e-9, 1)])
    waves["proc_dout1"] = steps(time, 1, [(opens[1] + sense[1] + 0.47e-9, 0)])
    return time, waves, nominal


ACCESSES = [("wl5", {}), ("wl5", {0: 1, 1: 0})]


def test_proc_stages_known_answer():
    time, waves, nominal = proc_waves()
    figures = stages.proc_stages(time, waves, nominal, ACCESSES)
    assert figures["T_PROC_CLOCK_NS"] == pytest.approx(0.36, abs=2e-3)
    assert figures["T_PROC_DECODE_NS"] == pytest.approx(0.65, abs=2e-3)
    assert figures["T_PROC_WINDOW_NS"] == pytest.approx(1.8, abs=2e-3)
    assert figures["T_PROC_SENSE_NS"] == pytest.approx(0.42, abs=2e-3)
    assert figures["T_PROC_OUTPUT_RISE_NS"] == pytest.approx(0.27, abs=2e-3)
    assert figures["T_PROC_OUTPUT_FALL_NS"] == pytest.approx(0.47, abs=2e-3)


@pytest.mark.parametrize("sense", [(0.40e-9, 0.52e-9), (0.52e-9, 0.40e-9)])
def test_proc_sense_takes_the_longest_in_either_order(sense):
    time, waves, nominal = proc_waves(sense=sense)
    assert stages.proc_stages(time, waves, nominal, ACCESSES)["T_PROC_SENSE_NS"] == pytest.approx(0.52, abs=2e-3)


def test_proc_stages_swapped_read_values_fail():
    time, waves, nominal = proc_waves()
    swapped = [("wl5", {}), ("wl5", {0: 0, 1: 1})]
    with pytest.raises(WaveError):
        stages.proc_stages(time, waves, nominal, swapped)


def test_proc_stages_word_line_that_never_opens_fails():
    time, waves, nominal = proc_waves()
    waves["wl5"] = np.zeros_like(time)
    with pytest.raises(WaveError):
        stages.proc_stages(time, waves, nominal, ACCESSES)


# -----------------------------------------------------------------------------
# Charge and standby current
# -----------------------------------------------------------------------------

def current_waves():
    """Two cycles: a block drawing 1 mA for 1 ns in each, a column drawing 0.1 mA for 2 ns."""
    time, waves = base(30e-9)
    pulse = lambda start, width: ((time >= start) & (time < start + width)).astype(float)
    waves["i(vcontrol)"] = 1e-3 * (pulse(10.2e-9, 1e-9) + pulse(20.2e-9, 1e-9))
    waves["i(vcolumn)"] = 1e-4 * (pulse(10.5e-9, 2e-9) + pulse(20.5e-9, 2e-9))
    return time, waves


def test_charge_known_answer():
    time, waves = current_waves()
    assert stages.charge(time, waves["i(vcontrol)"], 9.5e-9, 19.5e-9) == pytest.approx(1e-12, rel=0.01)


def test_cycle_energies_count_the_columns():
    time, waves = current_waves()
    energies = stages.cycle_energies(time, waves, [10e-9, 20e-9], {"vcontrol": 1, "vcolumn": 12})
    # (1 pC + 12 x 0.2 pC) x 1.2 V
    assert energies == pytest.approx([4.08, 4.08], rel=0.01)


def test_cycle_energies_take_off_standby():
    time, waves = current_waves()
    standby = {"vcontrol": 1e-6, "vcolumn": 0.0}
    energies = stages.cycle_energies(time, waves, [10e-9], {"vcontrol": 1, "vcolumn": 12}, standby)
    assert energies[0] == pytest.approx(4.08 - 1e-6 * 10e-9 * 1.2 * 1e12, rel=0.001)


def test_cycle_energies_need_standby_of_every_block():
    time, waves = current_waves()
    with pytest.raises(WaveError):
        stages.cycle_energies(time, waves, [10e-9], {"vcontrol": 1, "vcolumn": 12}, {"vcontrol": 0.0})


def test_cycle_energies_reject_a_returned_charge():
    time, waves = current_waves()
    waves["i(vcontrol)"] = -waves["i(vcontrol)"]
    with pytest.raises(WaveError):
        stages.cycle_energies(time, waves, [10e-9], {"vcontrol": 1})


def test_cycle_window_outside_run_fails():
    time, waves = current_waves()
    with pytest.raises(WaveError):
        stages.cycle_energies(time, waves, [25e-9], {"vcontrol": 1})


def test_standby_currents_and_array():
    time, waves = base(30e-9)
    waves["i(vcontrol)"] = np.full_like(time, 2e-9)
    waves["i(vcell)"] = np.full_like(time, -30e-9)
    waves["i(vbl)"] = np.full_like(time, -2e-9)
    assert stages.standby_currents(time, waves, ["vcontrol"], 10e-9, 20e-9)["vcontrol"] == pytest.approx(2e-9)
    assert stages.array_standby(time, waves, ["vcell", "vbl"], 16, 10e-9, 20e-9) == pytest.approx(2e-9)


def test_standby_current_of_wrong_sign_fails():
    time, waves = base(30e-9)
    waves["i(vcontrol)"] = np.full_like(time, -2e-9)
    waves["i(vcell)"] = np.full_like(time, 3e-9)
    with pytest.raises(WaveError):
        stages.standby_currents(time, waves, ["vcontrol"], 10e-9, 20e-9)
    with pytest.raises(WaveError):
        stages.array_standby(time, waves, ["vcell"], 16, 10e-9, 20e-9)


# -----------------------------------------------------------------------------
# Model printout and comparison
# -----------------------------------------------------------------------------

PRINTOUT = """change 0 3 1.8500 x
change 2 0 2.0100 1
change 2 1 2.1100 0
figure supply_power_mw 3.725000e-01
finished
"""


def test_model_output_is_read():
    changes, figures = stages.parse_model_output(PRINTOUT)
    assert changes == [(0, 3, pytest.approx(1.85e-9), "x"), (2, 0, pytest.approx(2.01e-9), "1"),
                       (2, 1, pytest.approx(2.11e-9), "0")]
    assert figures == {"supply_power_mw": pytest.approx(0.3725)}


@pytest.mark.parametrize("text", [
    "",
    PRINTOUT.replace("finished\n", ""),
    PRINTOUT.replace("change 2 0 2.0100 1", "change 2 0 2.01OO 1"),
    PRINTOUT.replace("change 2 0", "change 2 12"),
    PRINTOUT.replace("finished", "model_tb.sv:80: $finish called at 41000 (1ps)\nfinished"),
    PRINTOUT.replace("figure supply_power_mw", "WARNING: figure supply_power_mw"),
    PRINTOUT.replace("finished", "figure supply_power_mw 1.0\nfinished"),
])
def test_garbled_model_output_fails(text):
    with pytest.raises(WaveError):
        stages.parse_model_output(text)


REFERENCE = [(2, 0, "rise", 2.00e-9), (2, 1, "fall", 2.10e-9)]


def test_access_errors_known_answer():
    model_changes = [(1, 0, 1.9e-9, "0"), (2, 0, 2.2e-9, "1"), (2, 1, 2.1e-9, "0")]
    found = stages.access_errors(model_changes, REFERENCE, 2)
    assert [(cycle, bit) for cycle, bit, *_ in found] == [(2, 0), (2, 1)]
    assert found[0][4] == pytest.approx(10.0)
    assert found[1][4] == pytest.approx(0.0)


@pytest.mark.parametrize("delays", [(2.3e-9, 2.0e-9), (2.0e-9, 2.31e-9)])
def test_access_errors_worst_in_either_order(delays):
    model_changes = [(2, 0, delays[0], "1"), (2, 1, delays[1], "0")]
    worst = max(error for *_, error in stages.access_errors(model_changes, REFERENCE, 2))
    assert worst == pytest.approx(max(abs(delays[0] - 2.0e-9) / 2.0e-9, abs(delays[1] - 2.1e-9) / 2.1e-9) * 100)


@pytest.mark.parametrize("model_changes", [
    [(2, 0, 2.0e-9, "1")],
    [(2, 0, 2.0e-9, "1"), (2, 1, 2.1e-9, "1")],
    [(2, 0, 2.0e-9, "1"), (2, 1, 2.1e-9, "x")],
    [(2, 0, 2.0e-9, "1"), (2, 1, 2.1e-9, "0"), (2, 5, 2.1e-9, "0")],
    [(2, 0, 2.0e-9, "1"), (2, 0, 2.5e-9, "1"), (2, 1, 2.1e-9, "0")],
])
def test_access_errors_reject_a_change_made_by_one_side_only(model_changes):
    with pytest.raises(WaveError):
        stages.access_errors(model_changes, REFERENCE, 2)


def test_access_errors_need_a_reference():
    with pytest.raises(WaveError):
        stages.access_errors([(2, 0, 2.0e-9, "1")], [], 2)


def test_parameter_file_holds_one_macro():
    text = stages.params_text({"VDD_V": 1.2, "SETUP_PROC_ADDR_NS": -0.013, "I_LEAK_NA": 812.0}, "written for a test")
    lines = text.splitlines()
    assert lines[0] == "// alyra_params.svh    written for a test"
    assert lines[1] == "`define ALYRA_PARAMS .VDD_V(1.2), .SETUP_PROC_ADDR_NS(-0.013), .I_LEAK_NA(812.0)"
    assert len(lines) == 2


@pytest.mark.parametrize("params", [{}, {"VDD_V": math.nan}, {"vdd": 1.2}])
def test_parameter_file_rejects_bad_values(params):
    with pytest.raises(WaveError):
        stages.params_text(params, "test")


# -----------------------------------------------------------------------------
# Bench plumbing
# -----------------------------------------------------------------------------

def test_cycle_words_pack_every_input():
    words = model.vectors([seq.write(5, 0x555, 6), seq.read(6, 5, din=0xAAA), seq.Cycle(0, 0, 15, 0xFFF, 0)])
    assert words.split() == [f"{(1 << 21) | (1 << 20) | (5 << 16) | (0x555 << 4) | 6:06x}",
                             f"{(1 << 21) | (6 << 16) | (0xAAA << 4) | 5:06x}",
                             f"{(15 << 16) | (0xFFF << 4):06x}"]


def test_flatten_drops_the_netlist_cells_and_their_leaves(tmp_path):
    (tmp_path / "leaf.spice").write_text("XM1 q qb vdd vdd pmos\n.end\n")
    (tmp_path / "column.spice").write_text(".include leaf.spice\n.subckt alyra_column a b\n.ends\n")
    (tmp_path / "top.spice").write_text(".include column.spice\n.subckt alyra a b\nxc a b alyra_column\n.ends\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include top.spice\nxdut a b alyra\n.end\n")
    lines = model.flatten(tmp_path / "deck.sp", {"alyra_column"})
    assert lines == ["* deck", ".subckt alyra a b", "xc a b alyra_column", ".ends", "xdut a b alyra", ".end"]


def test_flatten_keeps_a_deck_without_netlist_cells(tmp_path):
    (tmp_path / "options.sp").write_text(".option reltol=1e-3\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include options.sp\n.end\n")
    assert model.flatten(tmp_path / "deck.sp", {"alyra_column"}) == ["* deck", ".option reltol=1e-3", ".end"]


@pytest.mark.parametrize("files", [
    {"deck.sp": "* deck\n.include missing.sp\n.end\n"},
    {"deck.sp": "* deck\n.subckt alyra_column a\n.ends\n.end\n"},
    {"deck.sp": "* deck\n.include lib.sp\n.end\n", "lib.sp": "r1 a 0 1k\n.end\n"},
])
def test_flatten_failures(tmp_path, files):
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    with pytest.raises(WaveError):
        model.flatten(tmp_path / "deck.sp", {"alyra_column"})


def test_simulator_needs_the_extracted_column(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* alyra_column\n.subckt alyra_column a b\n.ends\n")
    simulate = model.Simulator(tmp_path, header, netlist)
    with pytest.raises(WaveError):
        simulate.require_extracted(["alyra_column"])
    netlist.write_text("* The cells of bench model\n* alyra_column, extracted by Magic\n.subckt alyra_column a b\n.ends\n")
    model.Simulator(tmp_path, header, netlist).require_extracted(["alyra_column"])


def test_simulator_needs_its_files(tmp_path):
    with pytest.raises(WaveError):
        model.Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_stop_is_replaced_on_the_tran_line_only():
    assert model.retimed(".tran 20p 59.5n 0 200p", 26e-9) == ".tran 20p 26n 0 200p"
    assert model.retimed("* .tran 20p 59.5n in a comment", 26e-9) == "* .tran 20p 59.5n in a comment"


# -----------------------------------------------------------------------------
# Model testbench in Icarus, on a fixed-delay stand-in
# -----------------------------------------------------------------------------

STUB = model.ROOT / "tests" / "cases" / "alyra_stub.sv"


def icarus(tmp_path, params):
    (tmp_path / "alyra_params.svh").write_text(stages.params_text(params, "test"))
    return model.Icarus(tmp_path, STUB)


def test_testbench_reports_every_change_against_its_edge(tmp_path):
    run = icarus(tmp_path, {"T_DP_CLOCK_NS": 0.3, "T_DP_DECODE_NS": 0.5, "T_DP_REPLICA_NS": 0.8,
                            "T_DP_OUTPUT_RISE_NS": 0.25, "T_DP_OUTPUT_FALL_NS": 0.45})
    changes, figures = run("access", seq.model_access_cycles())
    third = sorted((bit, delay, value) for cycle, bit, delay, value in changes if cycle == 2)
    assert len(third) == 12
    for bit, delay, value in third:
        assert value == ("1" if bit % 2 else "0")
        assert delay == pytest.approx(1.85e-9 if bit % 2 else 2.05e-9, abs=1e-12)
    assert figures == {}


def test_testbench_averages_power_over_the_window(tmp_path):
    run = icarus(tmp_path, {"E_PROC_WRITE_PJ": 2.0, "E_PROC_READ_PJ": 1.0, "E_DP_READ_PJ": 1.5, "I_LEAK_NA": 192.0,
                            "I_LEAK_ARRAY_NA": 96.0})
    _, figures = run("power", seq.power_cycles(), [f"+power_from={model.POWER_FROM * 1e9:g}",
                                                   f"+power_to={model.POWER_TO * 1e9:g}"])
    # five writes, five reads and ten datapath reads over 100 ns, and 192 nA at 1.2 V
    assert figures["supply_power_mw"] == pytest.approx((5 * 2.0 + 5 * 1.0 + 10 * 1.5) / 100 + 192e-9 * 1.2 * 1e3)
    assert figures["leakage_per_bit_na"] == pytest.approx(0.5)
    assert figures["standby_per_bit_na"] == pytest.approx(1.0)


def test_testbench_without_parameter_file_fails(tmp_path):
    with pytest.raises(WaveError):
        model.Icarus(tmp_path, STUB)("access", seq.model_access_cycles())


def test_missing_model_fails(tmp_path):
    with pytest.raises(WaveError):
        model.Icarus(tmp_path, tmp_path / "alyra.sv")


# -----------------------------------------------------------------------------
# Model bench figures
# -----------------------------------------------------------------------------

def test_access_summary_known_answer():
    found = [(2, 0, 2.2e-9, 2.0e-9, 10.0), (2, 1, 2.1e-9, 2.1e-9, 0.0)]
    summary = stages.access_summary(found)
    assert summary == {"dp_access_error_pct": 10.0, "model_dp_access_ns": pytest.approx(2.2),
                       "reference_dp_access_ns": pytest.approx(2.1), "compared_changes": 2}


@pytest.mark.parametrize("order", [1, -1])
def test_access_summary_takes_each_worst_in_either_order(order):
    found = [(2, 0, 2.4e-9, 2.0e-9, 20.0), (2, 1, 2.3e-9, 2.5e-9, 8.0)][::order]
    summary = stages.access_summary(found)
    assert summary["dp_access_error_pct"] == 20.0
    assert summary["model_dp_access_ns"] == pytest.approx(2.4)
    assert summary["reference_dp_access_ns"] == pytest.approx(2.5)


def test_access_summary_needs_a_change():
    with pytest.raises(WaveError):
        stages.access_summary([])


def test_operation_energies_take_the_second_write():
    energies = stages.operation_energies([9.0, 2.0, 3.0, 4.0, 0.5], [1.0, 2.0])
    assert energies == {"E_PROC_WRITE_PJ": 3.0, "E_PROC_READ_PJ": 3.0, "E_PROC_IDLE_PJ": 0.5, "E_DP_READ_PJ": 1.5}


@pytest.mark.parametrize("proc, dp", [([1.0, 2.0, 3.0, 4.0], [1.0]), ([1.0, 2.0, 3.0, 4.0, 5.0], [])])
def test_operation_energies_need_every_cycle(proc, dp):
    with pytest.raises(WaveError):
        stages.operation_energies(proc, dp)


@pytest.mark.parametrize("arrays", [{"ones": 4e-12, "zeros": 3e-12}, {"ones": 3e-12, "zeros": 4e-12}])
def test_standby_figures_take_the_worse_array_in_either_order(arrays):
    figures = stages.standby_figures({"a": 10e-9, "b": 2e-9}, {"a": 1, "b": 12}, arrays, 192)
    assert figures["I_LEAK_NA"] == pytest.approx(34.0)
    assert figures["I_LEAK_ARRAY_NA"] == pytest.approx(4e-12 * 192 * 1e9)


def test_standby_figures_need_every_block():
    with pytest.raises(WaveError):
        stages.standby_figures({"a": 10e-9}, {"a": 1, "b": 12}, {"ones": 1e-12}, 192)


def test_parameters_need_every_timing_figure():
    figures = {name: 0.5 for name in model.TIMING_PARAMETERS}
    assert model.parameters(figures, 1.2)["VDD_V"] == 1.2
    del figures["T_PROC_SENSE_NS"]
    with pytest.raises(WaveError, match="T_PROC_SENSE_NS"):
        model.parameters(figures, 1.2)


def test_power_parameters_need_every_energy():
    figures = {name: 0.5 for name in model.TIMING_PARAMETERS + model.POWER_PARAMETERS}
    assert model.parameters(figures, 1.2, power=True)["I_LEAK_ARRAY_NA"] == 0.5
    del figures["E_PROC_IDLE_PJ"]
    with pytest.raises(WaveError, match="E_PROC_IDLE_PJ"):
        model.parameters(figures, 1.2, power=True)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    from alyra import waves
    (tmp_path / "run.sp").write_text("* deck\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(WaveError, match="not installed"):
        waves.run_ngspice(tmp_path)
