# =============================================================================
# test_crossings.py    crossing runs judged from their folders
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

from alyra.sim_results import ResultError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LOCKED_CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
    {"name": "ss", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff", "process": "ff", "vdd": 1.32, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "sf", "process": "sf", "vdd": 1.08, "temp": -40},
]
FF_LOW_HOT = {"name": "ff_low_hot", "process": "ff", "vdd": 1.08, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"}
FF_HIGH_HOT = dict(FF_LOW_HOT, name="ff_high_hot", vdd=1.32)
SS_LOW_HOT = {"name": "ss_low_hot", "process": "ss", "vdd": 1.08, "temp": 105, "res": "wcs", "cap": "wcs", "hbt": "wcs"}

ROWS = {
    "read_margin": {"figure": "read_margin.snm_mv", "min": 60, "unit": "mV", "corners": ["ss", "ff", "sf"],
                    "at": {"vdd": 1.08, "temp": [-40, 105]}, "samples": 30, "statistic": "3sigma"},
    "leakage": {"figure": "leakage.leakage_per_bit_na", "max": 5, "unit": "nA", "corners": ["ff"], "at": {"temp": 105}},
    "leakage_state": {"figure": "leakage.state_errors", "max": 0},
    "replica_margin": {"figure": "replica.rbl_ratio", "min": 1.5},
    "proc_precharge_back": {"figure": "control_proc.pre_back_ns", "max": 5, "unit": "ns"},
    "proc_window": {"figure": "control_proc.window_ns", "min": 1, "unit": "ns"},
}
CONFIG = {"own": [], "included": LOCKED_CORNERS, "benches": {}, "rows": ROWS, "drawn": {"alyra_cell", "alyra_column"}}

CELL = "* The cells of bench read_margin\n* alyra_cell, extracted by Magic\n.subckt alyra_cell wl q\n.ends\n"
CONTROL = "* The cells of bench control_proc\n* sg13g2_buf_1\n.subckt sg13g2_buf_1 X A VDD VSS\n.ends\n"


def make_run(tmp_path, bench, crossing, values, printout, returncode=0, cells=CELL, samples=2):
    run = crossings.Run(bench, tmp_path / bench / crossing["name"], [], "block", crossing)
    (run.folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},,configured' for row, where, value in values]
    (run.folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for sample in range(samples):
        folder = run.folder / "spec" / bench / f"point_{sample}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
        (folder / "run.sp").write_text("* run\n")
    run.output, run.returncode = printout, returncode
    return run


def margin_run(tmp_path, low=96.99, high=161.98, printed=None, temp=105.0):
    where = f"ff_low_hot temp={temp} vdd=1.08, 3sigma of 30 samples"
    printed = low if printed is None else printed
    printout = f"row read_margin, met: {printed} mV (at least 60) at {where}; 2 values from {low} to {high}\n"
    return make_run(tmp_path, "read_margin", FF_LOW_HOT, [("read_margin", where, low), ("read_margin", where, high)], printout)


# -----------------------------------------------------------------------------
# Crossings and repeated points
# -----------------------------------------------------------------------------

def test_crossings_at_the_range_ends_pass():
    crossings.check_crossings([FF_LOW_HOT, FF_HIGH_HOT, SS_LOW_HOT], LOCKED_CORNERS)


@pytest.mark.parametrize("wrong", [
    dict(FF_LOW_HOT, name="ff_mid", vdd=1.2),
    dict(FF_LOW_HOT, name="ff_warm", temp=27),
    dict(FF_LOW_HOT, name="ff_typ_passives", res="typ", cap="typ", hbt="typ"),
    dict(FF_LOW_HOT, name="ff_again"),
    dict(FF_HIGH_HOT),
    {"name": "no_process", "vdd": 1.08, "temp": 105},
])
def test_wrong_crossing_fails(wrong):
    with pytest.raises(crossings.InputError):
        crossings.check_crossings([FF_LOW_HOT, FF_HIGH_HOT, wrong], LOCKED_CORNERS)


def test_no_crossing_fails():
    with pytest.raises(crossings.InputError):
        crossings.check_crossings([], LOCKED_CORNERS)


def test_repeated_points_known_answer():
    locked = dict(CONFIG, own=LOCKED_CORNERS, included=[])
    found = crossings.repeats(locked, "read_margin", [FF_LOW_HOT, FF_HIGH_HOT, SS_LOW_HOT])
    assert [(row, corner, crossing["name"]) for row, corner, _, crossing in found] == [
        ("read_margin", "ss", "ss_low_hot"), ("read_margin", "ff", "ff_low_hot")]
    found = crossings.repeats(locked, "leakage", [FF_LOW_HOT, FF_HIGH_HOT, SS_LOW_HOT])
    assert [(row, corner, crossing["name"]) for row, corner, _, crossing in found] == [("leakage", "ff", "ff_high_hot")]
    assert crossings.repeats(locked, "control_proc", [FF_LOW_HOT, FF_HIGH_HOT, SS_LOW_HOT]) == []


# -----------------------------------------------------------------------------
# One run judged
# -----------------------------------------------------------------------------

def test_lower_limit_row_gives_mean_less_3_sigma(tmp_path):
    run = crossings.judge(margin_run(tmp_path), CONFIG)
    assert not run.error
    assert run.rows["read_margin"].worst[0] == pytest.approx(96.99, rel=1e-12)
    assert run.rows["read_margin"].margin == pytest.approx(36.99, rel=1e-9)
    assert run.cells == {"alyra_cell": "extracted"}


def test_swapped_ends_give_the_same_figure(tmp_path):
    run = crossings.judge(margin_run(tmp_path, low=161.98, high=96.99, printed=96.99), CONFIG)
    assert not run.error
    assert run.rows["read_margin"].worst[0] == pytest.approx(96.99, rel=1e-12)


def test_figure_unlike_the_printed_one_fails(tmp_path):
    run = crossings.judge(margin_run(tmp_path, printed=161.98), CONFIG)
    assert "not the printed" in run.error


def test_run_at_the_row_temperature_fails(tmp_path):
    # A row's own "at" left in place would move the run back to -40 C.
    run = crossings.judge(margin_run(tmp_path, temp=-40.0), CONFIG)
    assert "not at ff 1.08 V 105 C" in run.error


def test_run_without_samples_fails(tmp_path):
    where = "ff_low_hot temp=105.0 vdd=1.08"
    printout = f"row read_margin, met: 131.5 mV (at least 60) at {where}\n"
    run = crossings.judge(make_run(tmp_path, "read_margin", FF_LOW_HOT, [("read_margin", where, 131.5)], printout), CONFIG)
    assert "samples" in run.error


def test_cell_from_its_schematic_fails(tmp_path):
    run = margin_run(tmp_path)
    for path in run.folder.rglob("cells.spice"):
        path.write_text(CELL.replace(", extracted by Magic", ""))
    assert "without its extraction" in crossings.judge(run, CONFIG).error


def test_missing_row_fails(tmp_path):
    where = "ff_low_hot temp=105.0 vdd=1.08"
    printout = f"row leakage, met: 4.347 nA (at most 5) at {where}\n"
    run = make_run(tmp_path, "leakage", FF_LOW_HOT, [("leakage", where, 4.347)], printout, cells=CELL)
    assert "leakage_state was not printed" in crossings.judge(run, CONFIG).error


def test_row_with_no_figure_fails(tmp_path):
    where = "ff_low_hot temp=105.0 vdd=1.08"
    printout = ("row leakage, met: 4.347 nA (at most 5) at " + where + "\n"
                "row leakage_state, not measured: 1 of 1 runs gave no value\n")
    run = make_run(tmp_path, "leakage", FF_LOW_HOT, [("leakage", where, 4.347)], printout, returncode=1)
    assert "leakage_state has no figure" in crossings.judge(run, CONFIG).error


def test_missed_row_is_kept_as_a_miss(tmp_path):
    where = "ss_low_hot temp=105.0 vdd=1.08"
    printout = (f"row proc_window, met on the schematic: 2.57 ns (at least 1) at {where}\n"
                f"row proc_precharge_back, missed on the schematic: 5.093 ns (at most 5) at {where}\n")
    values = [("proc_window", where, 2.57), ("proc_precharge_back", where, 5.093)]
    run = crossings.judge(make_run(tmp_path, "control_proc", SS_LOW_HOT, values, printout, returncode=1, cells=CONTROL), CONFIG)
    assert not run.error
    assert [row.name for row in run.missed] == ["proc_precharge_back"]
    assert run.missed[0].margin == pytest.approx(-0.093, rel=1e-9)


def test_status_against_the_figure_fails(tmp_path):
    where = "ss_low_hot temp=105.0 vdd=1.08"
    printout = (f"row proc_window, met on the schematic: 2.57 ns (at least 1) at {where}\n"
                f"row proc_precharge_back, met on the schematic: 5.093 ns (at most 5) at {where}\n")
    values = [("proc_window", where, 2.57), ("proc_precharge_back", where, 5.093)]
    run = crossings.judge(make_run(tmp_path, "control_proc", SS_LOW_HOT, values, printout, cells=CONTROL), CONFIG)
    assert "with a margin of -0.093" in run.error


def test_failed_exit_with_every_row_met_fails(tmp_path):
    run = margin_run(tmp_path)
    run.returncode = 1
    assert "exited 1" in crossings.judge(run, CONFIG).error


def test_missing_values_table_fails(tmp_path):
    run = margin_run(tmp_path)
    (run.folder / "spec" / "values.csv").unlink()
    assert "no values table" in crossings.judge(run, CONFIG).error


# -----------------------------------------------------------------------------
# Agreement with the locked run, and the worst of a block
# -----------------------------------------------------------------------------

def locked_margin_run(tmp_path, low, high):
    where = "ff temp=105 vdd=1.08, 3sigma of 30 samples"
    cold = "ff temp=-40 vdd=1.08, 3sigma of 30 samples"
    run = crossings.Run("read_margin", tmp_path / "locked", [])
    (run.folder / "spec").mkdir(parents=True)
    (run.folder / "spec" / "values.csv").write_text(
        f'row,where,value,unit,netlist\nread_margin,"{cold}",170.0,mV,configured\nread_margin,"{cold}",219.8,mV,configured\n'
        f'read_margin,"{where}",{low},mV,configured\nread_margin,"{where}",{high},mV,configured\n')
    run.output = f"row read_margin, met: {min(low, 170.0)} mV (at least 60) at ff\n"
    return crossings.judge(run, CONFIG)


def test_agreement_known_answer(tmp_path):
    repeat = crossings.judge(margin_run(tmp_path / "crossing"), CONFIG)
    locked = locked_margin_run(tmp_path, 96.99, 161.98)
    found = [("read_margin", "ff", {"vdd": 1.08, "temp": 105}, FF_LOW_HOT)]
    lines = crossings.agreement({"read_margin": found}, {"read_margin": locked}, {("read_margin", "ff_low_hot"): repeat})
    assert len(lines) == 1
    assert lines[0][4] == pytest.approx(96.99, rel=1e-12) and lines[0][5] == pytest.approx(96.99, rel=1e-12)


def test_disagreement_fails(tmp_path):
    repeat = crossings.judge(margin_run(tmp_path / "crossing"), CONFIG)
    locked = locked_margin_run(tmp_path, 105.67, 157.57)
    found = [("read_margin", "ff", {"vdd": 1.08, "temp": 105}, FF_LOW_HOT)]
    with pytest.raises(ResultError):
        crossings.agreement({"read_margin": found}, {"read_margin": locked}, {("read_margin", "ff_low_hot"): repeat})


def judged_row(name, value, minimum=None, maximum=None):
    row = crossings.Row(name, f"bench.{name}", "", minimum, maximum, 0, "worst")
    row.worst = (value, "where")
    return (None, row)


@pytest.mark.parametrize("order", [1, -1])
def test_block_worst_in_either_order(order):
    found = [judged_row("pre_back", 4.6, maximum=5), judged_row("window", 1.42, minimum=1), judged_row("gap", 0.2, minimum=0.01)]
    assert crossings.block_worst(found[::order])[1].name == "pre_back"


def test_block_worst_takes_a_miss_first():
    found = [judged_row("pre_back", 5.093, maximum=5), judged_row("errors", 0, maximum=0), judged_row("window", 1.01, minimum=1)]
    assert crossings.block_worst(found)[1].name == "pre_back"


def test_block_worst_leaves_met_counts_out():
    found = [judged_row("errors", 0, maximum=0), judged_row("window", 1.9, minimum=1)]
    assert crossings.block_worst(found)[1].name == "window"
    assert crossings.block_worst([judged_row("errors", 0, maximum=0)])[1].name == "errors"
    assert crossings.block_worst([judged_row("errors", 2, maximum=0), judged_row("window", 0.9, minimum=1)])[1].name == "errors"


def test_block_worst_leaves_met_flags_out():
    found = [judged_row("power_up_recovered", 1, minimum=1), judged_row("capture_on", 3.16, maximum=4)]
    assert crossings.block_worst(found)[1].name == "capture_on"
    found = [judged_row("power_up_recovered", 0, minimum=1), judged_row("capture_on", 3.16, maximum=4)]
    assert crossings.block_worst(found)[1].name == "power_up_recovered"


def test_whole_number_timing_is_not_a_count():
    assert not crossings.is_count(judged_row("pre_back", 4.975, maximum=5)[1])
    assert crossings.is_count(judged_row("errors", 0, maximum=0)[1])


def test_block_worst_of_nothing_fails():
    with pytest.raises(ResultError):
        crossings.block_worst([])
