import re
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE / "cases")]

import synthetic  # noqa: E402
from wisrep_bench import pattern, pattern_post, stimulus  # noqa: E402
from wisrep_bench.waves import BenchError, read_wrdata  # noqa: E402

CYCLES = pattern.schedule()


def column(bit):
    return tuple(pattern.word_data(word) >> bit & 1 for word in range(16))


# data

def test_all_words_differ():
    assert len({pattern.word_data(word) for word in range(16)}) == 16


def test_all_columns_differ():
    assert len({column(bit) for bit in range(16)}) == 16


def test_columns_three_and_seven_exchanged_are_seen(tmp_path):
    path = synthetic.pattern_file(tmp_path / "pattern.dat", swap_bits=(3, 7))
    assert pattern_post.measure(read_wrdata(path), CYCLES, 1.8).bit_errors > 0


def test_complement_reads_every_bit_both_ways():
    checked = [cycle.data for cycle in CYCLES if cycle.checked]
    for bit in range(16):
        assert {word >> bit & 1 for word in checked} == {0, 1}


# sequence

def test_fewest_cycles():
    # every word needs two writes and a read of each, so 64 busy cycles is the least
    busy = [cycle for cycle in CYCLES if cycle.selected]
    assert len(busy) == 4 * 16
    assert len(CYCLES) == len(busy) + 2


def test_each_word_gets_its_data_then_the_complement():
    for word in range(16):
        written = [cycle.data for cycle in CYCLES if cycle.kind == "write" and cycle.address == word]
        assert written == [pattern.word_data(word), pattern.word_data(word) ^ 0xFFFF]


def test_each_word_is_read_in_both_data():
    for word in range(16):
        read = [cycle.data for cycle in CYCLES if cycle.kind == "read" and cycle.address == word]
        assert sorted(read) == sorted([pattern.word_data(word), pattern.word_data(word) ^ 0xFFFF])


def test_each_word_is_read_after_a_write_and_after_a_read():
    for word in range(16):
        before = {CYCLES[k - 1].kind for k, cycle in enumerate(CYCLES) if cycle.kind == "read" and cycle.address == word}
        assert before == {"write", "read"}, word


def test_reads_expect_what_was_written():
    memory = {}
    for cycle in CYCLES:
        if cycle.kind == "write":
            memory[cycle.address] = cycle.data
        elif cycle.kind == "read":
            assert cycle.checked and cycle.data == memory[cycle.address]


def test_each_checked_read_but_the_first_moves_dout():
    words = [cycle.data for cycle in CYCLES if cycle.checked]
    assert all(a != b for a, b in zip(words, words[1:]))


def test_dout_is_held_through_writes():
    after_read = [k for k, cycle in enumerate(CYCLES[1:], 1) if cycle.kind == "write" and CYCLES[k - 1].kind == "read"]
    assert len(after_read) == 15


def test_supply_phase_alternates_full_word_writes_and_reads():
    phase = [k for k, cycle in enumerate(CYCLES) if cycle.phase == pattern.SUPPLY_PHASE]
    assert phase == list(range(phase[0], phase[0] + 30))
    kinds = [CYCLES[k].kind for k in phase]
    assert kinds == ["write", "read"] * 15
    memory = {}
    for k, cycle in enumerate(CYCLES):
        if cycle.kind == "write":
            if k in phase:
                assert cycle.data ^ memory[cycle.address] == 0xFFFF
            memory[cycle.address] = cycle.data


def test_starts_and_ends_deselected():
    assert CYCLES[0].kind == "idle" and CYCLES[-1].kind == "idle"


# address faults

def stray_reads(victim, source):
    """Read overrides for a macro in which every write to source also lands on victim."""
    memory, reads = {}, {}
    for k, cycle in enumerate(CYCLES):
        if cycle.kind == "write":
            memory[cycle.address] = cycle.data
            if cycle.address == source:
                memory[victim] = cycle.data
        elif cycle.checked and memory[cycle.address] != cycle.data:
            reads[k] = {"flip": memory[cycle.address] ^ cycle.data}
    return reads


NEIGHBOURS = [(word, word + step) for word in range(16) for step in (-1, 1) if 0 <= word + step < 16]


@pytest.mark.parametrize("victim, source", NEIGHBOURS)
def test_write_that_also_lands_on_a_neighbouring_row_is_seen(tmp_path, victim, source):
    path = synthetic.pattern_file(tmp_path / "pattern.dat", reads=stray_reads(victim, source))
    assert pattern_post.measure(read_wrdata(path), CYCLES, 1.8).bit_errors > 0


def test_stray_write_model_is_silent_without_a_fault():
    assert stray_reads(3, 3) == {}


@pytest.mark.parametrize("low, high", [(1, 2), (5, 6), (0, 15)])
def test_swapped_pair_of_words_is_seen(tmp_path, low, high):
    # both rows move together, so every read returns the right data and only the wordline shows it
    grid, columns = synthetic.build(CYCLES)
    first, second = f"v(xdut.wl{low})", f"v(xdut.wl{high})"
    columns[first], columns[second] = columns[second], columns[first]
    path = synthetic.write(tmp_path / "pattern.dat", grid, columns)
    with pytest.raises(BenchError, match=rf"wordline ({low}|{high}) never rises"):
        pattern_post.measure(read_wrdata(path), CYCLES, 1.8)


# deck

DECK = pattern.deck()


def test_committed_deck_is_current():
    assert (ROOT / "benches" / "pattern.sp").read_text() == DECK


def test_title_then_generator_line():
    lines = DECK.splitlines()
    assert not lines[0].startswith("*")
    assert lines[1] == "* generated by python3 -m wisrep_bench.pattern > benches/pattern.sp"


def test_macro_instance_follows_the_interface():
    line = next(line for line in DECK.splitlines() if line.startswith("xdut "))
    ports = (["clk", "csb", "web"] + [f"addr{i}" for i in range(4)] + [f"din{i}" for i in range(16)]
             + [f"dout{i}" for i in range(16)] + [f"trim{i}" for i in range(3)] + ["vddm", "0"])
    assert line.split()[1:] == ports + ["wisrep"]


def test_every_input_is_buffered_from_vddio():
    joined = DECK.replace("\n+", "")
    for pin in stimulus.INPUTS + stimulus.TRIMS:
        assert re.search(rf"(?m)^v{pin} {pin}_source 0 pwl\(", joined)
        assert re.search(rf"(?m)^xdrive_{pin} {pin}_source 0 0 vddio vddio {pin} sky130_fd_sc_hd__buf_2$", joined)


def test_every_output_is_loaded():
    for bit in range(16):
        assert f"xload_dout{bit} dout{bit} 0 0 vddio vddio dout{bit}_load sky130_fd_sc_hd__inv_1" in DECK
        assert f"cload_dout{bit} dout{bit} 0 10f" in DECK


def test_supplies_ramp_to_vdd():
    assert "vddm vddm 0 pwl(0 0 20n {vdd})" in DECK
    assert "vddio vddio 0 pwl(0 0 20n {vdd})" in DECK


def test_run_settings():
    assert "set num_threads=1" in DECK
    assert re.search(r"(?m)^\.tran 20p 1381n 0 1n$", DECK)
    assert re.search(r"(?m)^\.options trtol=0.5$", DECK)
    assert re.search(r"(?m)^\.options bypass=1$", DECK)
    assert re.search(r"(?m)^wrdata pattern\.dat ", DECK)
    for vector in pattern.vectors():
        assert vector in DECK.split("wrdata")[1]


def test_default_trim_code():
    ramp, levels = stimulus.pin_levels(CYCLES, stimulus.DEFAULT_TRIM)
    assert [levels[f"trim{i}"][0] for i in range(3)] == [0, 0, 1]


def test_inputs_move_only_at_falling_clock_edges():
    ramp, levels = stimulus.pin_levels(CYCLES, 4)
    falling = {round(stimulus.cycle_start(k) - stimulus.PERIOD / 2, 15) for k in range(len(CYCLES))}
    for pin, values in levels.items():
        points = stimulus.data_points(ramp[pin], values)
        changes = [points[i][0] for i in range(1, len(points)) if points[i][1] != points[i - 1][1]]
        starts = [time - stimulus.EDGE for time in changes if time > stimulus.RAMP]
        assert {round(time, 15) for time in starts} <= falling, pin


def test_ramp_holds_clock_low_and_chip_deselected():
    ramp, _ = stimulus.pin_levels(CYCLES, 4)
    assert ramp["csb"] == 1
    assert stimulus.clock_points(len(CYCLES))[1] == (stimulus.FIRST_RISE, 0)
    assert stimulus.FIRST_RISE - stimulus.PERIOD / 2 > stimulus.RAMP


def test_sense_nodes_are_saved():
    saved = DECK.split("wrdata")[1]
    for bit in (6, 9, 15):
        assert f"v(xdut.xcol{bit}.sa)" in saved and f"v(xdut.xcol{bit}.sab)" in saved
    assert "v(xdut.strobe)" in saved


def instances(level):
    lines = (ROOT / "spice" / level).read_text().splitlines()
    return {words[0].lower(): words for words in map(str.split, lines) if words and not words[0].startswith("*")}


def test_saved_sense_nodes_are_nets_of_the_netlist():
    top, column = instances("wisrep.spice"), instances("column.spice")
    for bit in (6, 9, 15):
        assert top[f"xcol{bit}"][-1] == "column"
    assert column["xsense"][5:7] == ["SA", "SAB"] and column["xsense"][-1] == "sense_amp"
    assert "STROBE" in top["xctl"] and "STROBE" not in top[".subckt"]
