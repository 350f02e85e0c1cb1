# =============================================================================
# test_sim_results.py    signoff sim printouts, values tables and netlists
# =============================================================================

import numpy as np
import pytest

from alyra import sim_results as results
from alyra.sim_results import ResultError

PRINTOUT = """read_margin ff_low_hot temp=105.0 vdd=1.08 mismatch: snm_mv=112.94..149.5(sigma 8.65)
row read_margin, met: 105.6669 mV (at least 60) at ff_low_hot temp=105.0 vdd=1.08, 3sigma of 30 samples; 2 values from 105.67 to 157.57
row proc_precharge_back, missed on the schematic: 5.09321 ns (at most 5) at ss_low_hot temp=105.0 vdd=1.08
row leakage_state, met on the schematic: 0 (at most 0) at ff_high_hot temp=105.0 vdd=1.32
Not a sign-off. Configured netlists; runs in build/crossings/read_margin/ff_low_hot/spec
"""

VALUES = """row,where,value,unit,netlist
read_margin,"ff temp=105 vdd=1.08, 3sigma of 30 samples",96.98559109342725,mV,schematic
read_margin,"ff temp=105 vdd=1.08, 3sigma of 30 samples",161.97907557323944,mV,schematic
leakage,ff temp=105,4.347,nA,configured
"""

CELLS = """* The cells of bench replica
* alyra_column, extracted by Magic
.subckt alyra_column rbl vdd vss
X0 rbl a vss vss sg13_lv_nmos w=0.3u l=0.13u
C0 rbl vss 1.5f
.ends
* sg13g2_buf_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends
* alyra_replica
.subckt alyra_replica rwl_replica pre_d_b rbl done vdd vss
XM4 rbl rwl_replica stack1 vss sg13_lv_nmos w=0.3u l=0.13u
.ends
"""

DECK = """* replica.sp    replica read time against a slow cell
.subckt alyra_row_decoder a y vdd vss
.ends
xcol rbl vdd 0 alyra_column
"""


# -----------------------------------------------------------------------------
# Printed rows
# -----------------------------------------------------------------------------

def test_printed_rows_known_answer():
    rows = results.printed_rows(PRINTOUT)
    assert set(rows) == {"read_margin", "proc_precharge_back", "leakage_state"}
    assert rows["proc_precharge_back"][0] == "missed on the schematic"
    assert results.printed_worst(rows["read_margin"][1]) == pytest.approx(105.6669, rel=1e-9)
    assert results.printed_worst(rows["proc_precharge_back"][1]) == pytest.approx(5.09321, rel=1e-9)
    assert results.printed_worst(rows["leakage_state"][1]) == 0


def test_printed_negative_and_exponent():
    assert results.printed_worst("-1.25e-3 V (at least 0) at tt") == pytest.approx(-1.25e-3, rel=1e-9)


@pytest.mark.parametrize("rest", ["mV 105 (at least 60)", "", "there is no bench foo", "1.2.3 ns (at most 5)"])
def test_garbled_worst_fails(rest):
    with pytest.raises(ResultError):
        results.printed_worst(rest)


def test_row_printed_twice_fails():
    line = "row leakage, met: 4.3 nA (at most 5) at ff\n"
    with pytest.raises(ResultError):
        results.printed_rows(line + line)


def test_unknown_status_fails():
    with pytest.raises(ResultError):
        results.printed_rows("row leakage, passed: 4.3 nA (at most 5) at ff\n")


# -----------------------------------------------------------------------------
# values.csv
# -----------------------------------------------------------------------------

def test_values_keep_both_ends_of_3sigma(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = results.read_values(path)
    assert [value for value, _ in values["read_margin"]] == pytest.approx([96.98559109342725, 161.97907557323944], rel=1e-12)
    assert values["leakage"] == [(pytest.approx(4.347, rel=1e-12), "ff temp=105")]


def test_missing_values_fail(tmp_path):
    with pytest.raises(ResultError):
        results.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    VALUES.replace("4.347", "n/a"),
    VALUES.replace("4.347", ""),
    VALUES.replace("4.347", "nan"),
    VALUES.replace("row,where,value", "name,where,figure"),
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ResultError):
        results.read_values(path)


def test_where_known_answer():
    corner, conditions, statistic, samples = results.parse_where("ff_low_hot temp=105.0 vdd=1.08, 3sigma of 30 samples")
    assert corner == "ff_low_hot"
    assert conditions == {"temp": pytest.approx(105.0), "vdd": pytest.approx(1.08)}
    assert (statistic, samples) == ("3sigma", 30)
    assert results.parse_where("ss temp=-40") == ("ss", {"temp": -40.0}, None, None)
    assert results.parse_where("fs") == ("fs", {}, None, None)


@pytest.mark.parametrize("text", ["", "temp=105 vdd=1.08", "ff temp=hot", "ff temp", "ff temp=105, 3sigma of some samples"])
def test_garbled_where_fails(text):
    with pytest.raises(ResultError):
        results.parse_where(text)


# -----------------------------------------------------------------------------
# Worst value
# -----------------------------------------------------------------------------

LOW, HIGH = (96.99, "mean - 3 sigma"), (161.98, "mean + 3 sigma")


@pytest.mark.parametrize("pairs", [[LOW, HIGH], [HIGH, LOW]])
def test_lower_limit_takes_the_low_end_in_either_order(pairs):
    # The last line of a row is its mean + 3 sigma, which is not the figure of a lower limit.
    assert results.worst(pairs, minimum=60) == LOW


@pytest.mark.parametrize("pairs", [[(5.093, "ss hot"), (3.6, "ff")], [(3.6, "ff"), (5.093, "ss hot")]])
def test_upper_limit_takes_the_high_end_in_either_order(pairs):
    assert results.worst(pairs, maximum=5) == (5.093, "ss hot")


def test_two_sided_limit_takes_the_nearer_edge():
    pairs = [(0.2, "low"), (0.85, "high"), (0.5, "middle")]
    assert results.worst(pairs, minimum=0.1, maximum=0.9) == (0.85, "high")
    assert results.worst(pairs, minimum=0.18, maximum=0.9) == (0.2, "low")


def test_margins_known_answer_and_sign():
    found = results.margins([50, 60, 162], minimum=60)
    np.testing.assert_allclose(found, [-10, 0, 102], atol=1e-12)
    found = results.margins([5.093, 2.9], maximum=5)
    np.testing.assert_allclose(found, [-0.093, 2.1], atol=1e-12)


def test_share_compares_units():
    assert results.share(0.6526, maximum=5) == pytest.approx(0.13052, rel=1e-9)
    assert results.share(45.67, minimum=60) == pytest.approx(0.76117, rel=1e-4)
    assert results.share(-0.093, maximum=5) == pytest.approx(-0.0186, rel=1e-9)
    assert results.share(0, maximum=0) == 0
    assert results.share(-2, maximum=0) == -2


def test_worst_of_nothing_fails():
    with pytest.raises(ResultError):
        results.worst([], minimum=60)
    with pytest.raises(ResultError):
        results.worst([LOW])


# -----------------------------------------------------------------------------
# Netlists of a run
# -----------------------------------------------------------------------------

def test_netlists_known_answer():
    found = results.netlists(CELLS, DECK)
    assert found == {"alyra_column": "extracted", "sg13g2_buf_1": "kit", "alyra_replica": "schematic", "alyra_row_decoder": "deck"}


@pytest.mark.parametrize("text", [
    CELLS.replace("* alyra_column, extracted by Magic\n", ""),
    CELLS.replace("extracted by Magic", "drawn by hand"),
    CELLS.replace("* The cells of bench replica\n", ""),
    CELLS.replace("* alyra_replica\n", "* alyra_column\n"),
    "* The cells of bench replica\n",
])
def test_garbled_cells_fail(text):
    with pytest.raises(ResultError):
        results.netlists(text)


def test_cell_defined_twice_fails():
    with pytest.raises(ResultError):
        results.netlists(CELLS, ".subckt alyra_column rbl vdd vss\n.ends\n")
