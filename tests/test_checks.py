# =============================================================================
# test_checks.py    macro bench figures on ideal waveforms
# =============================================================================

import numpy as np
import pytest

from alyra import bench, checks
from alyra import sequences as seq
from alyra.waves import WaveError

from synthetic import OUTPUT_DELAY, WL_FALL, ideal, ramp, write_wrdata


def test_ideal_pattern_has_no_errors():
    cycles = seq.pattern_cycles()
    time, waves = ideal(cycles)
    assert checks.read_errors(time, waves, cycles) == []
    assert checks.checked_bits(cycles) > 1000


def test_one_flipped_bit_is_one_error():
    cycles = seq.pattern_cycles()
    time, waves = ideal(cycles)
    when = seq.sample_time(20)
    waves["dp_dout3"] = waves["dp_dout3"] + np.where(np.abs(time - when) < 0.2e-9, 1.2 - 2 * waves["dp_dout3"], 0)
    errors = checks.read_errors(time, waves, cycles)
    assert len(errors) == 1
    assert errors[0][:3] == (20, "dp", 3)


def test_half_level_is_an_undecided_error():
    cycles = seq.pattern_cycles()
    time, waves = ideal(cycles)
    waves["proc_dout7"] = np.full_like(time, 0.6)
    errors = checks.read_errors(time, waves, cycles)
    assert errors and all(seen is None for *_, seen in errors)


def test_swapped_output_bits_are_caught():
    cycles = seq.pattern_cycles()
    time, waves = ideal(cycles)
    waves["dp_dout0"], waves["dp_dout1"] = waves["dp_dout1"], waves["dp_dout0"]
    assert len(checks.read_errors(time, waves, cycles)) > 0


def test_short_run_raises():
    cycles = seq.pattern_cycles()
    time, waves = ideal(cycles[:10])
    with pytest.raises(WaveError):
        checks.read_errors(time, waves, cycles)


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_unselected_peak_picks_worst_in_either_order(first, second):
    cycles = seq.decoder_cycles()
    time, waves = ideal(cycles)
    start = seq.edge_time(3)
    waves["xdut.wl9"] = waves["xdut.wl9"] + ramp(time, start + 1e-9, 0, first * 1.2) - ramp(time, start + 2e-9, 0, first * 1.2)
    waves["xdut.rwl12"] = waves["xdut.rwl12"] + ramp(time, start + 1e-9, 0, second * 1.2) - ramp(time, start + 2e-9, 0, second * 1.2)
    assert checks.unselected_peak(time, waves, cycles) == pytest.approx(max(first, second), abs=1e-6)


def test_selected_lines_are_not_glitches():
    cycles = seq.decoder_cycles()
    time, waves = ideal(cycles)
    assert checks.unselected_peak(time, waves, cycles) == pytest.approx(0, abs=1e-9)


def test_access_time_is_worst_bit_and_edge():
    cycles = seq.access_cycles()
    delays = {3: 1.3e-9, 7: 2.6e-9}
    time, waves = ideal(cycles, access=lambda index, bit: delays.get(bit, OUTPUT_DELAY))
    found = checks.access_times(time, waves, cycles)
    worst = max(delay for *_, delay in found)
    clock_mid = 25e-12
    assert worst == pytest.approx(2.6e-9 + 25e-12 - clock_mid, abs=15e-12)
    assert min(delay for *_, delay in found) == pytest.approx(1.3e-9, abs=15e-12)


def test_access_with_swapped_edge_raises():
    cycles = seq.access_cycles()
    time, waves = ideal(cycles)
    waves["dp_dout2"] = 1.2 - waves["dp_dout2"]
    with pytest.raises(WaveError):
        checks.access_times(time, waves, cycles)


def test_precharge_gap_is_measured_from_word_line_low():
    cycles = seq.order_cycles()
    time, waves = ideal(cycles)
    gaps = checks.precharge_gaps(time, waves, cycles, checks.wordline, lambda c: c.proc_addr, "xdut.pre_p_b")
    # word line crosses 10% at 3 ns + 45 ps, the gate crosses 90% at 3.6 ns + 5 ps
    assert np.all(np.abs(gaps - (0.6e-9 + 5e-12 - 45e-12)) < 12e-12)


def test_precharge_before_word_line_low_is_negative():
    cycles = seq.order_cycles()
    time, waves = ideal(cycles)
    start = seq.edge_time(4)
    waves["xdut.pre_p_b"] = waves["xdut.pre_p_b"] + ramp(time, start + 2e-9, 0, -1.2) - ramp(time, start + WL_FALL + 0.6e-9, 0, -1.2)
    gaps = checks.precharge_gaps(time, waves, cycles, checks.wordline, lambda c: c.proc_addr, "xdut.pre_p_b")
    assert np.min(gaps) < 0


def test_output_changes_counts_a_double_toggle():
    cycles = seq.order_cycles()
    time, waves = ideal(cycles)
    assert checks.output_changes(time, waves, cycles) == 1
    start = seq.edge_time(5)
    inside = (time > start + 1e-9) & (time < start + 1.5e-9)
    waves["dp_dout4"] = np.where(inside, 1.2 - waves["dp_dout4"], waves["dp_dout4"])
    assert checks.output_changes(time, waves, cycles) == 3


@pytest.mark.parametrize("column, side, dip", [(3, "bl", 0.03), (10, "blb", 0.08)])
def test_droop_is_lowest_bitline_before_word_line(column, side, dip):
    cycles = seq.order_cycles()
    time, waves = ideal(cycles)
    start = seq.edge_time(2)
    name = f"xdut.xcolumn{column}.{side}"
    waves[name] = waves[name] - ramp(time, start + 0.2e-9, 0, dip) + ramp(time, start + 0.6e-9, 0, dip)
    waves["xdut.xcolumn0.blb"] = waves["xdut.xcolumn0.blb"] - ramp(time, start + 2e-9, 0, 0.5) + ramp(time, start + 2.5e-9, 0, 0.5)
    assert checks.read_after_write_droop(time, waves, cycles) == pytest.approx(dip, abs=1e-6)


def test_bench_prints_figures(tmp_path, capsys):
    cycles = seq.pattern_cycles()
    time, waves = ideal(cycles, hierarchy=checks.CORE)
    write_wrdata(tmp_path / "waves.dat", time[::5], {k: v[::5] for k, v in waves.items()})
    assert bench.main(["pattern", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out


def test_bench_fails_on_missing_signal(tmp_path):
    cycles = seq.pattern_cycles()
    time, waves = ideal(cycles, hierarchy=checks.CORE)
    del waves["xdut.xcore.rwl7"]
    write_wrdata(tmp_path / "waves.dat", time[::5], {k: v[::5] for k, v in waves.items()})
    assert bench.main(["pattern", str(tmp_path)]) == 1


@pytest.mark.parametrize("name", ["pattern", "access"])
def test_whole_array_bench_fails_on_periphery_word_lines(tmp_path, name):
    cycles = seq.SEQUENCES[name]()
    time, waves = ideal(cycles)
    write_wrdata(tmp_path / "waves.dat", time[::5], {k: v[::5] for k, v in waves.items()})
    assert bench.main([name, str(tmp_path)]) == 1


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_pattern_bench_reads_the_core_word_lines(tmp_path, capsys, first, second):
    cycles = seq.pattern_cycles()
    time, waves = ideal(cycles, hierarchy=checks.CORE)
    start = seq.edge_time(3)
    proc_row, dp_row = seq.selected_lines(cycles[3])
    wl, rwl = f"xdut.xcore.wl{(proc_row or 0) + 1}", f"xdut.xcore.rwl{(dp_row or 0) + 1}"
    waves[wl] = waves[wl] + ramp(time, start + 1e-9, 0, first * 1.2) - ramp(time, start + 2e-9, 0, first * 1.2)
    waves[rwl] = waves[rwl] + ramp(time, start + 1e-9, 0, second * 1.2) - ramp(time, start + 2e-9, 0, second * 1.2)
    write_wrdata(tmp_path / "waves.dat", time, waves)
    assert bench.main(["pattern", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"unselected_wl_peak = {max(first, second):g}" in out


def test_bench_fails_without_file(tmp_path):
    assert bench.main(["pattern", str(tmp_path)]) == 1


def test_crossed_rows_fail_the_pattern():
    cycles = seq.pattern_cycles()
    time, waves = ideal(cycles)
    assert checks.read_errors(time, waves, cycles) == []
    crossed = [seq.Cycle(c.proc_en, c.proc_we, {3: 5, 5: 3}.get(c.proc_addr, c.proc_addr), c.proc_din, c.dp_addr) for c in cycles]
    time, waves = ideal(crossed)
    assert len(checks.read_errors(time, waves, cycles)) > 0


def test_capture_to_precharge_gap_and_its_worst():
    cycles = seq.access_cycles()
    time, waves = ideal(cycles)
    # capture falls at 2.6 ns + 25 ps, the gate crosses 90% at 3.6 ns + 5 ps
    assert checks.capture_to_precharge(time, waves, cycles) == pytest.approx(0.98e-9, abs=12e-12)
    start = seq.edge_time(3)
    inside = (time > start + 2.6e-9) & (time < start + 3.2e-9)
    waves["xdut.capture"] = np.where(inside, 1.2, waves["xdut.capture"])
    assert checks.capture_to_precharge(time, waves, cycles) == pytest.approx(0.4e-9, abs=15e-12)


def test_capture_that_never_closes_raises():
    cycles = seq.access_cycles()
    time, waves = ideal(cycles)
    waves["xdut.capture"] = np.zeros_like(time)
    with pytest.raises(WaveError):
        checks.capture_to_precharge(time, waves, cycles)


def test_pulse_widths_of_the_window():
    cycles = seq.access_cycles()
    time, waves = ideal(cycles)
    widths = checks.pulse_widths(time, waves["xdut.denable"], 0.6)
    assert len(widths) == len(cycles)
    assert np.allclose(widths, 2.0e-9, atol=12e-12)


def test_access_bench_prints_figures(tmp_path, capsys):
    cycles = seq.access_cycles()
    time, waves = ideal(cycles, access=lambda index, bit: 1.5e-9 if bit == 4 else OUTPUT_DELAY, hierarchy=checks.CORE)
    write_wrdata(tmp_path / "waves.dat", time, waves)
    assert bench.main(["access", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "dp_access_ns = 2" in out and "dp_access_fastest_ns = 1.5" in out


# -----------------------------------------------------------------------------
# One drawn column
# -----------------------------------------------------------------------------

def one_column(waves, bit=0):
    """Only the signals that a bench with one drawn column writes."""
    kept = {}
    for name, values in waves.items():
        if name.startswith(("proc_dout", "dp_dout")) and not name.endswith(f"dout{bit}"):
            continue
        if ".xcolumn" in name and f".xcolumn{bit}." not in name:
            continue
        kept[name] = values
    return kept


def test_read_errors_of_chosen_bits_only():
    cycles = seq.order_cycles()
    time, waves = ideal(cycles)
    waves = one_column(waves)
    assert checks.read_errors(time, waves, cycles, (0,)) == []
    when = seq.sample_time(5)
    waves["dp_dout0"] = np.where(np.abs(time - when) < 0.2e-9, 1.2 - waves["dp_dout0"], waves["dp_dout0"])
    assert [error[:3] for error in checks.read_errors(time, waves, cycles, (0,))] == [(5, "dp", 0)]


def test_read_errors_need_the_chosen_bit():
    cycles = seq.order_cycles()
    time, waves = ideal(cycles)
    del waves["proc_dout0"]
    with pytest.raises(WaveError):
        checks.read_errors(time, waves, cycles, (0,))


@pytest.mark.parametrize("check", [checks.read_errors, checks.output_changes])
def test_no_bits_raise(check):
    cycles = seq.order_cycles()
    time, waves = ideal(cycles)
    with pytest.raises(WaveError):
        check(time, waves, cycles, ())


def test_output_changes_of_chosen_bits_only():
    cycles = seq.order_cycles()
    time, waves = ideal(cycles)
    start = seq.edge_time(5)
    inside = (time > start + 1e-9) & (time < start + 1.5e-9)
    waves["dp_dout4"] = np.where(inside, 1.2 - waves["dp_dout4"], waves["dp_dout4"])
    assert checks.output_changes(time, waves, cycles, (0,)) == 1
    waves["proc_dout0"] = np.where(inside, 1.2 - waves["proc_dout0"], waves["proc_dout0"])
    assert checks.output_changes(time, one_column(waves), cycles, (0,)) == 2


@pytest.mark.parametrize("first, second", [(0.03, 0.08), (0.08, 0.03)])
def test_droop_of_one_column_picks_worst_in_either_order(first, second):
    cycles = seq.order_cycles()
    time, waves = ideal(cycles)
    waves = one_column(waves)
    for index, dip, side in ((2, first, "bl"), (4, second, "blb")):
        start = seq.edge_time(index)
        name = f"xdut.xcolumn0.{side}"
        waves[name] = waves[name] - ramp(time, start + 0.2e-9, 0, dip) + ramp(time, start + 0.6e-9, 0, dip)
    assert checks.read_after_write_droop(time, waves, cycles, (0,)) == pytest.approx(0.08, abs=1e-6)


def test_droop_after_the_word_line_rises_is_not_counted():
    cycles = seq.order_cycles()
    time, waves = ideal(cycles)
    start = seq.edge_time(2)
    waves["xdut.xcolumn0.bl"] = waves["xdut.xcolumn0.bl"] - ramp(time, start + 1.5e-9, 0, 0.4) + ramp(time, start + 3e-9, 0, 0.4)
    assert checks.read_after_write_droop(time, one_column(waves), cycles, (0,)) == pytest.approx(0, abs=1e-9)


def test_order_bench_prints_figures_of_one_column(tmp_path, capsys):
    cycles = seq.order_cycles()
    time, waves = ideal(cycles)
    start = seq.edge_time(6)
    waves["xdut.xcolumn0.blb"] = waves["xdut.xcolumn0.blb"] - ramp(time, start + 0.2e-9, 0, 0.012) + ramp(time, start + 0.6e-9, 0, 0.012)
    write_wrdata(tmp_path / "waves.dat", time, one_column(waves))
    assert bench.main(["order", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "output_changes = 1" in out and "read_errors = 0" in out
    assert "bitline_droop_mv = 12" in out
    # wl below 10% at 3 ns + 45 ps, precharge gate below 90% at 3.6 ns + 5 ps
    assert "wl_low_to_precharge_ns = 0.56" in out


def test_order_bench_fails_without_the_column(tmp_path):
    cycles = seq.order_cycles()
    time, waves = ideal(cycles)
    waves = one_column(waves)
    del waves["xdut.xcolumn0.bl"]
    write_wrdata(tmp_path / "waves.dat", time, waves)
    assert bench.main(["order", str(tmp_path)]) == 1
