# =============================================================================
# test_energy_table.py    datasheet energy table from model_power figures
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "energy_table.py"
spec = importlib.util.spec_from_file_location("energy_table", SCRIPT)
energy_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy_table)

KEYS = [key for key, _, _ in energy_table.ROWS]


def log(values):
    return "\n".join(["* core seconds: proc_stages 60.0"] + [f"energy_{key}_fj = {value}" for key, value in values.items()]
                     + ["supply_power_mw = 0.33"])


def test_every_row_takes_its_own_figure_and_share():
    values = {key: 10.0 for key in KEYS}
    values["proc_clock"] = 10.0 * (len(KEYS) - 1)
    text = energy_table.table(energy_table.figures(log(values)))
    total = 20.0 * (len(KEYS) - 1)
    assert f"| {total:.0f} | 100% |" in text
    clock = next(line for line in text.splitlines() if "clock buffer and clock net, 19" in line)
    assert clock.endswith(f"| {10.0 * (len(KEYS) - 1):.0f} | 50.0% |")
    ties = next(line for line in text.splitlines() if line.startswith("| datapath control | tie cells"))
    assert ties.endswith(f"| 10 | {100 * 10 / total:.1f}% |")


def test_a_negative_rest_is_kept_with_its_sign():
    values = {key: 100.0 for key in KEYS}
    values["proc_control_loads"] = -0.5
    found = energy_table.figures(log(values))
    assert found["proc_control_loads"] == -0.5


def test_a_missing_figure_fails():
    values = {key: 1.0 for key in KEYS[1:]}
    with pytest.raises(ValueError, match="no figure for proc_clock"):
        energy_table.table(energy_table.figures(log(values)))


def test_an_unknown_figure_fails():
    values = {key: 1.0 for key in KEYS}
    values["proc_spare"] = 1.0
    with pytest.raises(ValueError, match="no row for proc_spare"):
        energy_table.table(energy_table.figures(log(values)))


def test_a_repeated_figure_fails():
    text = log({key: 1.0 for key in KEYS}) + "\nenergy_proc_clock_fj = 2.0"
    with pytest.raises(ValueError, match="printed twice"):
        energy_table.figures(text)


def test_an_unreadable_file_fails(tmp_path, capsys):
    assert energy_table.main([str(tmp_path / "none.log")]) == 1
    assert "energy_table" in capsys.readouterr().err


def test_the_rows_are_the_groups_and_blocks_that_model_power_prints():
    from alyra import energy
    printed = set()
    for port, setting in energy.PORTS.items():
        printed |= {f"{port}_{key}" for key, _ in energy.GROUPS[setting["subckt"]]}
        printed |= {f"{port}_{key}" for key in setting["blocks"]}
        printed.add(f"{port}_control_loads")
    assert printed == set(KEYS)
