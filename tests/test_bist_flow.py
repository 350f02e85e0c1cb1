# =============================================================================
# test_bist_flow.py    controller flow report reading
# =============================================================================

import pytest

from alyra import bist_flow
from alyra.bist import KIT_CLOCK_TO_OUTPUT_NS
from alyra.bist_flow import FlowError, count_drc, figures, parse_report

HEADER = """OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
value clk_period 10.0
value macro_setup_ns 0.414
value macro_hold_ns 0.208
"""

TABLE = """Group                                    Slack
----------------------------------------------
"""


def report(slack=None, antennas=0, header=HEADER):
    """report.tcl output with the given worst slack of each group."""
    slack = slack or {}
    text = header
    for corner in ("slow", "fast"):
        for paths in ("all", "outputs"):
            for check in ("setup", "hold"):
                groups = slack.get((paths, check, corner), {"clk": 1.0} if paths == "outputs" else
                                   {"asynchronous": 6.0, "clk": 4.0})
                text += f"== {paths} {check} {corner}\n" + TABLE
                text += "".join(f"{group:<40}{value:.4f}\n" for group, value in groups.items())
    text += "== end\n[INFO ANT-0002] Found 0 net violations.\n"
    text += f"value antenna_nets {antennas}\n"
    return text


DRC = """violation type: Short
	srcs: inst:address\\[0\\]$_DFFE_PN0P_ net:net59
	bbox = (70.4150, 111.6150) - (70.4800, 111.8250) on Layer Metal1
violation type: Metal Spacing
	srcs: net:address\\[0\\] net:VDD
	bbox = (80.7850, 110.3550) - (80.9050, 110.5650) on Layer Metal1
violation type: Min Area
	srcs: net:net59
	bbox = (70.4150, 111.6150) - (70.7050, 111.8250) on Layer Metal1
"""


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_routed_run_figures():
    slack = {
        ("all", "setup", "slow"): {"asynchronous": 6.8242, "clk": 4.3426},
        ("all", "setup", "fast"): {"asynchronous": 7.5069, "clk": 5.0323},
        ("all", "hold", "slow"): {"asynchronous": 0.4362, "clk": 0.2842},
        ("all", "hold", "fast"): {"asynchronous": 0.1723, "clk": 0.0467},
        ("outputs", "setup", "slow"): {"clk": 8.3949},
        ("outputs", "hold", "fast"): {"clk": 0.0467},
    }
    worst, values = parse_report(report(slack))
    result = figures(worst, values, 0)
    assert result["setup_slack_ns"] == pytest.approx(4.3426, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.0467, abs=1e-9)
    assert result["setup_slack_fast_ns"] == pytest.approx(5.0323, abs=1e-9)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.2842, abs=1e-9)
    assert result["output_launch_fast_ns"] == pytest.approx(0.0467 + 0.208, abs=1e-9)
    assert result["output_launch_slow_ns"] == pytest.approx(1.1911, abs=1e-9)
    assert result["bench_launch_ns"] == KIT_CLOCK_TO_OUTPUT_NS
    assert result["violations"] == 0


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_corner_wins_in_either_order(check):
    key = f"{check}_slack_ns"
    for slow, fast in ((0.5, -0.2), (-0.2, 0.5)):
        slack = {("all", check, "slow"): {"clk": slow}, ("all", check, "fast"): {"clk": fast}}
        worst, values = parse_report(report(slack))
        assert figures(worst, values, 0)[key] == pytest.approx(-0.2, abs=1e-9)


def test_worst_group_wins_in_either_order():
    for first, second in ((0.3, -0.1), (-0.1, 0.3)):
        slack = {("all", "hold", "fast"): {"asynchronous": first, "clk": second}}
        worst, values = parse_report(report(slack))
        assert figures(worst, values, 0)["hold_slack_ns"] == pytest.approx(-0.1, abs=1e-9)


def test_violations_add_routing_and_antennas():
    worst, values = parse_report(report(antennas=2))
    result = figures(worst, values, count_drc(DRC))
    assert result["drc_violations"] == 3
    assert result["antenna_violations"] == 2
    assert result["violations"] == 5


def test_clean_drc_report_is_empty():
    assert count_drc("") == 0


# -----------------------------------------------------------------------------
# Missing and garbled reports
# -----------------------------------------------------------------------------

def test_missing_table_fails():
    text = report().split("== outputs hold fast")[0] + "== end\nvalue antenna_nets 0\n"
    with pytest.raises(FlowError):
        parse_report(text)


def test_table_without_paths_fails():
    text = report().replace("== outputs hold fast\n" + TABLE + f"{'clk':<40}1.0000\n",
                            "== outputs hold fast\n" + TABLE + "No paths found.\n")
    assert "No paths found." in text
    with pytest.raises(FlowError):
        parse_report(text)


def test_unconstrained_endpoints_fail():
    header = HEADER + "Warning: There are 20 output ports missing set_output_delay.\n"
    with pytest.raises(FlowError):
        parse_report(report(header=header))


@pytest.mark.parametrize("name", ["macro_hold_ns", "clk_period", "antenna_nets"])
def test_missing_value_fails(name):
    text = "\n".join(line for line in report().splitlines() if not line.startswith(f"value {name} "))
    with pytest.raises(FlowError):
        parse_report(text)


def test_garbled_slack_fails():
    text = report().replace(f"{'clk':<40}4.0000", f"{'clk':<40}4.0O00", 1)
    with pytest.raises(FlowError):
        parse_report(text)


def test_garbled_value_fails():
    with pytest.raises(FlowError):
        parse_report(report().replace("value macro_hold_ns 0.208", "value macro_hold_ns 0,208"))


def test_repeated_table_fails():
    text = report()
    with pytest.raises(FlowError):
        parse_report(text.replace("== end", "== all setup slow\n" + TABLE + f"{'clk':<40}1.0000\n== end"))


def test_antenna_count_must_be_a_count():
    worst, values = parse_report(report(antennas=1.5))
    with pytest.raises(FlowError):
        figures(worst, values, 0)


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        count_drc("[ERROR DRT-0001] no design\n" + DRC)


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert bist_flow.main([str(tmp_path / "run")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert bist_flow.main([str(tmp_path / "run")]) == 1
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("folder", [".", "flow", "rtl/run"])
def test_run_folder_among_the_sources_fails(folder, capsys):
    if not bist_flow.os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is unset, so the check can't be reached")
    assert bist_flow.main([str(bist_flow.ROOT / folder)]) == 1
    assert "outside the sources" in capsys.readouterr().err
