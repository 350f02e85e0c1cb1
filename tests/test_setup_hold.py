# =============================================================================
# test_setup_hold.py    setup and hold search on ideal registers
# =============================================================================

import re

import numpy as np
import pytest

from alyra import setup_hold as sh
from alyra.waves import WaveError

VDD = 1.2
STEP = 2e-12
RAMP = 40e-12
E1 = 1.2e-9
PERIOD = 1.3e-9
END = 7.8e-9
NOMINAL = [E1 + index * PERIOD for index in range(len(sh.LEVELS))]
CLOCK_DELAY = 80e-12
DELAY = 300e-12

# pin buffer delay over the clock's, by direction
BUFFER = {"rise": 20e-12, "fall": 35e-12}


def base():
    time = np.arange(0, END + STEP / 2, STEP)
    return time, {"vdd": np.full_like(time, VDD)}


def ramp(time, crossing, old, new):
    """old before crossing - RAMP / 2, new after crossing + RAMP / 2, straight between."""
    share = np.clip((time - crossing + RAMP / 2) / RAMP, 0, 1)
    return (old + (new - old) * share) * VDD


def clock(time):
    values = np.zeros_like(time)
    for edge in NOMINAL:
        values += ramp(time, edge + CLOCK_DELAY, 0, 1) - ramp(time, edge + CLOCK_DELAY + 0.5e-9, 0, 1)
    return values


def levels(time, start, changes):
    """A waveform at start, stepping to each (crossing, level) in turn."""
    values = np.full_like(time, start * VDD)
    level = start
    for crossing, new in changes:
        if new != level:
            values += ramp(time, crossing, level, new) - level * VDD
            level = new
    return values


# -----------------------------------------------------------------------------
# Ideal registers
# -----------------------------------------------------------------------------
# limits[observer] = {"setup": {"rise": s, "fall": s}, "hold": {...}} in s. A pin
# that moves inside its window leaves the output at mid-rail past the check. A
# band just outside each limit gives the right level 20% late.

def limits(setup_rise, setup_fall, hold_rise, hold_fall):
    return {"setup": {"rise": setup_rise, "fall": setup_fall}, "hold": {"rise": hold_rise, "fall": hold_fall}}


MODEL = {
    "proc_addr": {"q": limits(0.10e-9, 0.14e-9, 0.05e-9, 0.03e-9)},
    "proc_din":  {"q": limits(0.20e-9, 0.12e-9, -0.02e-9, 0.08e-9)},
    "proc_we":   {"q": limits(0.05e-9, 0.06e-9, 0.07e-9, 0.06e-9), "scan": limits(0.25e-9, 0.18e-9, 0.01e-9, -0.03e-9)},
    "dp_addr":   {"q": limits(-0.05e-9, -0.02e-9, 0.02e-9, 0.11e-9)},
}


def swapped(model):
    return {name: {node: {side: {"rise": value["fall"], "fall": value["rise"]} for side, value in sides.items()}
                   for node, sides in observers.items()} for name, observers in model.items()}


def register(time, kind, pin_moves, limit, band=0.0):
    """An observer's output for pin offsets pin_moves[index] (None where the pin holds)."""
    level, changes = 0, []
    for index, (edge, (old, new)) in enumerate(zip(NOMINAL, sh.LEVELS)):
        edge += CLOCK_DELAY
        offset, delay, acted = pin_moves[index], DELAY, new
        if offset is not None:
            way = "rise" if new else "fall"
            if offset >= limit["hold"][way]:
                acted = old
                delay *= 1.2 if offset < limit["hold"][way] + band else 1
            elif offset <= -limit["setup"][way]:
                delay *= 1.2 if offset > -limit["setup"][way] - band else 1
            else:
                changes.append((edge + delay, 0.5))
                delay = sh.WINDOW + 50e-12
        after = acted if kind == "data" else (1 - level if acted else level)
        changes.append((edge + delay, after))
        level = after
    return levels(time, 0, changes)


def simulate_ideal(model, band=0.0):
    runs = []

    def simulate(offsets):
        runs.append(dict(offsets))
        time, waves = base()
        waves["proc_clk"] = waves["dp_clk"] = clock(time)
        for name, (_, observers) in sh.CLASSES.items():
            for side in sh.SIDES:
                source = offsets[f"{name}_{side}"] * 1e-9
                moves = [None if old == new else source + BUFFER["rise" if new else "fall"] for old, new in sh.LEVELS]
                waves[f"pin_{name}_{side}"] = levels(time, 0, [(edge + CLOCK_DELAY + move, new) for edge, move, (_, new)
                                                               in zip(NOMINAL, moves, sh.LEVELS) if move is not None])
                for node, kind in observers.items():
                    waves[f"{node}_{name}_{side}"] = register(time, kind, moves, model[name][node], band)
        return time, waves

    return simulate, runs


def resolution(side, steps):
    safe, unsafe = sh.BRACKET[side]
    return abs(safe - unsafe) * 1e-9 / 2 ** steps


# -----------------------------------------------------------------------------
# One register at one edge
# -----------------------------------------------------------------------------

def test_kept_level_has_no_delay_and_a_glitch_fails():
    time, _ = base()
    steady = np.full_like(time, VDD)
    assert sh.response(time, steady, 2e-9, VDD) == (1, 1, None)
    glitch = steady - 0.2 * VDD * np.exp(-(((time - 2.3e-9) / 50e-12) ** 2))
    assert sh.response(time, glitch, 2e-9, VDD) is None


def test_change_gives_its_delay():
    time, _ = base()
    values = levels(time, 1, [(2e-9 + 150e-12, 0)])
    before, after, delay = sh.response(time, values, 2e-9, VDD)
    assert (before, after) == (1, 0)
    assert delay == pytest.approx(150e-12, abs=1e-12)


def test_output_between_levels_fails():
    time, _ = base()
    assert sh.response(time, np.full_like(time, 0.5 * VDD), 2e-9, VDD) is None
    late = levels(time, 0, [(2e-9 + 1.5e-9, 1)])
    assert sh.response(time, late, 2e-9, VDD) == (0, 0, None)


def test_run_too_short_for_the_window_raises():
    time, _ = base()
    with pytest.raises(WaveError, match="ends"):
        sh.response(time, np.zeros_like(time), END - 0.5e-9, VDD)


@pytest.mark.parametrize("kind, side, before, old, new, wanted", [
    ("data", "setup", 0, 0, 1, 1),
    ("data", "hold", 0, 0, 1, 0),
    ("data", "setup", 0, 1, 0, 0),
    ("data", "hold", 0, 1, 0, 1),
    ("scan_enable", "setup", 0, 0, 1, 1),
    ("scan_enable", "hold", 0, 0, 1, 0),
    ("scan_enable", "setup", 1, 1, 0, 1),
    ("scan_enable", "hold", 1, 1, 0, 0),
    ("scan_enable", "hold", 1, 1, 1, 0),
])
def test_wanted_level(kind, side, before, old, new, wanted):
    assert sh.wanted_level(kind, side, before, old, new) == wanted


def test_unknown_kind_raises():
    with pytest.raises(ValueError):
        sh.wanted_level("latch", "setup", 0, 0, 1)


# -----------------------------------------------------------------------------
# Pins and clocks
# -----------------------------------------------------------------------------

def test_pin_offset_is_signed_from_the_clock():
    time, _ = base()
    edge = 3e-9
    early = levels(time, 0, [(edge - 0.2e-9, 1)])
    late = levels(time, 1, [(edge + 0.15e-9, 0)])
    assert sh.pin_offset(time, early, edge, "rise", VDD) == pytest.approx(-0.2e-9, abs=1e-12)
    assert sh.pin_offset(time, late, edge, "fall", VDD) == pytest.approx(0.15e-9, abs=1e-12)


def test_pin_offset_ignores_the_neighbouring_edges_moves():
    time, _ = base()
    edge = 3e-9
    values = levels(time, 0, [(edge - 0.7e-9, 1), (edge + 1.3e-9 - 0.7e-9, 0)])
    assert sh.pin_offset(time, values, edge, "rise", VDD) == pytest.approx(-0.7e-9, abs=1e-12)


def test_pin_moving_the_other_way_or_twice_raises():
    time, _ = base()
    edge = 3e-9
    with pytest.raises(WaveError):
        sh.pin_offset(time, levels(time, 1, [(edge, 0)]), edge, "rise", VDD)
    with pytest.raises(WaveError):
        sh.pin_offset(time, levels(time, 0, [(edge - 0.1e-9, 1), (edge + 0.1e-9, 0)]), edge, "rise", VDD)
    with pytest.raises(WaveError):
        sh.pin_offset(time, np.zeros_like(time), edge, "rise", VDD)


def test_clock_edges_need_one_rise_at_each():
    time, _ = base()
    edges = sh.clock_edges(time, clock(time), NOMINAL, VDD)
    assert edges == pytest.approx([edge + CLOCK_DELAY for edge in NOMINAL], abs=1e-12)
    with pytest.raises(WaveError, match="rises 0 times"):
        sh.clock_edges(time, clock(time), NOMINAL + [END - 0.1e-9], VDD)


# -----------------------------------------------------------------------------
# Judging and searching
# -----------------------------------------------------------------------------

def test_judge_passes_each_side_far_from_its_limits():
    simulate, _ = simulate_ideal(MODEL)
    offsets = {f"{name}_{side}": sh.BRACKET[side][0] for name in sh.CLASSES for side in sh.SIDES}
    time, waves = simulate(offsets)
    edges = {name: sh.clock_edges(time, waves[name], NOMINAL, VDD) for name in ("proc_clk", "dp_clk")}
    passed, pins, delays = sh.judge(time, waves, "proc_we", "hold", edges)
    assert passed
    safe = sh.BRACKET["hold"][0] * 1e-9
    assert pins == pytest.approx([safe + 20e-12, safe + 35e-12, safe + 20e-12, safe + 35e-12], abs=1e-12)
    assert delays[("q", 1)] == pytest.approx(DELAY, abs=1e-12)
    assert ("scan", 0) not in delays


def test_judge_fails_the_hold_side_inside_the_window():
    simulate, _ = simulate_ideal(MODEL)
    offsets = {f"{name}_{side}": 0.0 for name in sh.CLASSES for side in sh.SIDES}
    time, waves = simulate(offsets)
    edges = {name: sh.clock_edges(time, waves[name], NOMINAL, VDD) for name in ("proc_clk", "dp_clk")}
    assert not sh.judge(time, waves, "proc_addr", "hold", edges)[0]
    assert not sh.judge(time, waves, "proc_din", "setup", edges)[0]


def test_judge_with_a_missing_register_raises():
    simulate, _ = simulate_ideal(MODEL)
    time, waves = simulate({f"{name}_{side}": 0.0 for name in sh.CLASSES for side in sh.SIDES})
    edges = {name: sh.clock_edges(time, waves[name], NOMINAL, VDD) for name in ("proc_clk", "dp_clk")}
    del waves["scan_proc_we_setup"]
    with pytest.raises(WaveError, match="scan_proc_we_setup"):
        sh.judge(time, waves, "proc_we", "setup", edges)


@pytest.mark.parametrize("model", [MODEL, swapped(MODEL)], ids=["as_given", "directions_swapped"])
def test_search_finds_every_limit_on_the_safe_side(model):
    simulate, runs = simulate_ideal(model)
    best = sh.bisect(simulate, NOMINAL, steps=6)
    assert len(runs) == 7
    spread = BUFFER["fall"] - BUFFER["rise"]
    for name in sh.CLASSES:
        for side in sh.SIDES:
            true = max(limit[side][way] for limit in model[name].values() for way in ("rise", "fall"))
            found = max(-pin for pin in best[name, side]) if side == "setup" else max(best[name, side])
            assert true - 1e-12 <= found <= true + resolution(side, 6) + spread + 1e-12, (name, side)


def test_figures_from_the_search():
    simulate, _ = simulate_ideal(MODEL)
    result = sh.figures(sh.bisect(simulate, NOMINAL, steps=6), [0.31e-9, 0.22e-9, 0.27e-9])
    assert 0.25 <= result["setup_ns"] <= 0.25 + resolution("setup", 6) * 1e9 + 0.016
    assert 0.25 <= result["proc_we_setup_ns"] == result["setup_ns"]
    assert 0.11 <= result["hold_ns"] <= 0.11 + resolution("hold", 6) * 1e9 + 0.016
    assert result["dp_addr_hold_ns"] == result["hold_ns"]
    assert result["launch_ns"] == pytest.approx(0.22)
    assert result["hold_slack_ns"] == pytest.approx(0.22 - result["hold_ns"])


@pytest.mark.parametrize("side", sh.SIDES)
def test_a_slow_change_past_the_limit_counts_against_it(side):
    simulate, _ = simulate_ideal(MODEL, band=60e-12)
    best = sh.bisect(simulate, NOMINAL, steps=6)
    if side == "hold":
        assert max(best["dp_addr", "hold"]) >= 0.11e-9 + 60e-12 - 1e-12
    else:
        assert max(-pin for pin in best["proc_we", "setup"]) >= 0.25e-9 + 60e-12 - 1e-12


def test_search_stops_when_the_safe_end_fails():
    model = {name: dict(observers) for name, observers in MODEL.items()}
    model["proc_din"] = {"q": limits(0.9e-9, 0.1e-9, 0.0, 0.0)}
    simulate, _ = simulate_ideal(model)
    with pytest.raises(WaveError, match="proc_din fails its setup"):
        sh.bisect(simulate, NOMINAL, steps=2)


def test_limit_beyond_the_unsafe_end_is_reported_one_step_short():
    model = {name: dict(observers) for name, observers in MODEL.items()}
    model["proc_addr"] = {"q": limits(-0.3e-9, -0.3e-9, 0.32e-9, 0.32e-9)}
    model["dp_addr"] = {"q": limits(0.35e-9, 0.35e-9, -0.3e-9, -0.3e-9)}
    simulate, _ = simulate_ideal(model)
    best = sh.bisect(simulate, NOMINAL, steps=3)
    last_setup = sh.BRACKET["setup"][1] * 1e-9 - resolution("setup", 3)
    last_hold = sh.BRACKET["hold"][1] * 1e-9 + resolution("hold", 3)
    assert max(-pin for pin in best["proc_addr", "setup"]) == pytest.approx(-last_setup - BUFFER["rise"], abs=1e-12)
    assert max(best["dp_addr", "hold"]) == pytest.approx(last_hold + BUFFER["fall"], abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.05, 0.09), (0.09, 0.05)])
def test_figures_take_the_worst_class(first, second):
    best = {(name, side): [-0.1e-9, -0.1e-9] if side == "setup" else [0.0, 0.0] for name in sh.CLASSES for side in sh.SIDES}
    best["proc_addr", "hold"] = [first * 1e-9, 0.01e-9]
    best["dp_addr", "hold"] = [0.02e-9, second * 1e-9]
    best["proc_din", "setup"] = [-first * 1e-9, -0.2e-9]
    best["proc_we", "setup"] = [-second * 1e-9, -0.3e-9]
    result = sh.figures(best, [0.3e-9, 0.2e-9])
    assert result["hold_ns"] == pytest.approx(0.09)
    assert result["setup_ns"] == pytest.approx(0.3)
    assert result["proc_addr_hold_ns"] == pytest.approx(first)
    assert result["dp_addr_hold_ns"] == pytest.approx(second)
    assert result["hold_slack_ns"] == pytest.approx(0.2 - 0.09)


# -----------------------------------------------------------------------------
# Launch and replay
# -----------------------------------------------------------------------------

def launch_waves(proc_delays=(0.25e-9, 0.21e-9), dp_delays=(0.19e-9, 0.23e-9)):
    time, waves = base()
    waves["proc_clk"] = waves["dp_clk"] = clock(time)
    for pin, delays in (("launch_proc", proc_delays), ("launch_dp", dp_delays)):
        waves[pin] = levels(time, 0, [(NOMINAL[index] + CLOCK_DELAY + delay, 1 - index) for index, delay in enumerate(delays)])
    return time, waves


def test_launch_takes_both_edges_of_both_registers():
    time, waves = launch_waves()
    found = sh.launch_times(time, waves, NOMINAL[:2])
    assert found == pytest.approx([0.25e-9, 0.21e-9, 0.19e-9, 0.23e-9], abs=1e-12)


def test_launch_in_one_direction_only_raises():
    time, waves = launch_waves()
    waves["launch_dp"] = levels(time, 0, [(NOMINAL[0] + CLOCK_DELAY + 0.2e-9, 1)])
    with pytest.raises(WaveError):
        sh.launch_times(time, waves, NOMINAL[:2])
    del waves["launch_dp"]
    with pytest.raises(WaveError, match="launch_dp"):
        sh.launch_times(time, waves, NOMINAL[:2])


def parse_pwl(text, node):
    line = re.search(rf"(?ms)^breplay_{node} {node} 0 v=pwl\(time,(.*?)\)$", text).group(1)
    numbers = [float(word) for word in re.findall(r"[-\d.e+]+", line.replace("\n+", " "))]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_replay_repeats_the_recorded_period():
    time, waves = base()
    for recorded, _ in sh.RECORDED:
        waves[recorded] = clock(time)
    start, shifts = E1 - 0.3e-9, [index * PERIOD for index in range(3)]
    text = sh.replay(time, waves, start, PERIOD, shifts)
    replay_time, values = parse_pwl(text, "proc_ck")
    assert np.all(np.diff(replay_time) > 0)
    rises = sh.crossings(replay_time, values, VDD / 2, "rise")
    assert rises == pytest.approx([E1 + CLOCK_DELAY + shift for shift in shifts], abs=1e-12)


def test_replay_of_an_unsettled_period_raises():
    time, waves = base()
    for recorded, _ in sh.RECORDED:
        waves[recorded] = clock(time) + 0.05 * (time > E1 + 0.7e-9)
    with pytest.raises(WaveError, match="not settled"):
        sh.replay(time, waves, E1 - 0.3e-9, PERIOD, [0.0])


# -----------------------------------------------------------------------------
# Decks and running
# -----------------------------------------------------------------------------

def test_deck_param_needs_exactly_one_line():
    assert sh.deck_param(".param e1 = 1.2\n", "e1") == 1.2
    with pytest.raises(WaveError):
        sh.deck_param(".param e1 = 1.2\n.param e1 = 1.3\n", "e1")
    with pytest.raises(WaveError):
        sh.deck_param("* nothing\n", "e1")


def test_probe_deck_holds_and_writes_every_probe():
    text = sh.PROBES.read_text()
    written = text[text.index("wrdata"):text.index(".endc")]
    for name, (clock_pin, observers) in sh.CLASSES.items():
        register_clock = "proc_ck" if clock_pin == "proc_clk" else "dp_ck"
        for side in sh.SIDES:
            assert re.search(rf"(?m)^x{name}_{side}\s+{register_clock}\s.*offset={{{name}_{side}}}$", text)
            for node in ["pin", *observers]:
                assert f"v({node}_{name}_{side})" in written
    assert sh.deck_param(text, "edges") == len(sh.LEVELS)


def test_decks_share_their_period():
    blocks, probes = sh.BLOCKS.read_text(), sh.PROBES.read_text()
    assert sh.deck_param(blocks, "period") == sh.deck_param(probes, "period")
    assert sh.deck_param(blocks, "e1") - sh.REPLAY_LEAD * 1e9 >= 0.4 - 1e-9
    written = blocks[blocks.index("wrdata"):blocks.index(".endc")]
    for recorded, _ in sh.RECORDED:
        assert f"v({recorded})" in written


def test_missing_input_files_raise(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        sh.Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")


def test_main_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert sh.main([]) == 1
    assert "not set" in capsys.readouterr().err
    assert sh.main(["six"]) == 2


# -----------------------------------------------------------------------------
# Register wiring behind the probes
# -----------------------------------------------------------------------------
# The probes stand in for the blocks' input registers on the recorded clock, so a
# register moved off that clock, or an input given another kind of load, must fail
# here rather than go unseen by the search.

PINS = {
    "sg13g2_dfrbp_1":  ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"),
    "sg13g2_dfrbpq_1": ("Q", "CLK", "D", "RESET_B", "VDD", "VSS"),
    "alyra_data_register": ("D", "LOAD", "CLK", "Q", "VDD", "VSS"),
    "sg13g2_buf_1":    ("X", "A", "VDD", "VSS"),
    "sg13g2_buf_2":    ("X", "A", "VDD", "VSS"),
    "sg13g2_buf_4":    ("X", "A", "VDD", "VSS"),
}
REGISTERS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_1", "alyra_data_register")
BLOCKS = {
    "alyra_control_proc": ("proc_clk", ["proc_en", "proc_we"] + [f"proc_addr{bit}" for bit in range(4)]
                           + [f"proc_din{bit}" for bit in range(12)]),
    "alyra_control_dp":   ("dp_clk", [f"dp_addr{bit}" for bit in range(4)]),
}
PROBES = {"proc_addr": "probe_buffered_data", "proc_en": "probe_buffered_data", "proc_din": "probe_write_data",
          "proc_we": "probe_write", "dp_addr": "probe_data"}


def instances(text, subcircuit):
    """{instance: (cell, {pin: node})} of the kit cells in one subcircuit."""
    body = re.search(rf"(?ms)^\.subckt {subcircuit}\b.*?^\.ends", re.sub(r"\n\+", " ", text)).group(0)
    found = {}
    for line in body.splitlines():
        words = line.split("*")[0].split()
        if words and words[0].lower().startswith("x") and words[-1] in PINS:
            nodes = [word for word in words[1:-1] if "=" not in word]
            assert len(nodes) == len(PINS[words[-1]]), line
            found[words[0]] = (words[-1], dict(zip(PINS[words[-1]], nodes)))
    return found


def loads(cells, node):
    return sorted((cell, pin) for name, (cell, pins) in cells.items() for pin, net in pins.items()
                  if net == node and pin not in ("X", "Q", "Q_N", "VDD", "VSS"))


@pytest.mark.parametrize("block", BLOCKS)
def test_every_input_register_is_on_the_recorded_clock(block):
    clock_pin, _ = BLOCKS[block]
    cells = instances((sh.ROOT / "spice" / f"{block}.spice").read_text(), block)
    recorded = [name for name, _ in sh.RECORDED if name.startswith("x")]
    assert any(name.endswith(".clk") for name in recorded)
    buffers = [pins for cell, pins in cells.values() if cell.startswith("sg13g2_buf") and pins["X"] == "clk"]
    assert buffers == [{"X": "clk", "A": clock_pin, "VDD": "vdd", "VSS": "vss"}]
    registers = [pins for cell, pins in cells.values() if cell in REGISTERS]
    assert len(registers) >= 5
    assert all(pins["CLK"] == "clk" for pins in registers)


@pytest.mark.parametrize("block", BLOCKS)
def test_every_input_has_the_loads_of_its_probe(block):
    _, inputs = BLOCKS[block]
    cells = instances((sh.ROOT / "spice" / f"{block}.spice").read_text(), block)
    probes = sh.PROBES.read_text()
    for pin in inputs:
        probe = instances(probes, PROBES[re.sub(r"\d+$", "", pin)])
        assert loads(cells, pin) == loads(probe, "pin"), pin
        driven = [pins["X"] for cell, pins in cells.values() if cell.startswith("sg13g2_buf") and pins["A"] == pin]
        probe_driven = [pins["X"] for cell, pins in probe.values() if cell.startswith("sg13g2_buf") and pins["A"] == "pin"]
        assert [loads(cells, node)[:1] for node in driven] == [loads(probe, node)[:1] for node in probe_driven], pin
