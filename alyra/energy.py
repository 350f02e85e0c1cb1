# =============================================================================
# energy.py    energy per cycle of each control block's cells and lines
# =============================================================================

import re

import numpy as np

from .checks import supply_level
from .sequences import PERIOD
from .stages import WINDOW_LEAD, charge
from .waves import WaveError, signal

# Each group's key, and the instances of the control block that it holds. Every
# instance must fall in exactly one group. A line's driver pays for the line's
# wire and the gates on it, so the line is named by its driver.
GROUPS = {
    "alyra_control_proc": (
        ("clock",          r"xclock"),
        ("ties",           r"xtie_\w+"),
        ("input_buffers",  r"xdelay_(addr\d|en|we)"),
        ("registers",      r"x(addr\d|en|we)"),
        ("data_registers", r"xdin\d+"),
        ("write_data",     r"xwrite_data"),
        ("replica",        r"xreplica(_pd)?"),
        ("delay_chain",    r"xdelay\d"),
        ("window_gates",   r"x(window|enable|write|read|precharge)"),
        ("enable_line",    r"xbenable"),
        ("write_line",     r"xbwrite"),
        ("read_line",      r"xbread"),
        ("pre_p_b_line",   r"xbprecharge"),
    ),
    "alyra_control_dp": (
        ("clock",          r"xclock"),
        ("ties",           r"xtie_\w+"),
        ("registers",      r"xaddr\d"),
        ("replica",        r"xreplica(_pd)?"),
        ("done_latch",     r"x(bdone|last)"),
        ("window_gate",    r"xwindow"),
        ("enable_line",    r"xbenable"),
        ("delay_cells",    r"xdelay\d"),
        ("capture_line",   r"x(capture|bcapture)"),
        ("pre_d_b_line",   r"x(pending|precharge|bprecharge)"),
    ),
}

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
SAVE = re.compile(r"^\s*\.save\b", re.IGNORECASE)
WRDATA = re.compile(r"^\s*wrdata\b", re.IGNORECASE)


# -----------------------------------------------------------------------------
# Meters in a deck
# -----------------------------------------------------------------------------

def logical_lines(lines):
    """Lines with their '+' continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def meter_name(instance):
    return f"vmeter_{instance}"


def metered(lines, subckt, supply="vdd"):
    """The deck's lines with a 0 V source in the supply of every instance of
    subckt that has a supply pin, and the instance of subckt that the deck
    places. An instance without one draws nothing from the supply.

    Returns (lines, placed, instances). Every current is added to the deck's
    .save and wrdata lines as i(v.PLACED.vmeter_INSTANCE).
    """
    lines = logical_lines(lines)
    inside, found, instances, out = False, False, [], []
    for line in lines:
        match = SUBCKT.match(line)
        if match:
            inside = match.group(1).lower() == subckt
            found |= inside
            out.append(line)
            continue
        if inside and ENDS.match(line):
            inside = False
        if inside and line.strip().lower().startswith("x"):
            name, *nodes = line.split()
            cell = nodes[-1]
            if supply not in nodes[:-1]:
                out.append(line)
                continue
            fed = f"{supply}_{name.lower()}"
            nodes = [fed if node == supply else node for node in nodes[:-1]] + [cell]
            out.append(f"{meter_name(name.lower())} {supply} {fed} 0")
            out.append(" ".join([name] + nodes))
            instances.append(name.lower())
            continue
        out.append(line)
    if not found:
        raise WaveError(f"the deck defines no subcircuit {subckt}")
    if not instances:
        raise WaveError(f"{subckt} holds no instance")
    placed = [line.split()[0].lower() for line in out
              if line.strip().lower().startswith("x") and line.split()[-1].lower() == subckt]
    if len(placed) != 1:
        raise WaveError(f"the deck places {subckt} {len(placed)} times, not once")
    currents = " ".join(f"i(v.{placed[0]}.{meter_name(name)})" for name in instances)
    saved = written = 0
    for index, line in enumerate(out):
        if SAVE.match(line):
            out[index], saved = f"{line} {currents}", saved + 1
        elif WRDATA.match(line):
            out[index], written = f"{line} {currents}", written + 1
    if saved != 1 or written != 1:
        raise WaveError(f"the deck has {saved} .save and {written} wrdata lines, not one of each")
    return out, placed[0], instances


def grouped(instances, groups):
    """{key: [instances]} in the groups' order; every instance in exactly one
    group, and every group holding at least one."""
    found = {key: [] for key, _ in groups}
    for instance in instances:
        keys = [key for key, pattern in groups if re.fullmatch(pattern, instance)]
        if len(keys) != 1:
            raise WaveError(f"{instance} falls in {len(keys)} energy groups, not one")
        found[keys[0]].append(instance)
    if empty := [key for key, members in found.items() if not members]:
        raise WaveError(f"no instance in the energy group {', '.join(empty)}")
    return found


# -----------------------------------------------------------------------------
# Energies
# -----------------------------------------------------------------------------

def cycle_energy(time, current, vdd, edge):
    """Energy in fJ drawn over the cycle of the clock edge at edge."""
    start = edge - WINDOW_LEAD
    return charge(time, current, start, start + PERIOD) * vdd * 1e15


def group_energies(time, waves, edges, placed, members):
    """{key: [fJ for each cycle]} of the groups' summed meters."""
    vdd = supply_level(waves)
    found = {}
    for key, instances in members.items():
        current = sum(signal(waves, f"i(v.{placed}.{meter_name(name)})") for name in instances)
        found[key] = [cycle_energy(time, current, vdd, edge) for edge in edges]
    return found


def processor_mix(cycles):
    """fJ of a cycle of the power bench's processor traffic, alternating writes
    and reads, from the stage deck's write, read, write, read and idle cycles.
    The first write loads the registers from power-up, so only the second
    stands for a write."""
    if len(cycles) != 5:
        raise WaveError(f"{len(cycles)} processor cycles, expected 5")
    _, read1, write, read2, _ = cycles
    return (write + (read1 + read2) / 2) / 2


def datapath_mix(cycles):
    """fJ of a cycle of datapath reads, the mean of the deck's read cycles."""
    if not cycles:
        raise WaveError("no datapath cycle")
    return float(np.mean(cycles))


def figures(port, energies, mix):
    """energy_PORT_GROUP_fj for each group under the port's mix."""
    return {f"energy_{port}_{key}_fj": mix(cycles) for key, cycles in energies.items()}


# -----------------------------------------------------------------------------
# Both ports
# -----------------------------------------------------------------------------
# Block ammeters of each stage deck and how many of that block the macro holds;
# the two drawn columns stand for six each.

PORTS = {
    "proc": {"subckt": "alyra_control_proc", "mix": processor_mix,
             "blocks": {"decoder": ("vdecoder", 1), "columns": ("vcolumn", 6)}},
    "dp":   {"subckt": "alyra_control_dp", "mix": datapath_mix,
             "blocks": {"decoder": ("vdecoder", 1), "replica_leaves": ("vreplica", 1), "columns": ("vcolumn", 6)}},
}


class Meters:
    """A deck transform for Simulator: meters the port's control block and
    keeps what it placed."""

    def __init__(self, port):
        self.subckt = PORTS[port]["subckt"]
        self.placed = self.instances = None

    def __call__(self, lines):
        lines, self.placed, self.instances = metered(lines, self.subckt)
        return lines


def port_figures(port, run, edges, meters):
    """Every group's and block's fJ per cycle of the port's traffic, and the
    rest of the control supply (the lumped column loads that it feeds)."""
    time, waves = run
    setting = PORTS[port]
    members = grouped(meters.instances, GROUPS[setting["subckt"]])
    energies = group_energies(time, waves, edges, meters.placed, members)
    vdd = supply_level(waves)
    control = [cycle_energy(time, signal(waves, "i(vcontrol)"), vdd, edge) for edge in edges]
    energies["control_loads"] = [whole - sum(cycles[index] for cycles in energies.values())
                                 for index, whole in enumerate(control)]
    for key, (ammeter, count) in setting["blocks"].items():
        if key in energies:
            raise WaveError(f"the block {key} has the name of an energy group")
        energies[key] = [count * cycle_energy(time, signal(waves, f"i({ammeter})"), vdd, edge) for edge in edges]
    return figures(port, energies, setting["mix"])
