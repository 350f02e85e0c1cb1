# =============================================================================
# capacitance.py    capacitor values read from SPICE netlists
# =============================================================================

import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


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


def wiring(netlist, net):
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
