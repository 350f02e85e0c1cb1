# =============================================================================
# model.py    stage runs and checks of the timed model
# =============================================================================
"""Usage: python3 -m alyra.model access|power|stages

Command bench, run in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
stages runs the timing stage decks of benches/model and writes
alyra_params.svh into $SIGNOFF_DIR. access does the same, runs the
model in Icarus on the access cycles and a whole-macro transient of the same
cycles, and compares their dp_dout changes. power adds the standby and energy
figures and runs the model on the power cycles. The model is model/alyra.sv,
or the file named by $ALYRA_MODEL. Prints 'name = number' lines; a run that
fails or can't be read exits non-zero.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import checks
from . import energy
from . import sequences as seq
from . import stages
from .sim_results import ResultError, netlists
from .waves import WaveError, print_figures, run_ngspice, signal

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TESTBENCH = DECKS / "model_tb.sv"
MODEL = ROOT / "model" / "alyra.sv"

# Setup and hold in ns, the worst of the five corners in the datasheet's
# section 1.1. proc_en is registered like an address bit.
SETUP_HOLD = {
    "SETUP_PROC_ADDR_NS":  0.027, "HOLD_PROC_ADDR_NS": 0.168,
    "SETUP_PROC_DIN_NS":   0.010, "HOLD_PROC_DIN_NS":  0.194,
    "SETUP_PROC_WE_NS":    0.422, "HOLD_PROC_WE_NS":   0.141,
    "SETUP_DP_ADDR_NS":    0.022, "HOLD_DP_ADDR_NS":   0.185,
}

# -----------------------------------------------------------------------------
# Stage decks and what they measure
# -----------------------------------------------------------------------------
# Both decks run the cycles of seq.model_stage_cycles with two drawn columns,
# which take opposite bits. The processor writes 0x555 into row 5, reads it,
# writes 0xAAA into row 6, reads it and idles; the datapath deck's columns are
# written from bench buffers and read rows 5 and 6. The timing runs stop once
# the first processor read and the second datapath read are done. The drawn
# columns stand for six each.

PROC_EDGES = [seq.edge_time(index) for index in range(5)]
PROC_ACCESSES = [("wl5", {}), ("wl5", {0: 1, 1: 0})]
PROC_TIMING_END = PROC_EDGES[1] + 6e-9
PROC_BLOCKS = {"vcontrol": 1, "vdecoder": 1, "vcolumn": seq.WORD_BITS // 2}

DP_EDGES = [seq.edge_time(index) for index in range(2)]
DP_OUTPUTS = [{"dp_dout0": "rise", "dp_dout1": "fall"}, {"dp_dout0": "fall", "dp_dout1": "rise"}]
DP_TIMING_END = DP_EDGES[1] + 5.5e-9
DP_BLOCKS = {"vcontrol": 1, "vdecoder": 1, "vreplica": 1, "vcolumn": seq.WORD_BITS // 2}

# standby deck: block ammeters, their count in the macro, and the arrays
STANDBY_BLOCKS = {"vcontrol_proc": 1, "vdecoder_proc": 1, "vcontrol_dp": 1, "vdecoder_dp": 1,
                  "vreplica": 1, "vcolumn": seq.WORD_BITS}
STANDBY_WINDOW = (210e-9, 230e-9)
ARRAY_SOURCES = {"ones": ("vcell_one", "vbl_one", "vblb_one", "vrbl_one"),
                 "zeros": ("vcell_zero", "vbl_zero", "vblb_zero", "vrbl_zero")}
ARRAY_CELLS = 16
BITS = seq.WORDS * seq.WORD_BITS

# each stage deck's ammeters as the standby deck names them, and how many of
# that block each carries
PROC_STANDBY = {"vcontrol": ("vcontrol_proc", 1), "vdecoder": ("vdecoder_proc", 1), "vcolumn": ("vcolumn", 2)}
DP_STANDBY = {"vcontrol": ("vcontrol_dp", 1), "vdecoder": ("vdecoder_dp", 1), "vreplica": ("vreplica", 1),
              "vcolumn": ("vcolumn", 2)}

# whole-macro reference: the access cycles' third read changes every bit
REFERENCE_FIRST_CYCLE = 2

# power window of the power bench, cycles 2 to 11
POWER_FROM = seq.edge_time(2) - stages.WINDOW_LEAD
POWER_TO = seq.edge_time(12) - stages.WINDOW_LEAD


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)


def defined(text):
    """Names of the subcircuits that a netlist text defines, lower case."""
    return {match.group(1).lower() for line in text.splitlines() if (match := SUBCKT.match(line))}


def flatten(path, provided, top=True):
    """The deck's text with every .include inlined and $ROOT replaced.

    An included file that defines a cell of the netlist is the deck's own copy
    of that cell, so it is left out with all that it includes, as signoff
    does for plain decks. A deck that defines such a cell itself raises.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such deck or include")
    text = path.read_text().replace("$ROOT", str(ROOT))
    own = defined(text) & provided
    if own and top:
        raise WaveError(f"{path} defines {', '.join(sorted(own))}, which the netlist provides")
    if own:
        return []
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1).strip("'\""))
            lines += flatten(target if target.is_absolute() else path.parent / target, provided, top=False)
        elif END.match(line) and not top:
            raise WaveError(f"{path}: an included file ends the deck")
        else:
            lines.append(line)
    return lines


class Simulator:
    """Runs decks in their own folders under the signoff run's header and netlist."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise WaveError(f"{path}: no such file")
        text = self.netlist.read_text()
        try:
            self.kinds = netlists(text)
        except ResultError as error:
            raise WaveError(f"{self.netlist}: {error}") from None
        self.provided = defined(text)
        self.seconds = {}

    def require_extracted(self, cells):
        for cell in cells:
            if self.kinds.get(cell) != "extracted":
                raise WaveError(f"the netlist holds {cell} as {self.kinds.get(cell, 'nothing')}, not its extraction")

    def __call__(self, name, deck, extracted=("alyra_column",), stop=None, transform=None):
        self.require_extracted(extracted)
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        title, *body = flatten(DECKS / deck, self.provided)
        if stop is not None:
            body = [retimed(line, stop) for line in body]
        if transform is not None:
            body = transform(body)
        lines = [title, f".include {self.header}", f".include {self.netlist}"] + body
        (folder / "run.sp").write_text("\n".join(lines) + "\n")
        self.seconds[name], waves = run_ngspice(folder)
        return waves


def retimed(line, stop):
    """A .tran line that ends at stop seconds instead."""
    match = re.match(r"^(\s*\.tran\s+\S+\s+)(\S+)(.*)$", line, re.IGNORECASE)
    return f"{match.group(1)}{stop * 1e9:.6g}n{match.group(3)}" if match else line


# -----------------------------------------------------------------------------
# Stage runs
# -----------------------------------------------------------------------------

def timing(simulate, whole=False, meters=None):
    """Stage delays in ns of both ports, and the decks' waveforms. Without
    whole, each deck stops once its measured accesses are done. meters, a
    transform for each port's deck, meters its control block."""
    meters = meters or {}
    proc = simulate("proc_stages", "proc_stages.sp", stop=None if whole else PROC_TIMING_END,
                    transform=meters.get("proc"))
    dp = simulate("dp_stages", "dp_stages.sp", stop=None if whole else DP_TIMING_END,
                  transform=meters.get("dp"))
    figures = stages.proc_stages(*proc, PROC_EDGES[:len(PROC_ACCESSES)], PROC_ACCESSES)
    figures.update(stages.dp_stages(*dp, DP_EDGES, DP_OUTPUTS))
    return figures, proc, dp


def standby(simulate):
    """Standby current in A of each block and per bit of the worse array."""
    time, waves = simulate("standby", "standby_blocks.sp", extracted=("alyra_column", "alyra_cell"))
    vdd = checks.supply_level(waves)
    for name, want in (("one", 1), ("zero", 0)):
        for index in range(ARRAY_CELLS):
            held = signal(waves, f"x{name}{index}.q")
            if (held[-1] > vdd / 2) != bool(want):
                raise WaveError(f"the array cell x{name}{index} does not hold {want}")
    blocks = stages.standby_currents(time, waves, STANDBY_BLOCKS, *STANDBY_WINDOW)
    arrays = {state: stages.array_standby(time, waves, sources, ARRAY_CELLS, *STANDBY_WINDOW)
              for state, sources in ARRAY_SOURCES.items()}
    return blocks, arrays


def energies(proc, dp, blocks):
    """E_* parameters in pJ: the supply charge of one cycle of the control
    block, the row decoder, the replica (datapath) and six times the two drawn
    columns, less the same blocks' standby charge over the cycle, times vdd.

    The first write loads the data registers from their power-up state, so
    only the second, which turns every bit over, stands for a write. Each read
    moves one output of each drawn column up and the other down.
    """
    proc_standby = {ammeter: blocks[name] * count for ammeter, (name, count) in PROC_STANDBY.items()}
    dp_standby = {ammeter: blocks[name] * count for ammeter, (name, count) in DP_STANDBY.items()}
    proc_cycles = stages.cycle_energies(*proc, PROC_EDGES, PROC_BLOCKS, proc_standby)
    dp_cycles = stages.cycle_energies(*dp, DP_EDGES, DP_BLOCKS, dp_standby)
    return stages.operation_energies(proc_cycles, dp_cycles)


TIMING_PARAMETERS = ("T_DP_CLOCK_NS", "T_DP_DECODE_NS", "T_DP_REPLICA_NS", "T_DP_OUTPUT_RISE_NS",
                     "T_DP_OUTPUT_FALL_NS", "T_PROC_CLOCK_NS", "T_PROC_DECODE_NS", "T_PROC_WINDOW_NS",
                     "T_PROC_SENSE_NS", "T_PROC_OUTPUT_RISE_NS", "T_PROC_OUTPUT_FALL_NS")
POWER_PARAMETERS = ("E_PROC_WRITE_PJ", "E_PROC_READ_PJ", "E_PROC_IDLE_PJ", "E_DP_READ_PJ", "I_LEAK_NA",
                    "I_LEAK_ARRAY_NA")


def parameters(figures, vdd, power=False):
    """The model's parameters. Every timing figure must be there, and with
    power every energy and standby figure too, so that none falls back to
    the model's default."""
    names = TIMING_PARAMETERS + (POWER_PARAMETERS if power else ())
    missing = [name for name in names if name not in figures]
    if missing:
        raise WaveError(f"no figure for {', '.join(missing)}")
    found = {"VDD_V": vdd}
    found.update({name: figures[name] for name in names})
    found.update(SETUP_HOLD)
    return found


def write_parameters(folder, params):
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    text = stages.params_text(params, f"written by alyra.model from the stage runs at {corner}")
    (Path(folder) / "alyra_params.svh").write_text(text)


# -----------------------------------------------------------------------------
# Model in Icarus
# -----------------------------------------------------------------------------

def vectors(cycles):
    """One hex line per cycle: proc_en, proc_we, proc_addr, proc_din, dp_addr."""
    lines = []
    for cycle in cycles:
        word = (cycle.proc_en << 21 | cycle.proc_we << 20 | cycle.proc_addr << 16
                | cycle.proc_din << 4 | cycle.dp_addr)
        lines.append(f"{word:06x}")
    return "\n".join(lines) + "\n"


class Icarus:
    """Compiles the model with the testbench and runs it on a cycle list."""

    def __init__(self, folder, model):
        self.folder, self.model = Path(folder), Path(model)
        if not self.model.is_file():
            raise WaveError(f"{self.model}: no model")
        self.seconds = {}

    def __call__(self, name, cycles, arguments=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cycles.hex").write_text(vectors(cycles))
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        compile_log = self.run(["iverilog", "-g2012", "-I", str(self.folder), "-o", "model.vvp",
                                str(TESTBENCH), str(self.model)], folder, "compile.log")
        if compile_log is None:
            raise WaveError(f"iverilog failed in {folder}: see compile.log")
        output = self.run(["vvp", "-n", "model.vvp", "+cycles=cycles.hex", f"+count={len(cycles)}",
                           f"+first_edge={seq.FIRST_EDGE * 1e9:g}", f"+period={seq.PERIOD * 1e9:g}", *arguments],
                          folder, "run.log")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.seconds[name] = after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime
        if output is None:
            raise WaveError(f"vvp failed in {folder}: see run.log")
        return stages.parse_model_output(output)

    @staticmethod
    def run(command, folder, log_name):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise WaveError(f"{command[0]} is not installed") from None
        (folder / log_name).write_text(done.stdout + done.stderr)
        return None if done.returncode else done.stdout


# -----------------------------------------------------------------------------
# Commands
# -----------------------------------------------------------------------------

def stages_command(simulate, folder):
    figures, proc, _ = timing(simulate)
    write_parameters(folder, parameters(figures, checks.supply_level(proc[1])))
    return figures


def access_command(simulate, folder, model):
    figures = stages_command(simulate, folder)

    cycles = seq.model_access_cycles()
    changes, _ = model("access", cycles)
    time, waves = simulate("reference", "reference.sp", extracted=("alyra_array",))
    reference = checks.access_times(time, waves, cycles, REFERENCE_FIRST_CYCLE)
    found = stages.access_errors(changes, reference, REFERENCE_FIRST_CYCLE)

    figures.update(stages.access_summary(found))
    return figures


def power_command(simulate, folder, model):
    blocks, arrays = standby(simulate)
    meters = {port: energy.Meters(port) for port in energy.PORTS}
    figures, proc, dp = timing(simulate, whole=True, meters=meters)
    figures.update(energies(proc, dp, blocks))
    figures.update(energy.port_figures("proc", proc, PROC_EDGES, meters["proc"]))
    figures.update(energy.port_figures("dp", dp, DP_EDGES, meters["dp"]))

    figures.update(stages.standby_figures(blocks, STANDBY_BLOCKS, arrays, BITS))
    write_parameters(folder, parameters(figures, checks.supply_level(proc[1]), power=True))

    window = [f"+power_from={POWER_FROM * 1e9:g}", f"+power_to={POWER_TO * 1e9:g}"]
    _, printed = model("power", seq.power_cycles(), window)
    for name in ("supply_power_mw", "leakage_per_bit_na", "standby_per_bit_na"):
        if name not in printed:
            raise WaveError(f"the model testbench does not print {name}")
        figures[name] = printed[name]
    return figures


COMMANDS = {"access": access_command, "power": power_command, "stages": stages_command}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(__doc__, file=sys.stderr)
        return 2
    name = argv[0]
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        if absent := [key for key in names if not os.environ.get(key)]:
            raise WaveError(f"{', '.join(absent)} not set: run it as a signoff command bench")
        folder = Path(os.environ["SIGNOFF_DIR"])
        simulate = Simulator(*(os.environ[key] for key in names))
        arguments = (simulate, folder)
        if name != "stages":
            model = Icarus(folder, os.environ.get("ALYRA_MODEL") or MODEL)
            arguments += (model,)
        figures = COMMANDS[name](*arguments)
    except WaveError as error:
        print(f"error: model {name}: {error}", file=sys.stderr)
        return 1
    seconds = dict(simulate.seconds)
    if name != "stages":
        seconds.update({f"model {key}": value for key, value in model.seconds.items()})
    print(f"* core seconds: {', '.join(f'{key} {value:.1f}' for key, value in seconds.items())}")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
