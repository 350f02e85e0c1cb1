# =============================================================================
# column_loads.py    lumped column loads from the column extraction
# =============================================================================
"""Usage: python3 -m alyra.column_loads EXTRACTED OUTPUT

Writes two subcircuits that stand in for drawn columns on the lines that the
control blocks and row decoders drive:

  alyra_column_lines   every line shared by the columns, times a parameter
                       columns (default 12)
  alyra_column_din     one column's din

Wiring is every extracted capacitor with a loaded line at one end. It stays a
coupling capacitor where the other end is another line of the same
subcircuit, and goes to vss otherwise. Gates on a line are summed by model,
length and body into one device per group, with its drain and source on its
body. An NMOS gate then carries its full channel charge when high, as an
access gate on a storage node at 0 does, so a lumped word line is never
lighter than a drawn one.
Exits non-zero if the file is missing, a line can't be read, or a loaded line
has no wiring or no gate.
"""

import collections
import sys
from pathlib import Path

from .capacitance import LoadError, value

SHARED = tuple([f"wl{row}" for row in range(16)] + [f"rwl{row}" for row in range(16)]
               + ["pre_p_b", "pre_d_b", "write", "read", "capture"])
OWN = ("din",)
SUPPLIES = ("vdd", "vss")
NOTE = "written by alyra/column_loads.py from"


# -----------------------------------------------------------------------------
# Reading the extraction
# -----------------------------------------------------------------------------

def parse(netlist):
    """Capacitors as (a, b, farads) and devices as (drain, gate, source, body,
    model, width, length), lengths in metres."""
    capacitors, devices = [], []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) < 4:
                raise LoadError(f"capacitor line not read: {line!r}")
            farads = value(fields[3])
            if farads <= 0:
                raise LoadError(f"capacitor not positive: {line!r}")
            capacitors.append((fields[1], fields[2], farads))
        elif kind == "X":
            if len(fields) < 6:
                raise LoadError(f"device line not read: {line!r}")
            drain, gate, source, body, model = fields[1:6]
            settings = dict(word.split("=", 1) for word in fields[6:] if "=" in word)
            if "w" not in settings or "l" not in settings:
                raise LoadError(f"device without w or l: {line!r}")
            devices.append((drain, gate, source, body, model, value(settings["w"]), value(settings["l"])))
        else:
            raise LoadError(f"element not expected in an extraction: {line!r}")
    return capacitors, devices


# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------

def loads(capacitors, devices, lines):
    """Per-column load on each of lines.

    Returns (ground, coupling, gates): ground[line] in farads, coupling[(a, b)]
    in farads with a < b, and gates[line][(model, length, body)] as total width.
    """
    lines = set(lines)
    ground = collections.defaultdict(float)
    coupling = collections.defaultdict(float)
    for a, b, farads in capacitors:
        if a in lines and b in lines and a != b:
            coupling[tuple(sorted((a, b)))] += farads
        else:
            for end in {a, b} & lines:
                ground[end] += farads

    gates = collections.defaultdict(lambda: collections.defaultdict(float))
    for drain, gate, source, body, model, width, length in devices:
        if gate in lines:
            if body not in SUPPLIES:
                raise LoadError(f"gate on {gate} has its body on {body}, not a supply")
            gates[gate][(model, length, body)] += width

    for line in sorted(lines):
        if ground[line] <= 0:
            raise LoadError(f"no wiring on {line}")
        if not gates[line]:
            raise LoadError(f"no gate on {line}")
    return dict(ground), dict(coupling), {line: dict(groups) for line, groups in gates.items()}


# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------

def _femto(farads):
    return f"{farads * 1e15:.4f}"


def _micro(metres):
    return f"{metres * 1e6:.4g}"


def subcircuit(name, lines, ground, coupling, gates, scale=None):
    """One subcircuit; scale names a parameter that multiplies every load."""
    ports = " ".join(lines) + " vdd vss"
    header = f".subckt {name} {ports}" + (f" {scale}=12" if scale else "")
    out = [header]

    def times(number, unit):
        return f"{{{scale}*{number}{unit}}}" if scale else f"{number}{unit}"

    out.append("* wiring, per column")
    for line in lines:
        out.append(f"cwire_{line} {line} vss {times(_femto(ground[line]), 'e-15')}")
    for (a, b), farads in sorted(coupling.items()):
        out.append(f"ccouple_{a}_{b} {a} {b} {times(_femto(farads), 'e-15')}")

    out.append("* gates, summed width per column")
    for line in lines:
        for index, ((model, length, body), width) in enumerate(sorted(gates[line].items())):
            out.append(f"xgate_{line}_{index} {body} {line} {body} {body} {model} "
                       f"w={times(_micro(width), 'e-6')} l={_micro(length)}u")
    out.append(f".ends {name}")
    return out


def write(netlist, source):
    capacitors, devices = parse(netlist)
    shared = loads(capacitors, devices, SHARED)
    own = loads(capacitors, devices, OWN)
    rule = "=" * 77
    out = [
        f"* {rule}",
        "* column_loads.spice    lumped loads of drawn columns",
        f"* {rule}",
        f"* {NOTE} {source}",
        "",
    ]
    out += subcircuit("alyra_column_lines", list(SHARED), *shared, scale="columns")
    out.append("")
    out += subcircuit("alyra_column_din", list(OWN), *own)
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    extracted, output = Path(argv[1]), Path(argv[2])
    try:
        text = write(extracted.read_text(), extracted)
    except (OSError, LoadError, ValueError) as error:
        print(f"column_loads: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"column loads written to {output}, from {extracted}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
