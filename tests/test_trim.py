import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE / "cases")]

import trim_waves  # noqa: E402
from wisrep_bench import stimulus, trim  # noqa: E402
from wisrep_bench.waves import BenchError, Waves, read_wrdata, sense_edge  # noqa: E402

CASES = HERE / "cases"
CHECKED = [k for k, cycle in enumerate(trim.schedule()) if cycle.checked]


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
    assert trim.first_pass(found) == 2


def test_gap_in_results_fails():
    with pytest.raises(BenchError, match="code 1"):
        trim.kept_code([result for result in results(4) if result.code != 1])


# one run

def evaluate(tmp_path, code=3, **options):
    path = trim_waves.trim_file(tmp_path / "trim.dat", code=code, **options)
    return trim.evaluate(read_wrdata(path), code, options.get("vdd", 1.62))


def test_passing_run_and_its_differentials(tmp_path):
    # the read after a read keeps the synthetic default of 0.2 mV/ps over 0.8 ns
    result = evaluate(tmp_path, dv_zero_mv=100.0, dv_one_mv=140.0)
    assert result.passed
    assert result.differentials == pytest.approx([100.0, 160.0, 140.0], abs=0.01)


def test_differentials_keep_their_reads(tmp_path):
    result = evaluate(tmp_path, dv_zero_mv=150.0, dv_one_mv=60.0)
    assert (result.dv_zero_mv, result.dv_one_mv) == pytest.approx((150.0, 60.0), abs=0.01)


def test_swapped_bitlines_give_a_split_of_the_wrong_sign(tmp_path):
    result = evaluate(tmp_path, dv_zero_mv=100.0, dv_one_mv=140.0, swap_bitlines=True)
    assert (result.dv_zero_mv, result.dv_one_mv) == pytest.approx((-100.0, -140.0), abs=0.01)


# sense edge on a hand-made record: SAE rises through 0.9 V at 1.5 ns, when BL - BLB is +0.12 V

def edge_record(bitline_high):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    sense = np.array([0.0, 0.0, 1.8, 1.8])
    held = np.full(4, 1.8)
    falling = np.array([1.8, 1.8, 1.56, 1.56])
    bitline, complement = (held, falling) if bitline_high else (falling, held)
    return Waves(Path("edge"), time, {"v(sae)": sense, "v(bl)": bitline, "v(blb)": complement})


@pytest.mark.parametrize("high, bitline_high, expected", [(1, True, 0.12), (0, False, 0.12),
                                                          (1, False, -0.12), (0, True, -0.12)])
def test_sense_edge_is_signed_by_the_data(high, bitline_high, expected):
    when, differential = sense_edge(edge_record(bitline_high), 0.5e-9, 3e-9, 0.9, high, "v(sae)",
                                    ("v(bl)", "v(blb)"))
    assert when == pytest.approx(1.5e-9, abs=1e-15)
    assert differential == pytest.approx(expected, abs=1e-9)


def test_sense_edge_outside_the_window_is_none():
    assert sense_edge(edge_record(True), 2e-9, 3e-9, 0.9, 1, "v(sae)", ("v(bl)", "v(blb)")) == (None, None)


def test_read_as_zero_fails(tmp_path):
    result = evaluate(tmp_path, read_zero=False)
    assert not result.read_zero and result.read_one and not result.passed


def test_read_as_one_fails(tmp_path):
    result = evaluate(tmp_path, read_one=False)
    assert result.read_zero and not result.read_one and not result.passed


def test_misread_after_a_read_fails(tmp_path):
    repeat = CHECKED[0] + 1
    result = evaluate(tmp_path, reads={repeat: {"flip": trim.ONE}})
    assert not result.read_zero and result.read_one


def test_unsettled_output_fails_the_read(tmp_path):
    result = evaluate(tmp_path, reads={CHECKED[0]: {"unsettled": trim.BIT}})
    assert not result.read_zero


def test_read_without_sense_edge_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="no rising SAE edge"):
        evaluate(tmp_path, reads={CHECKED[1]: {"no_sense": True}})


def test_missing_column_is_an_error(tmp_path):
    with pytest.raises(BenchError, match=r"no column v\(sae\)"):
        evaluate(tmp_path, drop=["v(sae)"])


@pytest.mark.parametrize("code, held", [(5, 4), (4, 5), (1, 0)])
def test_wrong_code_at_the_pins_is_an_error(tmp_path, code, held):
    with pytest.raises(BenchError, match=f"hold code {held}, not {code}"):
        evaluate(tmp_path, code=code, pins=held)


def test_missing_trim_pin_is_an_error(tmp_path):
    with pytest.raises(BenchError, match=r"no column v\(trim2\)"):
        evaluate(tmp_path, drop=["v(trim2)"])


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


def test_session_log_checks_each_analysis():
    text = (CASES / "trim_output_session.txt").read_text()
    trim.check_log(text, [25, -40], "session")
    with pytest.raises(BenchError, match="analysis 1 ran at 25 C, not -40 C"):
        trim.check_log(text, [-40, 25], "session")
    with pytest.raises(BenchError, match="analysis 2 ran at -40 C, not 25 C"):
        trim.check_log(text, 25, "session")
    with pytest.raises(BenchError, match="2 analyses, and the session ran 3"):
        trim.check_log(text, [25, 25, -40], "session")


# deck

def session(vdd=1.8, temp=-40):
    return trim.deck("/run/header.spice", "/run/cells.spice", vdd, temp)


def block(text, title):
    lines = text.splitlines()
    start = lines.index(title)
    return lines[start:(lines + [""]).index("", start)]


def alters(lines):
    found = {}
    for line in lines:
        if line.strip().startswith("alter "):
            name, kind = re.search(r"@(\w+)\[(pwl|dc)\]", line).groups()
            found[name] = (line[line.index("[ ") + 2:line.rindex(" ]")] if kind == "pwl" else line.split("=")[1]).split()
        if line.strip().startswith("run"):
            break
    return found


def code_of(found):
    return sum((found[f"vtrim{bit}"] != ["0", "0"]) << bit for bit in range(3))


def test_deck_overrides_the_corner_after_the_header():
    lines = session().splitlines()
    header = lines.index('.include "/run/header.spice"')
    netlist = lines.index('.include "/run/cells.spice"')
    assert header < lines.index(".temp 25") < netlist
    assert header < lines.index(".param vdd=1.62") < netlist


@pytest.mark.parametrize("code", trim.CODES)
def test_each_search_step_sets_its_code_at_the_tester_supply(code):
    lines = block(session(), f"* code {code}")
    found = alters(lines)
    assert code_of(found) == code
    assert all(values[-1] in ("0", "1.62") for values in found.values())
    assert f"wrdata trim_code{code}.dat" in "\n".join(lines)


@pytest.mark.parametrize("code", range(7))
def test_a_pass_sets_the_guard_step_at_the_corner_supply(code):
    lines = block(session(vdd=1.98), f"* code {code}")
    branch = lines[lines.index(f"    let first = {code}"):]
    found = alters(branch)
    assert code_of(found) == code + 1
    assert all(values[-1] in ("0", "1.98") for values in found.values())


def test_a_pass_at_code_seven_sets_no_code():
    lines = block(session(), "* code 7")
    assert not alters(lines[lines.index("    let first = 7"):])


def test_search_checks_every_read_at_its_cycle_end():
    lines = block(session(), "* code 2")
    condition = next(line for line in lines if line.startswith("  if "))
    for k in (1, 3, 4, 6):
        when = next(line for line in lines if f"meas tran code2_read{k} " in line).split("at=")[1]
        assert float(when) == pytest.approx(stimulus.cycle_start(k + 1))
    assert "code2_read1 gt 1.458" in condition and "code2_read6 gt 1.458" in condition
    assert "code2_read3 lt 0.162" in condition and "code2_read4 lt 0.162" in condition


def test_kept_run_moves_every_source_to_the_corner():
    text = session(vdd=1.98, temp=-40)
    lines = block(text, "* kept code at the corner")
    assert lines[1] == "if first ge 0 and first le 6"
    found = alters(lines)
    assert found["vdd"] == found["vio"] == ["1.98"]
    cards = [line for line in trim.fixture(trim.schedule(), 0) if line.startswith("v") and "pwl(" in line]
    for card in cards:
        name = card.split()[0]
        if name.startswith("vtrim"):
            assert name not in found
            continue
        expected = card[card.index("pwl(") + 4:card.rindex(")")].replace("+", " ").replace("{vdd}", "1.98").split()
        assert found[name] == expected
    order = [line.strip() for line in lines]
    assert order.index("option temp=-40") < order.index("run") < order.index("wrdata trim_kept.dat " + " ".join(
        trim.VECTORS))


def test_deck_takes_its_circuit_from_the_replica_bench():
    includes = re.findall(r'^\.include "(.*)"$', session(), re.M)
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    named = re.findall(r"^\.include\s+(\S+)$", trim.REPLICA_DECK.read_text(), re.M)
    assert trim.CIRCUIT in named
    assert includes[2:] == [str(ROOT / name) for name in named]


@pytest.mark.parametrize("text, message", [
    (".include spice/column.spice\n.include spice/row_decoder.spice\n", "does not include benches/"),
    (".include spice/column.spice\n.include spice/nothing.spice\n.include benches/replica_circuit.spice\n",
     "nothing.spice, which does not exist"),
])
def test_deck_without_the_shared_circuit_fails(tmp_path, monkeypatch, text, message):
    deck = tmp_path / "replica.sp"
    deck.write_text("replica\n" + text)
    monkeypatch.setattr(trim, "REPLICA_DECK", deck)
    with pytest.raises(BenchError, match=message):
        session()


def test_missing_replica_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "REPLICA_DECK", tmp_path / "replica.sp")
    with pytest.raises(BenchError, match="no deck"):
        session()


def test_circuit_pins_take_the_macro_pins_of_bit_15():
    # d follows DIN15, high in the writes of ONE; csb holds the circuit deselected until the first cycle
    cards = {line.split()[0]: line for line in trim.fixture(trim.schedule(), 5) if line.startswith("v")}
    assert cards["vdd"] == "vdd vdd 0 {vdd}" and cards["vio"] == "vio vio 0 {vdd}"
    assert "pwl(0 {vdd} 90n {vdd} 90.1n 0 150n 0 150.1n {vdd})" in cards["vd"]
    assert "pwl(0 {vdd} 50n {vdd} 50.1n 0)" in cards["vcsb"]
    assert [cards[f"vtrim{bit}"].endswith(level) for bit, level in enumerate(["{vdd})", "0)", "{vdd})"])] == [True] * 3


def test_session_runs_without_reset():
    # a reset expands the macro again, which is the cost that one session avoids
    text = session()
    assert not re.search(r"^\s*(reset|alterparam)\b", text, re.M)
    assert text.count("\n  run\n") == 9


# schedule

def test_sequence_reads_the_far_cell_both_ways():
    cycles = trim.schedule()
    assert {cycle.address for cycle in cycles if cycle.selected} == {15}
    checked = [cycle.data >> 15 & 1 for cycle in cycles if cycle.checked]
    assert checked == [0, 1]
    first_read = next(cycle for cycle in cycles if cycle.kind == "read")
    assert first_read.data >> 15 & 1


def test_each_checked_read_moves_the_output():
    cycles = trim.schedule()
    for k in CHECKED:
        before = [cycle for cycle in cycles[:k] if cycle.kind == "read"][-1]
        assert before.data >> 15 & 1 != cycles[k].data >> 15 & 1


def test_sequence_holds_a_read_right_after_a_read():
    kinds = [cycle.kind for cycle in trim.schedule()]
    assert any(first == second == "read" for first, second in zip(kinds, kinds[1:]))
    assert len(kinds) == 7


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
    # the stand-in gives 40 + 20 * code mV as 0, 50 + 20 * code mV as 1, and 160 mV after a read
    assert figure(done.stdout, "dv_trimmed_mv") == pytest.approx([120.0, 160.0, 130.0], abs=0.01)
    assert (tmp_path / "run" / "trim.sp").read_text().startswith("wisrep trim, codes from 0 at 1.62 V")


def test_command_stops_at_the_first_pass(tmp_path):
    done = command(tmp_path, first_pass=3)
    assert [figure(done.stdout, f"pass_code{code}") for code in range(5)] == [[0], [0], [0], [1], []]
    assert not (tmp_path / "run" / "trim_code4.dat").exists()
    log = (tmp_path / "run" / "trim.log").read_text()
    assert re.findall(r"TEMP = (\S+)", log) == ["25.000000"] * 4 + ["-40.000000"]


@pytest.mark.parametrize("first_pass, kept", [(0, 1), (6, 7)])
def test_command_adds_the_guard_step(tmp_path, first_pass, kept):
    done = command(tmp_path, first_pass=first_pass)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "kept_code") == [kept]


def test_command_rejects_without_a_figure(tmp_path):
    done = command(tmp_path, first_pass=7)
    assert done.returncode != 0
    assert not figure(done.stdout, "dv_trimmed_mv")
    assert "rejected" in done.stderr and "code 7" in done.stderr
    assert not (tmp_path / "run" / "trim_kept.dat").exists()


def test_command_rejects_when_nothing_passes(tmp_path):
    done = command(tmp_path, first_pass=8)
    assert done.returncode != 0 and not figure(done.stdout, "dv_trimmed_mv")
    assert "rejected" in done.stderr
    assert figure(done.stdout, "pass_code7") == [0]


@pytest.mark.parametrize("fault, message", [
    ("exit", "ngspice exited with 1"),
    ("error_log", "Timestep too small"),
    ("no_sense", r"no column v\(sae\)"),
    ("wrong_temp", "analysis 5 ran at 25 C, not -40 C"),
    ("truncated", "does not reach the end of the search"),
    ("garbled", "garbled"),
    ("stuck_code", "hold code 0, not 1"),
    ("early_stop", "ended the search at code 1, but the waveforms show no pass up to code 1"),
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


# planted threshold shift

PATCH = ROOT / "tests" / "faults" / "trim_threshold_latch.patch"


def test_threshold_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug:")


def test_threshold_patch_applies_to_bit_15_alone(tmp_path):
    for name in ("spice/column.spice", trim.CIRCUIT):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text((ROOT / name).read_text())
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    circuit = (tmp_path / trim.CIRCUIT).read_text()
    shifted = [line.split()[0] for line in circuit.splitlines() if line.endswith(" column_shifted")]
    assert shifted == ["xcol"]
    assert re.search(r"^xcol bl blb .* sae strobe dout vdd 0 column_shifted$", circuit, re.M)
    column = (tmp_path / "spice" / "column.spice").read_text()
    assert re.search(r"^\.param latch_shift=\S+$", column, re.M)
    assert re.search(r"^xsense BL BLB SAE STROBE SA SAB VDD VSS sense_amp_shifted$", column, re.M)
    assert re.search(r"^XMNL SA SAB_SHIFTED TAIL VSS sky130_fd_pr__nfet_01v8 ", column, re.M)
    assert re.search(r"^vshift SAB SAB_SHIFTED \{latch_shift\}$", column, re.M)
