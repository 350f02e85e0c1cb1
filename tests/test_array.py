# =============================================================================
# test_array.py    array core bench: stimulus and bit count
# =============================================================================

import numpy as np
import pytest

from alyra import array
from alyra.waves import WaveError

from synthetic import write_wrdata

STEP = 50e-12
DELAY = 2.5e-9
VDD = 1.2


def ideal_core(cycles=array.CYCLES, vdd=VDD):
    """(time, waves) of a core that returns exactly the expected words, each
    output moving DELAY after its cycle starts and holding between reads."""
    time = np.arange(0, array.run_end(cycles) + STEP / 2, STEP)
    waves = {"vdd": np.full_like(time, vdd)}
    for port in ("proc", "dp"):
        for bit in range(array.WORD_BITS):
            waves[f"{port}_dout{bit}"] = np.zeros_like(time)
    for read in array.expected_reads(cycles):
        start = array.START + read.cycle * array.PERIOD + DELAY
        for bit in range(array.WORD_BITS):
            level = vdd * ((read.word >> bit) & 1)
            waves[f"{read.port}_dout{bit}"][time >= start] = level
    return time, waves


# -----------------------------------------------------------------------------
# Sequence
# -----------------------------------------------------------------------------

def test_reads_cover_both_rows_on_both_ports():
    reads = array.expected_reads(array.CYCLES)
    rows = {(read.port, cycle.proc_row if read.port == "proc" else cycle.dp_row)
            for read in reads for cycle in [array.CYCLES[read.cycle]]}
    assert rows == {("proc", 0), ("proc", 15), ("dp", 0), ("dp", 15)}


def test_collision_checks_only_unchanged_bits():
    reads = array.expected_reads(array.CYCLES)
    collision = [read for read in reads if read.cycle == 3 and read.port == "dp"]
    assert len(collision) == 1
    assert collision[0].word == array.LAST_WORD
    assert collision[0].defined == array.MASK & ~(array.LAST_WORD ^ array.OVERWRITE)
    assert bin(collision[0].defined).count("1") == 6


def test_next_read_after_collision_returns_the_new_word():
    reads = array.expected_reads(array.CYCLES)
    after = [read for read in reads if read.cycle == 4]
    assert {read.port for read in after} == {"proc", "dp"}
    assert all(read.word == array.OVERWRITE and read.defined == array.MASK for read in after)


def test_checked_bits():
    assert array.checked_bits(array.CYCLES) == 7 * 12 + 6


def test_read_before_write_is_refused():
    with pytest.raises(ValueError):
        array.expected_reads([array.Cycle("read", 3, 0, None)])


def test_committed_stimulus_is_current():
    assert array.STIMULUS.read_text() == array.stimulus()


def test_stimulus_order_in_a_write_cycle():
    sources = array.stimulus_sources()
    begin = array.START

    def level(name, when):
        points = [level for moment, level in sources[name] if moment <= when]
        return points[-1]

    # precharge off, then the window, then capture inside it, then precharge on
    assert level("pre_p_b", begin + 0.2e-9) == 0
    assert level("pre_p_b", begin + 0.6e-9) == 1
    assert level("penable", begin + 0.6e-9) == 0
    assert level("penable", begin + 2e-9) == 1
    assert level("write", begin + 2e-9) == 1
    assert level("read", begin + 2e-9) == 0
    assert level("penable", begin + 4e-9) == 0
    assert level("pre_p_b", begin + 4e-9) == 1
    assert level("pre_p_b", begin + 5e-9) == 0
    # datapath idle in cycle 0, reading row 0 in cycle 1
    assert level("denable", begin + 2e-9) == 0
    second = begin + array.PERIOD
    assert level("denable", second + 2e-9) == 1
    assert level("capture", second + 3.1e-9) == 1
    assert level("capture", second + 3.4e-9) == 0
    assert array.CAPTURE_RISE > array.WINDOW_OPEN and array.CAPTURE_FALL < array.WINDOW_CLOSE
    assert array.PRECHARGE_ON > array.WINDOW_CLOSE + 0.5e-9


def test_stimulus_din_carries_the_written_word():
    sources = array.stimulus_sources()
    when = array.START + 3 * array.PERIOD + 1e-9
    word = 0
    for bit in range(array.WORD_BITS):
        levels = [level for moment, level in sources[f"din{bit}"] if moment <= when]
        word |= levels[-1] << bit
    assert word == array.OVERWRITE


# -----------------------------------------------------------------------------
# Bit count
# -----------------------------------------------------------------------------

def test_ideal_core_has_no_errors():
    time, waves = ideal_core()
    assert array.bit_errors(time, waves) == []


def test_one_flipped_bit_is_one_error():
    time, waves = ideal_core()
    when = array.sample_time(4)
    flipped = waves["dp_dout6"].copy()
    near = np.abs(time - when) < 0.2e-9
    flipped[near] = VDD - flipped[near]
    waves["dp_dout6"] = flipped
    assert array.bit_errors(time, waves) == [(4, "dp", 6, (array.OVERWRITE >> 6) & 1, 1 - ((array.OVERWRITE >> 6) & 1))]


def test_changed_bit_in_collision_is_not_counted_but_unchanged_one_is():
    changed = (array.LAST_WORD ^ array.OVERWRITE).bit_length() - 1
    unchanged = next(bit for bit in range(12) if not ((array.LAST_WORD ^ array.OVERWRITE) >> bit) & 1)
    for bit, count in ((changed, 0), (unchanged, 1)):
        time, waves = ideal_core()
        near = np.abs(time - array.sample_time(3)) < 0.2e-9
        values = waves[f"dp_dout{bit}"].copy()
        values[near] = VDD - values[near]
        waves[f"dp_dout{bit}"] = values
        assert len(array.bit_errors(time, waves)) == count


def test_swapped_bits_are_caught():
    time, waves = ideal_core()
    waves["proc_dout0"], waves["proc_dout1"] = waves["proc_dout1"], waves["proc_dout0"]
    errors = array.bit_errors(time, waves)
    assert errors
    assert {bit for _, port, bit, *_ in errors} == {0, 1}


def test_swapped_ports_are_caught():
    time, waves = ideal_core()
    for bit in range(12):
        waves[f"proc_dout{bit}"], waves[f"dp_dout{bit}"] = waves[f"dp_dout{bit}"], waves[f"proc_dout{bit}"]
    assert array.bit_errors(time, waves)


def test_late_output_is_caught():
    # every output one cycle late reads the previous word at each sample
    time, waves = ideal_core()
    shift = int(round(array.PERIOD / STEP))
    for name in waves:
        if name != "vdd":
            waves[name] = np.concatenate([np.zeros(shift), waves[name][:-shift]])
    assert len(array.bit_errors(time, waves)) > 10


def test_half_level_is_an_undecided_error():
    time, waves = ideal_core()
    waves["proc_dout5"] = np.full_like(time, VDD / 2)
    errors = array.bit_errors(time, waves)
    assert len(errors) == 3
    assert all(seen is None for *_, seen in errors)


def test_levels_scale_with_the_supply():
    time, waves = ideal_core(vdd=1.32)
    assert array.bit_errors(time, waves) == []
    time, waves = ideal_core(vdd=1.08)
    waves["vdd"] = np.full_like(time, 2.4)
    with pytest.raises(WaveError):
        array.bit_errors(time, waves)


def test_short_run_fails():
    time, waves = ideal_core()
    keep = time < array.sample_time(5) - 1e-9
    with pytest.raises(WaveError):
        array.bit_errors(time[keep], {name: values[keep] for name, values in waves.items()})


def test_missing_output_fails():
    time, waves = ideal_core()
    del waves["dp_dout11"]
    with pytest.raises(WaveError):
        array.bit_errors(time, waves)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_main_prints_the_figures(tmp_path, capsys):
    time, waves = ideal_core()
    write_wrdata(tmp_path / "waves.dat", time, waves)
    assert array.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert "checked_bits = 90" in out


def test_main_counts_a_wrong_bit(tmp_path, capsys):
    time, waves = ideal_core()
    waves["proc_dout2"] = VDD - waves["proc_dout2"]
    write_wrdata(tmp_path / "waves.dat", time, waves)
    assert array.main([str(tmp_path)]) == 0
    assert "bit_errors = 3" in capsys.readouterr().out


def test_missing_waves_file_fails(tmp_path):
    assert array.main([str(tmp_path)]) == 1


def test_garbled_waves_file_fails(tmp_path):
    time, waves = ideal_core()
    write_wrdata(tmp_path / "waves.dat", time, waves)
    text = (tmp_path / "waves.dat").read_text().split("\n")
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "waves.dat").write_text("\n".join(text))
    assert array.main([str(tmp_path)]) == 1


def test_truncated_waves_file_fails(tmp_path):
    time, waves = ideal_core()
    write_wrdata(tmp_path / "waves.dat", time, waves)
    text = (tmp_path / "waves.dat").read_text().split("\n")
    (tmp_path / "waves.dat").write_text("\n".join(text[:200]))
    assert array.main([str(tmp_path)]) == 1


def test_usage_without_folder():
    assert array.main([]) == 2
