# =============================================================================
# test_kit_inputs.py    macro inputs from kit registers
# =============================================================================

import numpy as np
import pytest

from alyra import kit_inputs as kit
from alyra import sequences as seq
from alyra.waves import WaveError

from synthetic import ideal, ramp, write_wrdata


def with_pins(cycles, delay=0.3e-9, delays=None):
    """Ideal macro waveforms with every input moving delay after its edge,
    or the delay that delays gives for its pin."""
    time, waves = ideal(cycles)
    vdd = waves["vdd"][0]
    levels = seq._bits(cycles)
    for pin in kit.PROC_PINS + kit.DP_PINS:
        delay_of_pin = (delays or {}).get(pin, delay)
        values = np.zeros_like(time)
        level = 0
        for index, wanted in enumerate(levels[pin]):
            if wanted != level:
                values = values + ramp(time, seq.edge_time(index - 1) + delay_of_pin, 0, (wanted - level) * vdd)
                level = wanted
        waves[pin] = values
    return time, waves


def test_sequence_reads_every_word_back_on_both_ports():
    expected = seq.expected_reads(kit.cycles())
    assert expected[3][0].word == 0xA5C and expected[3][1].word == 0x5A3
    assert expected[5][0].word == 0x5A3 and expected[5][1].word == 0x3C9
    assert expected[7][1].word == 0x6B4 and expected[7][0].word == 0x5A3
    assert kit.cycles()[0] == seq.Cycle(0, 0, 0, 0, 0)


def test_each_write_is_followed_by_inputs_that_differ_in_every_bit_it_used():
    cycles = kit.cycles()
    for now, after in zip(cycles, cycles[1:]):
        if now.proc_write:
            assert now.proc_din ^ after.proc_din == seq.MASK
            assert now.proc_addr != after.proc_addr or not after.proc_en


def test_register_inputs_lead_the_sequence_by_one_cycle():
    text = kit.stimulus(kit.cycles())
    assert "v_proc_we stim_proc_we 0 pwl(" in text and "v_proc_clk src_proc_clk" in text
    assert "src_proc_din1 " not in text and "stim_proc_din10 " in text
    # proc_we is 1 for cycles 1 and 2 and 0 for cycle 3, so a register's input falls
    # half a cycle before edge 2.
    line = text.split("v_proc_we stim_proc_we 0 pwl(")[1].split("\n")[1]
    assert line.startswith("+ 0.0000n {vdd} 25.0000n {vdd} 25.1000n 0")


def test_stimulus_file_is_current():
    assert kit.STIMULUS.read_text() == kit.stimulus(kit.cycles())


def test_first_cycle_must_be_the_reset_state():
    with pytest.raises(ValueError):
        kit.stimulus([seq.write(1, 1, 0)] + kit.cycles()[1:])


def test_ideal_run_has_no_errors():
    cycles = kit.cycles()
    time, waves = with_pins(cycles)
    result = kit.figures(time, waves, cycles)
    assert result["bit_errors"] == 0
    assert result["checked_bits"] == 132
    assert result["input_launch_min_ns"] == pytest.approx(0.3, abs=0.002)


@pytest.mark.parametrize("early, late", [("proc_we", "dp_addr0"), ("dp_addr0", "proc_we")])
def test_launch_range_takes_the_earliest_and_latest_pin_in_either_order(early, late):
    cycles = kit.cycles()
    time, waves = with_pins(cycles, delays={early: 0.15e-9, late: 0.6e-9})
    result = kit.figures(time, waves, cycles)
    assert result["input_launch_min_ns"] == pytest.approx(0.15, abs=0.002)
    assert result["input_launch_max_ns"] == pytest.approx(0.6, abs=0.002)


def test_word_written_late_is_counted():
    cycles = kit.cycles()
    time, waves = with_pins(cycles)
    when = seq.sample_time(3)
    window = np.abs(time - when) < 0.3e-9
    waves["dp_dout0"] = np.where(window, waves["vdd"] - waves["dp_dout0"], waves["dp_dout0"])
    assert kit.figures(time, waves, cycles)["bit_errors"] == 1


def test_input_moving_before_the_edge_fails():
    cycles = kit.cycles()
    time, waves = with_pins(cycles, delay=-0.5e-9)
    with pytest.raises(WaveError):
        kit.figures(time, waves, cycles)


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    assert kit.main([str(tmp_path)]) == 1
    cycles = kit.cycles()
    time, waves = with_pins(cycles)
    del waves["proc_we"]
    write_wrdata(tmp_path / "waves.dat", time, waves)
    assert kit.main([str(tmp_path)]) == 1
    (tmp_path / "waves.dat").write_text(" time v(vdd)\n 0 1.2\n 1e-9 x\n")
    assert kit.main([str(tmp_path)]) == 1
    assert kit.main([]) == 2


def test_run_folder_is_read(tmp_path, capsys):
    cycles = kit.cycles()
    time, waves = with_pins(cycles)
    write_wrdata(tmp_path / "waves.dat", time, waves)
    assert kit.main([str(tmp_path)]) == 0
    assert "bit_errors = 0" in capsys.readouterr().out
