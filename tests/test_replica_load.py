# =============================================================================
# test_replica_load.py    replica rbl load from the column extraction
# =============================================================================

import pytest

from alyra import replica_load
from alyra.replica_load import LoadError

CASE = "tests/cases/column_extract.spice"
REPLICA = """** sch_path: alyra_replica.sch
.subckt alyra_replica rwl_replica pre_d_b done vdd vss
XM4 rbl rwl_replica stack1 vss sg13_lv_nmos w=0.3u l=0.13u
C1 rbl vss 8.5f m=1
.ends
"""


# -----------------------------------------------------------------------------
# Wiring sum
# -----------------------------------------------------------------------------

def test_known_sum():
    # 5 fF to vss, 1.5 fF to rwl0 written with a unit, 0.25 pF to pre_d_b
    text = open(CASE).read()
    assert replica_load.wiring(text) == pytest.approx(256.5e-15, rel=1e-9)


def test_other_nets_left_out():
    text = open(CASE).read()
    assert replica_load.wiring(text, "blb") == pytest.approx(7e-15, rel=1e-9)


@pytest.mark.parametrize("text", ["1.5.2", "1.5x", "f", "abc", "1.5meg"])
def test_garbled_values_fail(text):
    with pytest.raises(LoadError):
        replica_load.value(text)


def test_short_line_fails():
    with pytest.raises(LoadError):
        replica_load.wiring("Cw1 rbl vss\n")


def test_no_wiring_fails():
    with pytest.raises(LoadError):
        replica_load.wiring("Cw1 bl vss 1f\n")


# -----------------------------------------------------------------------------
# Replica netlist
# -----------------------------------------------------------------------------

def test_load_written():
    written = replica_load.write_load(REPLICA, 12.127e-15)
    assert "C1 rbl vss 12.127f m=1" in written
    assert "8.5f" not in written
    assert written.count(replica_load.NOTE) == 1


def test_rewrite_keeps_one_note():
    once = replica_load.write_load(REPLICA, 12e-15)
    twice = replica_load.write_load(once, 13e-15)
    assert twice.count(replica_load.NOTE) == 1
    assert "C1 rbl vss 13.000f" in twice


def test_missing_load_fails():
    with pytest.raises(LoadError):
        replica_load.write_load(REPLICA.replace("C1 rbl vss", "C2 rbl vss"), 1e-14)


def test_missing_files_fail(tmp_path):
    replica = tmp_path / "alyra_replica.spice"
    replica.write_text(REPLICA)
    assert replica_load.main(["", str(tmp_path / "none.spice"), str(replica)]) == 1
    assert replica_load.main(["", CASE, str(tmp_path / "none.spice")]) == 1
    assert replica.read_text() == REPLICA


def test_main_writes(tmp_path):
    replica = tmp_path / "alyra_replica.spice"
    replica.write_text(REPLICA)
    assert replica_load.main(["", CASE, str(replica)]) == 0
    assert "C1 rbl vss 256.500f" in replica.read_text()
