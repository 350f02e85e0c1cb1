# =============================================================================
# test_corner_table.py    datasheet corner table from signoff values
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "corner_table.py"
spec = importlib.util.spec_from_file_location("corner_table", SCRIPT)
corner_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corner_table)

LIMITS = '''
[[spec]]
name = "read_margin"
min  = 60
unit = "mV"

[[spec]]
name = "leakage"
max  = 5
unit = "nA"
'''

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return corner_table.read_limits([path])


def table(tmp_path, limits, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return corner_table.read_values(path, limits)


@pytest.mark.parametrize("first, second", [(105.7, 157.6), (157.6, 105.7)])
def test_a_minimum_row_keeps_its_lower_value(tmp_path, limits, first, second):
    body = (f'read_margin,"ff temp=105 vdd=1.08, 3sigma of 30 samples",{first},mV,configured\n'
            f'read_margin,"ff temp=105 vdd=1.08, 3sigma of 30 samples",{second},mV,configured\n')
    assert table(tmp_path, limits, body) == {"read_margin": {"ff": {"temp=105 vdd=1.08": 105.7}}}


@pytest.mark.parametrize("first, second", [(4.35, 2.1), (2.1, 4.35)])
def test_a_maximum_row_keeps_its_higher_value(tmp_path, limits, first, second):
    body = f"leakage,ff temp=105,{first},nA,schematic\nleakage,ff temp=105,{second},nA,schematic\n"
    assert table(tmp_path, limits, body)["leakage"]["ff"]["temp=105"] == 4.35


def test_points_and_corners_fall_in_their_own_columns(tmp_path, limits):
    body = ('read_margin,"tt temp=-40 vdd=1.08, 3sigma of 30 samples",197.8,mV,configured\n'
            'read_margin,"ss temp=105 vdd=1.08, 3sigma of 30 samples",182.5,mV,configured\n'
            "leakage,ff temp=105,4.347,nA,schematic\n")
    text = corner_table.markdown(table(tmp_path, limits, body), limits)
    lines = text.splitlines()
    assert lines[0] == "| Row | Limit | tt | ss | ff | sf | fs |"
    assert lines[2] == "| read_margin | at least 60 mV | 197.8 (-40 C) | 182.5 (105 C) |  |  |  |"
    assert lines[3] == "| leakage | at most 5 nA |  |  | 4.347 (105 C) |  |  |"


def test_a_supply_other_than_the_margin_rows_is_shown():
    assert corner_table.label("temp=0 vdd=0.96") == "0.96 V, 0 C"
    assert corner_table.label("temp=-40 vdd=1.08") == "-40 C"


@pytest.mark.parametrize("body", [
    "leakage,ff temp=105,four,nA,schematic\n",
    "leakage,ff temp=105,4.3,nA\n",
    "leakage,xx temp=105,4.3,nA,schematic\n",
    "power,tt,0.37,mW,schematic\n",
    "leakage,ff temp=105,nan,nA,schematic\n",
    "",
])
def test_garbled_values_fail(tmp_path, limits, body):
    with pytest.raises(corner_table.TableError):
        table(tmp_path, limits, body)


def test_a_missing_file_fails(tmp_path, limits):
    with pytest.raises(corner_table.TableError):
        corner_table.read_values(tmp_path / "absent.csv", limits)
    assert corner_table.main([str(tmp_path / "absent.csv"), str(tmp_path / "absent.toml")]) == 1
