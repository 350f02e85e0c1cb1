# =============================================================================
# test_model.py    the timed SystemVerilog model in Icarus Verilog
# =============================================================================
#
# Compiles and runs the model's self-checking benches (tests/model/) with the
# made-up parameters of tests/cases/alyra_params.svh. A bench fails on any
# error or warning line, and on a missing summary line. A missing Icarus
# Verilog is a failure, not a skip.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from alyra import model as bench

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "alyra.sv"
BENCHES = ROOT / "tests" / "model"
CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "alyra_params.svh"

BAD_LINE = re.compile(r"^(ERROR|WARNING|FATAL)|\berror\b|\bwarning\b|\$fatal|syntax", re.IGNORECASE)


def tools():
    found = {tool: shutil.which(tool) for tool in ("iverilog", "vvp")}
    missing = [tool for tool, path in found.items() if path is None]
    assert not missing, f"Icarus Verilog is needed on PATH: {', '.join(missing)} not found"
    return found["iverilog"], found["vvp"]


def simulate(tmp_path, sources, include=CASES, plusargs=(), name="bench"):
    """Compile with -g2012 -Wall and run; return the lines printed."""
    iverilog, vvp = tools()
    binary = tmp_path / f"{name}.vvp"
    compiled = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-I", str(include), "-o", str(binary), *map(str, sources)],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert not (compiled.stdout + compiled.stderr).strip(), "compiler messages:\n" + compiled.stdout + compiled.stderr
    run = subprocess.run([vvp, "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=600)
    lines = (run.stdout + run.stderr).splitlines()
    assert run.returncode == 0, "\n".join(lines[-40:])
    return lines


def bad_lines(lines, allowed=()):
    return [line for line in lines if BAD_LINE.search(line) and not any(a.match(line) for a in allowed)]


def read_params(path=PARAMS):
    """The .NAME(value) pairs of the ALYRA_PARAMS macro."""
    return {name: float(value) for name, value in re.findall(r"\.(\w+)\(\s*([-+0-9.eE]+)\s*\)", path.read_text())}


# -----------------------------------------------------------------------------
# The unit bench
# -----------------------------------------------------------------------------

SUMMARY = re.compile(r"^alyra_model_tb: (\d+) checks, (\d+) errors$")


@pytest.fixture(scope="module")
def unit_lines(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("model"), [MODEL, BENCHES / "alyra_model_tb.sv"], name="unit")


def test_unit_bench_passes(unit_lines):
    summary = SUMMARY.match(unit_lines[-1]) if unit_lines else None
    assert summary, "no summary line at the end:\n" + "\n".join(unit_lines[-20:])
    failed = bad_lines(unit_lines, allowed=[SUMMARY])
    assert not failed, "\n".join(failed[:40])
    checks, errors = map(int, summary.groups())
    assert errors == 0
    assert checks > 800, f"only {checks} checks ran"


def test_access_is_the_sum_of_the_stages(unit_lines):
    # Independent of the bench's own sums: the figures as written in the file
    p = read_params()
    want = {
        "dp_access_rise_ns": p["T_DP_CLOCK_NS"] + p["T_DP_DECODE_NS"] + p["T_DP_REPLICA_NS"] + p["T_DP_OUTPUT_RISE_NS"],
        "dp_access_fall_ns": p["T_DP_CLOCK_NS"] + p["T_DP_DECODE_NS"] + p["T_DP_REPLICA_NS"] + p["T_DP_OUTPUT_FALL_NS"],
        "proc_access_rise_ns": p["T_PROC_CLOCK_NS"] + p["T_PROC_DECODE_NS"] + p["T_PROC_SENSE_NS"] + p["T_PROC_OUTPUT_RISE_NS"],
        "proc_access_fall_ns": p["T_PROC_CLOCK_NS"] + p["T_PROC_DECODE_NS"] + p["T_PROC_SENSE_NS"] + p["T_PROC_OUTPUT_FALL_NS"],
    }
    got = {}
    for line in unit_lines:
        match = re.match(r"^measured (\w+) = ([-0-9.]+)$", line)
        if match:
            got[match.group(1)] = float(match.group(2))
    assert set(got) == set(want)
    for name in want:
        assert got[name] == pytest.approx(want[name], abs=0.001), name


def test_energy_and_power_figures(unit_lines):
    values = dict(re.match(r"^(\w+) = ([-0-9.]+)$", line).groups() for line in unit_lines
                  if re.match(r"^(energy_pj|supply_power_mw) = ", line))
    p = read_params()
    energy = 3 * p["E_PROC_WRITE_PJ"] + 2 * p["E_PROC_READ_PJ"] + 4 * p["E_PROC_IDLE_PJ"] + 9 * p["E_DP_READ_PJ"]
    assert energy == pytest.approx(23.13)
    assert float(values["energy_pj"]) == pytest.approx(energy, abs=1e-6)
    power = energy / 100.0 + p["I_LEAK_NA"] * p["VDD_V"] * 1e-6
    assert float(values["supply_power_mw"]) == pytest.approx(power, abs=1e-9)


def test_parameters_are_distinct():
    # Every parameter of the model is set, each to its own figure, so that a
    # parameter used in another's place shows in some check
    params = read_params()
    text = MODEL.read_text().split("module alyra_input_register")[0]
    declared = re.findall(r"parameter real (\w+)\s*=", text)
    assert sorted(params) == sorted(declared)
    assert len(declared) == 26
    assert len(set(params.values())) == len(params)


# -----------------------------------------------------------------------------
# The model's defaults
# -----------------------------------------------------------------------------

DEFAULTS_BENCH = """
`timescale 1ns/1ps
module defaults_tb;
    logic c = 0; logic [3:0] a = 0; logic [11:0] d = 0; wire [11:0] q1, q2;
    alyra dut (.proc_clk(c), .proc_en(c), .proc_we(c), .proc_addr(a), .proc_din(d), .proc_dout(q1),
               .dp_clk(c), .dp_addr(a), .dp_dout(q2));
    initial begin
        $display("proc_addr %0.3f %0.3f", dut.SETUP_PROC_ADDR_NS, dut.HOLD_PROC_ADDR_NS);
        $display("proc_din %0.3f %0.3f", dut.SETUP_PROC_DIN_NS, dut.HOLD_PROC_DIN_NS);
        $display("proc_we %0.3f %0.3f", dut.SETUP_PROC_WE_NS, dut.HOLD_PROC_WE_NS);
        $display("dp_addr %0.3f %0.3f", dut.SETUP_DP_ADDR_NS, dut.HOLD_DP_ADDR_NS);
        $finish(0);
    end
endmodule
"""


def datasheet_worst():
    """The worst setup and hold of each input over the datasheet's corners."""
    text = (ROOT / "doc" / "datasheet.md").read_text()
    section = text.split("### 1.1 Setup and hold", 1)[1].split("\n## ", 1)[0]
    rows = [line for line in section.splitlines() if re.match(r"^\| (tt|ss|ff|sf|fs),", line)]
    assert len(rows) == 5
    worst = {}
    for line in rows:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        for pin, cell in zip(("proc_addr", "proc_din", "proc_we", "dp_addr"), cells[1:5]):
            setup, hold = (float(x) for x in cell.split("/"))
            old = worst.get(pin, (-1e9, -1e9))
            worst[pin] = (max(old[0], setup), max(old[1], hold))
    return worst


def test_default_setup_hold_are_the_datasheet_worst(tmp_path):
    bench = tmp_path / "defaults_tb.sv"
    bench.write_text(DEFAULTS_BENCH)
    lines = simulate(tmp_path, [MODEL, bench], name="defaults")
    assert not bad_lines(lines)
    got = {}
    for line in lines:
        pin, setup, hold = line.split()
        got[pin] = (float(setup), float(hold))
    assert got == datasheet_worst()


def test_model_bench_writes_the_datasheet_worst():
    pins = {"proc_addr": "PROC_ADDR", "proc_din": "PROC_DIN", "proc_we": "PROC_WE", "dp_addr": "DP_ADDR"}
    written = {pin: (bench.SETUP_HOLD[f"SETUP_{name}_NS"], bench.SETUP_HOLD[f"HOLD_{name}_NS"])
               for pin, name in pins.items()}
    assert written == datasheet_worst()


# -----------------------------------------------------------------------------
# The long record, shortened
# -----------------------------------------------------------------------------

RECORD_ALLOWED = [re.compile(r"^errors = \d+$")]


def test_record_bench_short(tmp_path):
    lines = simulate(tmp_path, [MODEL, BENCHES / "alyra_record_tb.sv"], plusargs=["+cycles=2000"], name="record")
    assert lines[-2:] == ["cycles = 2000", "errors = 0"], "\n".join(lines[-20:])
    failed = bad_lines(lines, allowed=RECORD_ALLOWED)
    assert not failed, "\n".join(failed[:40])
    collisions = int(next(line.split()[-1] for line in lines if line.startswith("collisions = ")))
    assert collisions > 100
