# =============================================================================
# replica_load.py    replica rbl load from the column extraction
# =============================================================================
"""Usage: python3 -m alyra.replica_load EXTRACTED REPLICA

Sums the wiring capacitance on rbl in the column's extraction (every
capacitor with rbl at either end, its other end taken as ground) and writes
it as the value of C1 in the replica's netlist, in place. Exits non-zero if
either file is missing, a capacitor line can't be read, rbl has no wiring, or
the replica has no single C1 from rbl to vss.
"""

import re
import sys
from pathlib import Path

NET = "rbl"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
LOAD_LINE = re.compile(r"^C1 rbl vss \S+(.*)$", re.MULTILINE)
NOTE = "* C1 written by alyra/replica_load.py from the column extraction"


class LoadError(Exception):
    pass


def value(text):
    """A SPICE capacitance such as 9.483e-17, 12.1f or 0.2p, in farads."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise LoadError(f"not a capacitance: {text!r}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return number
    if suffix[0] not in SCALE or suffix.startswith("meg"):
        raise LoadError(f"unknown unit in {text!r}")
    return number * SCALE[suffix[0]]


def wiring(netlist, net=NET):
    """Total capacitance in farads of the capacitors with net at either end."""
    total, count = 0.0, 0
    for line in netlist.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise LoadError(f"capacitor line not read: {line!r}")
        if net in fields[1:3]:
            farads = value(fields[3])
            if farads <= 0:
                raise LoadError(f"capacitor not positive: {line!r}")
            total += farads
            count += 1
    if count == 0:
        raise LoadError(f"no capacitor on {net}")
    return total


def write_load(replica, farads):
    """The replica netlist with C1's value set to farads."""
    found = LOAD_LINE.findall(replica)
    if len(found) != 1:
        raise LoadError(f"expected one 'C1 rbl vss' line, found {len(found)}")
    replica = replica.replace(NOTE + "\n", "")
    line = f"C1 rbl vss {farads * 1e15:.3f}f\\1"
    return LOAD_LINE.sub(NOTE + "\n" + line, replica)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    extracted, replica = Path(argv[1]), Path(argv[2])
    try:
        farads = wiring(extracted.read_text())
        replica.write_text(write_load(replica.read_text(), farads))
    except (OSError, LoadError) as error:
        print(f"replica_load: {error}", file=sys.stderr)
        return 1
    print(f"replica rbl load = {farads * 1e15:.3f} fF, from {extracted}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
