import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE / "cases")]

import synthetic  # noqa: E402
from wisrep_bench import trim  # noqa: E402
from wisrep_bench.waves import BenchError, read_wrdata  # noqa: E402

CASES = HERE / "cases"


def results(first_pass):
    return [trim.CodeResult(code, code >= first_pass, code >= first_pass, 0.0, 0.0) for code in trim.CODES]


# procedure

@pytest.mark.parametrize("first_pass, kept", [(0, 1), (3, 4), (6, 7)])
def test_first_pass_plus_guard_step(first_pass, kept):
    assert trim.kept_code(results(first_pass)) == kept


def test_first_pass_at_seven_is_rejected():
    with pytest.raises(trim.Rejected, match="code 7"):
        trim.kept_code(results(7))


def test_no_pass_is_rejected():
    with pytest.raises(trim.Rejected, match="no code"):
        trim.kept_code(results(8))


def test_both_reads_needed():
    mixed = [trim.CodeResult(code, True, code >= 5, 0.0, 0.0) for code in trim.CODES]
    assert trim.kept_code(mixed) == 6
    mixed = [trim.CodeResult(code, code >= 2, True, 0.0, 0.0) for code in trim.CODES]
    assert trim.kept_code(mixed) == 3


def test_later_failure_does_not_move_the_kept_code():
    # the tester stops at the first pass and never sees the codes above it
    passes = [False, False, True, False, True, True, True, True]
    found = [trim.CodeResult(code, passed, passed, 0.0, 0.0) for code, passed in zip(trim.CODES, passes)]
    assert trim.kept_code(found) == 3


def test_gap_in_results_fails():
    with pytest.raises(BenchError, match="code 1"):
        trim.kept_code([result for result in results(4) if result.code != 1])


# one run

def evaluate(tmp_path, **options):
    path = synthetic.trim_file(tmp_path / "trim.dat", **options)
    return trim.evaluate(read_wrdata(path), 3, options.get("vdd", 1.62))


def test_passing_run_and_its_differentials(tmp_path):
    result = evaluate(tmp_path, dv_zero_mv=100.0, dv_one_mv=140.0)
    assert result.passed
    assert result.dv_zero_mv == pytest.approx(100.0, abs=0.01)
    assert result.dv_one_mv == pytest.approx(140.0, abs=0.01)


def test_differentials_keep_their_reads(tmp_path):
    result = evaluate(tmp_path, dv_zero_mv=150.0, dv_one_mv=60.0)
    assert (result.dv_zero_mv, result.dv_one_mv) == pytest.approx((150.0, 60.0), abs=0.01)


def test_swapped_bitlines_give_the_same_magnitude(tmp_path):
    result = evaluate(tmp_path, dv_zero_mv=100.0, dv_one_mv=140.0, swap_bitlines=True)
    assert (result.dv_zero_mv, result.dv_one_mv) == pytest.approx((100.0, 140.0), abs=0.01)


def test_read_as_zero_fails(tmp_path):
    result = evaluate(tmp_path, read_zero=False)
    assert not result.read_zero and result.read_one and not result.passed


def test_read_as_one_fails(tmp_path):
    result = evaluate(tmp_path, read_one=False)
    assert result.read_zero and not result.read_one and not result.passed


def test_unsettled_output_fails_the_read(tmp_path):
    zero = [k for k, cycle in enumerate(trim.schedule()) if cycle.checked][0]
    result = evaluate(tmp_path, reads={zero: {"unsettled": trim.BIT}})
    assert not result.read_zero


def test_read_without_sense_edge_is_an_error(tmp_path):
    one = [k for k, cycle in enumerate(trim.schedule()) if cycle.checked][1]
    with pytest.raises(BenchError, match="no rising SAE edge"):
        evaluate(tmp_path, reads={one: {"no_sense": True}})


def test_missing_column_is_an_error(tmp_path):
    with pytest.raises(BenchError, match=r"no column v\(xdut.sae\)"):
        evaluate(tmp_path, drop=["v(xdut.sae)"])


# ngspice log

def test_good_log_passes():
    trim.check_log((CASES / "trim_output_good.txt").read_text(), 25, "good")


@pytest.mark.parametrize("name, message", [
    ("trim_output_error.txt", "unknown subckt"),
    ("trim_output_aborted.txt", "Timestep too small"),
    ("trim_output_truncated.txt", "no analysis"),
    ("trim_output_wrong_temp.txt", "-40 C, not 25 C"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(BenchError, match=message):
        trim.check_log((CASES / name).read_text(), 25, name)


# decks

def test_search_deck_overrides_the_corner_after_the_header():
    lines = trim.deck(2, "/run/header.spice", "/run/cells.spice", "trim_code2.dat", True).splitlines()
    header = lines.index('.include "/run/header.spice"')
    netlist = lines.index('.include "/run/cells.spice"')
    assert header < lines.index(".temp 25") < netlist
    assert header < lines.index(".param vdd=1.62") < netlist


def test_kept_deck_keeps_the_corner():
    text = trim.deck(4, "/run/header.spice", "/run/cells.spice", "trim_kept.dat", False)
    assert ".temp" not in text and ".param vdd" not in text


def test_deck_sets_the_code_on_the_pins():
    text = trim.deck(5, "/h", "/n", "d.dat", True)
    for pin, high in (("trim0", True), ("trim1", False), ("trim2", True)):
        source = next(line for line in text.splitlines() if line.startswith(f"v{pin} "))
        assert ("{vdd}" in source) == high


def test_sequence_reads_the_far_cell_both_ways():
    cycles = trim.schedule()
    assert {cycle.address for cycle in cycles if cycle.selected} == {15}
    checked = [cycle.data >> 15 & 1 for cycle in cycles if cycle.checked]
    assert checked == [0, 1]
    first_read = next(cycle for cycle in cycles if cycle.kind == "read")
    assert first_read.data >> 15 & 1


# command, with a stand-in for ngspice

def command(tmp_path, **fake):
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    script.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text(".temp -40\n.param vdd=1.8\n")
    (run / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(run),
                       SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_NETLIST=str(run / "cells.spice"),
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="-40", SIGNOFF_PROCESS="ss", SIGNOFF_CORNER="ss",
                       **{f"FAKE_{key.upper()}": str(value) for key, value in fake.items()})
    return subprocess.run([sys.executable, "-m", "wisrep_bench.trim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figure(stdout, name):
    return [float(line.split("=")[1]) for line in stdout.splitlines() if line.split("=")[0].strip() == name]


def test_command_keeps_code_and_measures_it(tmp_path):
    done = command(tmp_path, first_pass=3)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "kept_code") == [4]
    assert figure(done.stdout, "dv_trimmed_mv") == pytest.approx([120.0, 130.0], abs=0.01)
    kept = (tmp_path / "run" / "trim_kept.sp").read_text()
    assert kept.startswith("wisrep trim, code 4,")


def test_command_stops_at_the_first_pass(tmp_path):
    done = command(tmp_path, first_pass=3)
    assert figure(done.stdout, "pass_code3") == [1]
    assert not figure(done.stdout, "pass_code4")
    assert not (tmp_path / "run" / "trim_code4.sp").exists()


def test_command_rejects_without_a_figure(tmp_path):
    done = command(tmp_path, first_pass=7)
    assert done.returncode != 0
    assert not figure(done.stdout, "dv_trimmed_mv")
    assert "rejected" in done.stderr and "code 7" in done.stderr


def test_command_rejects_when_nothing_passes(tmp_path):
    done = command(tmp_path, first_pass=8)
    assert done.returncode != 0 and not figure(done.stdout, "dv_trimmed_mv")
    assert "rejected" in done.stderr


@pytest.mark.parametrize("fault, message", [
    ("exit", "ngspice exited with 1"),
    ("error_log", "Timestep too small"),
    ("no_sense", r"no column v\(xdut.sae\)"),
])
def test_command_fails_on_a_broken_run(tmp_path, fault, message):
    done = command(tmp_path, fault=fault)
    assert done.returncode != 0
    assert not figure(done.stdout, "dv_trimmed_mv")
    assert re.search(message, done.stderr), done.stderr


def test_command_needs_the_signoff_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "wisrep_bench.trim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr
