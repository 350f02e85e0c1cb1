# =============================================================================
# test_sequences.py    bench sequences and expected reads
# =============================================================================

from pathlib import Path

from alyra import sequences as seq

ROOT = Path(__file__).resolve().parent.parent


def test_pattern_is_68_cycles_in_address_order():
    cycles = seq.pattern_cycles()
    assert len(cycles) == 68
    assert [c.proc_addr for c in cycles[:16]] == list(range(16))
    assert all(c.proc_write for c in cycles[:16]) and all(c.proc_read for c in cycles[16:32])


def test_pattern_writes_checkerboard_then_inverse():
    cycles = seq.pattern_cycles()
    assert cycles[0].proc_din == 0xAAA and cycles[1].proc_din == 0x555
    assert cycles[32].proc_din == 0x555 and cycles[33].proc_din == 0xAAA


def test_collision_leaves_unchanged_bits_defined():
    cycles = [seq.write(3, 0xF0F, 0), seq.write(3, 0xFF0, 3)]
    _, dp = seq.expected_reads(cycles)[1]
    assert dp.word == 0xF0F
    assert dp.defined == 0xF00


def test_unknown_rows_are_undefined_and_reads_hold():
    cycles = [seq.read(4, 4), seq.write(4, 0x123, 5), seq.read(4, 4), seq.write(5, 0x321, 4)]
    expected = seq.expected_reads(cycles)
    assert expected[0][0].defined == 0 and expected[0][1].defined == 0
    assert expected[2][0].word == 0x123 and expected[2][1].word == 0x123
    assert expected[3][0].word == 0x123


def test_pattern_checks_collisions_and_next_reads():
    cycles = seq.pattern_cycles()
    expected = seq.expected_reads(cycles)
    collisions = [i for i, c in enumerate(cycles) if c.proc_write and c.proc_addr == c.dp_addr]
    assert len(collisions) >= 8
    for index in collisions[1:]:
        following = expected[index + 1][1]
        after = cycles[index + 1]
        if after.dp_addr == cycles[index].proc_addr and not (after.proc_write and after.proc_addr == after.dp_addr):
            assert following.word == cycles[index].proc_din and following.defined == seq.MASK


def test_decoder_steps_every_address():
    rows = [c.proc_addr for c in seq.decoder_cycles()]
    steps = set(zip(rows, rows[1:]))
    assert (7, 8) in steps and (15, 0) in steps
    assert all((n, (n + 1) % 16) in steps for n in range(16))


def test_order_reads_follow_opposite_writes():
    cycles = seq.order_cycles()
    expected = seq.expected_reads(cycles)
    for index in range(1, len(cycles)):
        if cycles[index].proc_read and cycles[index - 1].proc_write:
            assert cycles[index - 1].proc_din == seq.inverse(expected[index][0].word)


def test_committed_stimulus_matches_generator():
    for name, make in seq.SEQUENCES.items():
        committed = (ROOT / "benches" / "stimulus" / f"{name}_stimulus.sp").read_text()
        assert committed == seq.stimulus(name, make()), f"{name}: run scripts/stimulus.py"


def test_stimulus_drives_every_pin_once():
    text = seq.stimulus("pattern", seq.pattern_cycles())
    pins = ["proc_clk", "proc_en", "proc_we", "dp_clk"] + [f"proc_addr{b}" for b in range(4)]
    pins += [f"dp_addr{b}" for b in range(4)] + [f"proc_din{b}" for b in range(12)]
    for pin in pins:
        assert text.count(f"v_{pin} src_{pin} ") == 1


def test_overwrite_words_tell_rows_and_columns_apart():
    words = seq.OVERWRITE_WORDS
    rows = seq.OVERWRITE_ROWS
    assert min(bin(a ^ b).count("1") for i, a in enumerate(words) for b in words[i + 1:]) >= 2
    signatures = [sum(((w >> column) & 1) << k for k, w in enumerate(words)) for column in range(12)]
    assert len(set(signatures)) == 12
    for bit in range(4):
        assert {(row >> bit) & 1 for row in rows} == {0, 1}


def test_pattern_overwrites_check_every_bit_of_the_distinct_word():
    cycles = seq.pattern_cycles()
    expected = seq.expected_reads(cycles)
    partial = [i for i, c in enumerate(cycles) if c.proc_write and c.proc_din in seq.OVERWRITE_WORDS]
    assert [cycles[i].proc_addr for i in partial] == sorted(seq.OVERWRITE_ROWS)
    for index in partial:
        row, word = cycles[index].proc_addr, cycles[index].proc_din
        first, second = expected[index][1], expected[index + 1][1]
        assert cycles[index].dp_addr == row and cycles[index + 1].dp_addr == row
        assert cycles[index + 1].proc_din == seq.inverse(seq.checkerboard(row))
        assert 3 <= bin(first.defined).count("1") <= 9
        assert first.word == seq.checkerboard(row) and second.word == word
        assert first.defined | second.defined == seq.MASK
        assert first.defined & second.defined == 0
        reads = [i for i in range(index + 2, len(cycles)) if cycles[i].proc_read and cycles[i].proc_addr == row]
        assert expected[reads[0]][0].word == seq.inverse(seq.checkerboard(row))


def test_power_toggles_data_on_both_ports():
    cycles = seq.power_cycles()
    expected = seq.expected_reads(cycles)
    measured = range(2, 12)
    writes = [cycles[i].proc_din for i in measured if cycles[i].proc_write]
    assert all(a == seq.inverse(b) for a, b in zip(writes, writes[1:]))
    proc = [expected[i][0] for i in measured if cycles[i].proc_read]
    assert all(p.defined == seq.MASK for p in proc)
    assert all(a.word == seq.inverse(b.word) for a, b in zip(proc, proc[1:]))
    dp = [expected[i][1] for i in measured]
    assert all(d.defined == seq.MASK for d in dp)
    assert all(a.word == seq.inverse(b.word) for a, b in zip(dp, dp[1:]))
