import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE / "cases")]

import synthetic  # noqa: E402
from wisrep_bench import pattern, pattern_post  # noqa: E402
from wisrep_bench.stimulus import Cycle, cycle_start  # noqa: E402
from wisrep_bench.waves import BenchError, read_wrdata  # noqa: E402

CASES = HERE / "cases"
VDD = 1.8
CYCLES = pattern.schedule()
READS = [k for k, cycle in enumerate(CYCLES) if cycle.checked]
# the first checked read returns 0x0000, which DOUT already shows, so it is not timed
FIRST, LATER = READS[1], READS[20]
# a read of a word whose bit 15 is 1, and one whose bit 15 is 0
ONE = next(k for k in READS if CYCLES[k].data >> 15 & 1)
ZERO = next(k for k in READS[1:] if not CYCLES[k].data >> 15 & 1)


def measure(tmp_path, drop=(), **options):
    path = synthetic.pattern_file(tmp_path / "pattern.dat", drop=drop, **options)
    return pattern_post.measure(read_wrdata(path), CYCLES, VDD)


def printed(figures):
    found = {}
    for line in figures.lines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


# access and its parts

def test_access_of_two_and_a_half_ns(tmp_path):
    found = printed(measure(tmp_path, access=2.5e-9, to_wordline=1.0e-9, to_sense=0.8e-9))
    assert found["access_ns"] == pytest.approx([2.5], abs=1e-6)
    assert found["clk_to_wl_ns"] == pytest.approx([1.0], abs=1e-6)
    assert found["wl_to_sae_ns"] == pytest.approx([0.8], abs=1e-6)
    assert found["sae_to_dout_ns"] == pytest.approx([0.7], abs=1e-6)


def test_access_of_one_and_a_quarter_ns(tmp_path):
    found = printed(measure(tmp_path, access=1.25e-9, to_wordline=0.5e-9, to_sense=0.4e-9))
    assert found["access_ns"] == pytest.approx([1.25], abs=1e-6)
    assert found["clk_to_wl_ns"] == pytest.approx([0.5], abs=1e-6)
    assert found["sae_to_dout_ns"] == pytest.approx([0.35], abs=1e-6)


@pytest.mark.parametrize("slow, fast", [(FIRST, LATER), (LATER, FIRST)])
def test_slowest_read_in_either_order(tmp_path, slow, fast):
    reads = {slow: {"access": 3.0e-9, "to_wordline": 1.4e-9}, fast: {"access": 2.0e-9}}
    figures = measure(tmp_path, reads=reads)
    found = printed(figures)
    assert figures.slowest.cycle == slow
    assert found["access_ns"] == pytest.approx([3.0], abs=1e-6)
    assert found["clk_to_wl_ns"] == pytest.approx([1.4], abs=1e-6)
    assert found["sae_to_dout_ns"] == pytest.approx([0.8], abs=1e-6)


# differential at sense enable

@pytest.mark.parametrize("small, large", [(FIRST, LATER), (LATER, FIRST)])
def test_smallest_and_largest_differential_in_either_order(tmp_path, small, large):
    reads = {small: {"slope": 0.100 / 0.8e-9}, large: {"slope": 0.220 / 0.8e-9}}
    found = printed(measure(tmp_path, reads=reads))
    assert found["dv_sense_mv"] == pytest.approx([100.0, 220.0], abs=0.01)


def test_differential_taken_on_the_rising_edge(tmp_path):
    # SAE falls at 3.5 ns, where the differential has grown to 500 mV
    found = printed(measure(tmp_path, slope=0.2e9))
    assert found["dv_sense_mv"] == pytest.approx([160.0, 160.0], abs=0.01)


def test_sense_held_high_into_a_read(tmp_path):
    found = printed(measure(tmp_path, sense_high_at_start=(LATER,)))
    assert found["dv_sense_mv"] == pytest.approx([160.0, 160.0], abs=0.01)


def wrong_way(grid, columns, cycle):
    # bitlines exchanged within one read only, where both sit at VDD at the cycle's edges
    inside = (grid >= cycle_start(cycle)) & (grid < cycle_start(cycle + 1))
    bl, blb = columns["v(xdut.bl15)"].copy(), columns["v(xdut.blb15)"].copy()
    columns["v(xdut.bl15)"][inside], columns["v(xdut.blb15)"][inside] = blb[inside], bl[inside]


def one_read(tmp_path, cycle, right_way):
    grid, columns = synthetic.build(CYCLES, reads={cycle: {"slope": 0.100 / 0.8e-9}})
    if not right_way:
        wrong_way(grid, columns, cycle)
    path = synthetic.write(tmp_path / "pattern.dat", grid, columns)
    return pattern_post.measure(read_wrdata(path), CYCLES, VDD)


@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("right_way, sign", [(True, 1), (False, -1)])
def test_differential_is_signed_by_the_data(tmp_path, value, right_way, sign):
    cycle = ONE if value else ZERO
    figures = one_read(tmp_path, cycle, right_way)
    read = next(read for read in figures.reads if read.cycle == cycle)
    assert read.differential == pytest.approx(sign * 0.100, abs=1e-5)
    assert all(other.differential == pytest.approx(0.160, abs=1e-5) for other in figures.reads if other is not read)
    found = printed(figures)
    assert found["dv_sense_mv"] == pytest.approx(sorted([sign * 100.0, 160.0]), abs=0.01)


def test_bitlines_swapped_everywhere_read_negative(tmp_path):
    found = printed(measure(tmp_path, swap_bitlines=True))
    assert found["dv_sense_mv"] == pytest.approx([-160.0, -160.0], abs=0.01)
    assert found["dv_after_write_mv"] == pytest.approx([-160.0], abs=0.01)


@pytest.mark.parametrize("group, name", [("write", "dv_after_write_mv"), ("read", "dv_after_read_mv")])
@pytest.mark.parametrize("order", [0, 1])
def test_smallest_differential_after_a_write_and_after_a_read(tmp_path, group, name, order):
    chosen = [k for k in READS if CYCLES[k - 1].kind == group][1:3]
    slopes = [0.090 / 0.8e-9, 0.130 / 0.8e-9][::1 if order else -1]
    found = printed(measure(tmp_path, reads={k: {"slope": slope} for k, slope in zip(chosen, slopes)}))
    other = "dv_after_read_mv" if group == "write" else "dv_after_write_mv"
    assert found[name] == pytest.approx([90.0], abs=0.01)
    assert found[other] == pytest.approx([160.0], abs=0.01)


def test_reads_after_writes_and_after_reads_are_both_present():
    before = {CYCLES[k - 1].kind for k in READS}
    assert before == {"write", "read"}


def short_run(tmp_path, cycles, **options):
    grid, columns = synthetic.build(cycles, **options)
    path = synthetic.write(tmp_path / "pattern.dat", grid, columns)
    return pattern_post.measure(read_wrdata(path), cycles, VDD)


def test_sequence_without_a_read_after_a_read_fails(tmp_path):
    cycles = [Cycle("idle"), Cycle("write", 3, 0x1234, phase=3), Cycle("read", 3, 0x1234, checked=True, phase=3),
              Cycle("idle")]
    with pytest.raises(BenchError, match="no checked read follows a read"):
        short_run(tmp_path, cycles)


def test_sequence_without_a_read_after_a_write_fails(tmp_path):
    cycles = [Cycle("idle"), Cycle("write", 3, 0x1234, phase=3), Cycle("idle"),
              Cycle("read", 3, 0x1234, checked=True, phase=3), Cycle("read", 3, 0x1234, checked=True, phase=3)]
    with pytest.raises(BenchError, match="no checked read follows a write"):
        short_run(tmp_path, cycles)


def test_sequence_without_the_supply_phase_fails(tmp_path):
    cycles = [Cycle("idle"), Cycle("write", 3, 0x1234, phase=1), Cycle("read", 3, 0x1234, checked=True, phase=1),
              Cycle("read", 3, 0x1234, checked=True, phase=1), Cycle("idle")]
    with pytest.raises(BenchError, match="no cycle of phase 3"):
        short_run(tmp_path, cycles)


# supply current

def test_supply_current_over_the_alternating_phase_only(tmp_path):
    currents = {"ramp": 1e-3, 1: 300e-6, 2: 500e-6, pattern.SUPPLY_PHASE: 50e-6, 4: 700e-6}
    found = printed(measure(tmp_path, currents=currents))
    assert found["idd_ua"] == pytest.approx([50.0], rel=1e-4)


def test_supply_current_is_positive_into_the_macro(tmp_path):
    found = printed(measure(tmp_path, currents={pattern.SUPPLY_PHASE: 80e-6}))
    assert found["idd_ua"] == pytest.approx([80.0], rel=1e-4)


# bit errors

def test_clean_run_has_no_bit_errors(tmp_path):
    assert measure(tmp_path).bit_errors == 0


def test_wrong_bit_counts_until_the_next_read(tmp_path):
    # the read is followed by a write, through which DOUT holds the wrong word
    assert CYCLES[LATER + 1].kind == "write" and CYCLES[LATER + 2].kind == "read"
    assert measure(tmp_path, reads={LATER: {"flip": 1 << 5}}).bit_errors == 2


def test_wrong_bit_in_a_read_followed_by_a_read(tmp_path):
    assert CYCLES[FIRST + 1].kind == "read"
    assert measure(tmp_path, reads={FIRST: {"flip": 1 << 5}}).bit_errors == 1


def test_unchecked_read_is_not_counted(tmp_path):
    cycles = [Cycle("idle"), Cycle("read", 5, phase=3), Cycle("write", 5, 0x1234, phase=3),
              Cycle("read", 5, 0x1234, checked=True, phase=3), Cycle("read", 5, 0x1234, checked=True, phase=3),
              Cycle("idle")]
    assert short_run(tmp_path, cycles, reads={1: {"flip": 1 << 5}}).bit_errors == 0
    assert short_run(tmp_path, cycles, reads={3: {"flip": 1 << 5}}).bit_errors == 1


def test_supply_level_comes_from_the_data(tmp_path):
    path = synthetic.pattern_file(tmp_path / "pattern.dat", vdd=1.62)
    assert pattern_post.supply_level(read_wrdata(path), {"SIGNOFF_VDD": "1.98"}) == pytest.approx(1.62)


# failures

def test_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        read_wrdata(tmp_path / "pattern.dat")


@pytest.mark.parametrize("name, message", [
    ("pattern_garbled.dat", "line 3 is garbled"),
    ("pattern_short_row.dat", "line 3 is garbled"),
    ("pattern_no_header.dat", "header"),
])
def test_garbled_file(name, message):
    with pytest.raises(BenchError, match=message):
        read_wrdata(CASES / name)


@pytest.mark.parametrize("column", ["v(xdut.sae)", "v(dout7)", "i(vddm)", "v(xdut.wl3)"])
def test_missing_column(tmp_path, column):
    with pytest.raises(BenchError, match=f"no column {column}".replace("(", r"\(").replace(")", r"\)")):
        measure(tmp_path, drop=[column])


def test_read_without_sense_edge(tmp_path):
    with pytest.raises(BenchError, match="no rising SAE edge"):
        measure(tmp_path, reads={LATER: {"no_sense": True}})


def test_read_that_never_settles(tmp_path):
    with pytest.raises(BenchError, match="DOUT9 never settles"):
        measure(tmp_path, reads={LATER: {"unsettled": 9}})


def test_read_without_wordline(tmp_path):
    with pytest.raises(BenchError, match="wordline .* never rises"):
        measure(tmp_path, reads={LATER: {"no_wordline": True}})


def test_clock_count_must_match_the_sequence(tmp_path):
    path = synthetic.trim_file(tmp_path / "pattern.dat", vdd=VDD)
    with pytest.raises(BenchError, match="rises 7 times"):
        pattern_post.measure(read_wrdata(path), CYCLES, VDD)


# command

def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    synthetic.pattern_file(tmp_path / pattern.DATA_FILE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pattern_post.main([]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names.count("dv_sense_mv") == 2
    assert names.count("dv_after_write_mv") == 1 and names.count("dv_after_read_mv") == 1
    assert {"bit_errors", "access_ns", "clk_to_wl_ns", "wl_to_sae_ns", "sae_to_dout_ns", "idd_ua"} <= set(names)


def test_main_without_vddio_uses_signoff_vdd(tmp_path, monkeypatch, capsys):
    synthetic.pattern_file(tmp_path / pattern.DATA_FILE, drop=["v(vddio)"], vdd=1.62)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    assert pattern_post.main([]) == 0
    assert "bit_errors = 0" in capsys.readouterr().out


def test_main_fails_without_any_supply_level(tmp_path, monkeypatch, capsys):
    synthetic.pattern_file(tmp_path / pattern.DATA_FILE, drop=["v(vddio)"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert pattern_post.main([]) == 1
    assert "supply is unknown" in capsys.readouterr().err


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pattern_post.main([]) == 1
    captured = capsys.readouterr()
    assert "no such file" in captured.err and captured.out == ""


def test_main_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pattern_post.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
