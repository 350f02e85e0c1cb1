# =============================================================================
# sequences.py    bench cycle sequences and their expected reads
# =============================================================================

import dataclasses

WORD_BITS = 12
WORDS = 16
MASK = (1 << WORD_BITS) - 1

PERIOD = 10e-9
FIRST_EDGE = 10e-9
EDGE = 100e-12
SAMPLE_BEFORE = 0.5e-9


@dataclasses.dataclass(frozen=True)
class Cycle:
    proc_en: int
    proc_we: int
    proc_addr: int
    proc_din: int
    dp_addr: int

    @property
    def proc_write(self):
        return bool(self.proc_en and self.proc_we)

    @property
    def proc_read(self):
        return bool(self.proc_en and not self.proc_we)


@dataclasses.dataclass(frozen=True)
class Expected:
    """A read's word and the bits of it that are defined."""

    word: int
    defined: int = MASK


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def sample_time(cycle):
    return edge_time(cycle) + PERIOD - SAMPLE_BEFORE


def checkerboard(row):
    return 0xAAA if row % 2 == 0 else 0x555


def inverse(word):
    return ~word & MASK


# -----------------------------------------------------------------------------
# Sequences
# -----------------------------------------------------------------------------

def write(row, word, dp_addr):
    return Cycle(1, 1, row, word, dp_addr)


def read(row, dp_addr, din=0):
    return Cycle(1, 0, row, din, dp_addr)


# Rows whose addresses take every bit both ways, and words whose twelve column
# signatures over these rows are distinct, so crossed rows or columns read
# wrong. Each word changes five to seven bits of the checkerboard.
OVERWRITE_ROWS = (5, 10, 3, 12)
OVERWRITE_WORDS = (0xAD0, 0x1CE, 0x43C, 0xC87)


def pattern_cycles():
    """Checkerboard, inverse and partial overwrites on both ports, 68 cycles.

    Writes of the checkerboard are read back by the datapath in the next
    cycle. Inverse writes collide with a datapath read of the same row on even
    rows, and the next cycle reads that row again. The four overwrite rows
    take their inverse in two writes, each during a datapath read of the same
    row: a distinct word first, then the inverse. The first read checks the
    bits that the distinct word leaves unchanged, and the second the bits
    that it changed, so every bit of it is read.
    """
    overwrites = dict(zip(OVERWRITE_ROWS, OVERWRITE_WORDS))
    cycles = []
    for row in range(WORDS):
        cycles.append(write(row, checkerboard(row), (row - 1) % WORDS))
    for row in range(WORDS):
        cycles.append(read(row, row, din=checkerboard(row)))
    for row in range(WORDS):
        if row in overwrites:
            cycles.append(write(row, overwrites[row], row))
            cycles.append(write(row, inverse(checkerboard(row)), row))
        else:
            cycles.append(write(row, inverse(checkerboard(row)), row if row % 2 == 0 else row - 1))
    for row in range(WORDS):
        cycles.append(read(row, row, din=checkerboard(row)))
    return cycles


def access_cycles():
    """Two rows of opposite words, then datapath reads of each in turn, so every
    dp_dout bit rises and falls once."""
    return [
        write(5, 0x555, 0),
        write(6, 0xAAA, 5),
        read(0, 6),
        read(0, 5),
    ]


def power_cycles():
    """Datapath reads every cycle; the processor alternates writes and reads.

    Even rows hold 0xAAA and odd rows 0x555. Rows 0 and 1 are written first,
    then each write is read back by the processor in the next cycle, so
    proc_din and proc_dout toggle. The datapath reads an even row in write
    cycles and an odd row in read cycles, both already written, so dp_dout
    toggles every cycle.
    """
    cycles = [write(0, 0xAAA, 1), write(1, 0x555, 0)]
    for index in range(10):
        row = index // 2 + 2
        word = 0xAAA if row % 2 == 0 else 0x555
        if index % 2 == 0:
            cycles.append(write(row, word, row - 1 if row % 2 else row - 2))
        else:
            cycles.append(read(row, row if row % 2 else row - 1, din=inverse(word)))
    return cycles


def model_access_cycles():
    """The first three access cycles, so the third read changes every dp_dout bit."""
    return access_cycles()[:3]


def model_stage_cycles():
    """Processor writes and reads of opposite words, then an idle edge.

    Rows 5 and 6 take 0x555 and 0xAAA, each read back in the next cycle, so
    every data register and proc_dout bit toggles as in the power sequence.
    The datapath reads rows 5 and 6 in turn.
    """
    return [
        write(5, 0x555, 5),
        read(5, 6, din=0xAAA),
        write(6, 0xAAA, 5),
        read(6, 6, din=0x555),
        Cycle(0, 0, 6, 0x555, 5),
    ]


def decoder_cycles():
    """Every address step n to n+1, 0111 to 1000 and 1111 to 0000 among them."""
    cycles = []
    for index in range(WORDS + 1):
        row = index % WORDS
        if index % 2 == 0:
            cycles.append(write(row, checkerboard(row), row))
        else:
            cycles.append(read(row, row, din=inverse(checkerboard(row))))
    return cycles


def order_cycles():
    """Reads that follow writes of the opposite word, on rows of both parities."""
    word = 0xA5C
    return [
        write(2, word, 2),
        write(3, inverse(word), 2),
        read(2, 3, din=inverse(word)),
        write(4, word, 2),
        read(3, 4, din=word),
        write(5, inverse(word), 3),
        read(4, 5, din=inverse(word)),
        read(5, 4, din=word),
    ]


SEQUENCES = {
    "pattern": pattern_cycles,
    "access": access_cycles,
    "power": power_cycles,
    "decoder": decoder_cycles,
    "order": order_cycles,
    "model_access": model_access_cycles,
    "model_stages": model_stage_cycles,
}


# -----------------------------------------------------------------------------
# Expected reads
# -----------------------------------------------------------------------------

def expected_reads(cycles):
    """For each cycle, (processor Expected or None, datapath Expected).

    Power-up contents are unknown. A datapath read of the row that the
    processor writes in the same cycle is undefined in the bits that the
    write changes. proc_dout holds the last processor read through writes.
    """
    memory = [None] * WORDS
    last_proc = None
    result = []
    for cycle in cycles:
        stored = memory[cycle.dp_addr]
        if stored is None:
            dp = Expected(0, 0)
        elif cycle.proc_write and cycle.proc_addr == cycle.dp_addr:
            dp = Expected(stored, ~(stored ^ cycle.proc_din) & MASK)
        else:
            dp = Expected(stored)

        if cycle.proc_read:
            stored = memory[cycle.proc_addr]
            last_proc = Expected(0, 0) if stored is None else Expected(stored)
        result.append((last_proc, dp))

        if cycle.proc_write:
            memory[cycle.proc_addr] = cycle.proc_din
    return result


def selected_lines(cycle):
    """The processor and datapath word lines that the cycle opens."""
    return (cycle.proc_addr if cycle.proc_en else None), cycle.dp_addr


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def _bits(cycles):
    """Each bench input's level per cycle."""
    levels = {"proc_en": [c.proc_en for c in cycles], "proc_we": [c.proc_we for c in cycles]}
    for bit in range(4):
        levels[f"proc_addr{bit}"] = [(c.proc_addr >> bit) & 1 for c in cycles]
        levels[f"dp_addr{bit}"] = [(c.dp_addr >> bit) & 1 for c in cycles]
    for bit in range(WORD_BITS):
        levels[f"proc_din{bit}"] = [(c.proc_din >> bit) & 1 for c in cycles]
    return levels


def _pwl(points):
    words = [f"{time * 1e9:.4f}n {level}" for time, level in points]
    lines, line = [], "+ "
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return lines


def stimulus(name, cycles):
    """PWL sources src_<pin> for every input of the macro.

    Inputs change half a period before the edge that samples them, and the
    clocks idle low until the first edge.
    """
    levels = {pin: ["{vdd}" if bit else "0" for bit in values] for pin, values in _bits(cycles).items()}
    out = [
        "* " + "=" * 77,
        f"* {name}_stimulus.sp    generated by scripts/stimulus.py, do not edit",
        "* " + "=" * 77,
        "",
    ]
    for pin, values in levels.items():
        points = [(0, values[0])]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                change = edge_time(index) - PERIOD / 2
                points += [(change, values[index - 1]), (change + EDGE, values[index])]
        out.append(f"v_{pin} src_{pin} 0 pwl(")
        out += _pwl(points)
    for clock in ("proc_clk", "dp_clk"):
        out.append(f"v_{clock} src_{clock} 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e9:.4f}n {EDGE * 1e12:.0f}p "
                   f"{EDGE * 1e12:.0f}p {(PERIOD / 2 - EDGE) * 1e9:.4f}n {PERIOD * 1e9:.4f}n)")
    out.append(f".param run_end={(edge_time(len(cycles)) + 1e-9) * 1e9:.4f}n")
    return "\n".join(out) + "\n"
