import re
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE / "cases")]

import synthetic  # noqa: E402
from wisrep_bench import step_control  # noqa: E402
from wisrep_bench.pattern_post import Read  # noqa: E402
from wisrep_bench.waves import BenchError  # noqa: E402

LOG = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nNo. of Data Rows : 9000\n"


def read(cycle, differential, access=None, after="read"):
    output = None if access is None else 1e-6 + access
    return Read(cycle, 3, after, 1e-6, 1e-6 + 1e-9, 1e-6 + 1.5e-9, output, differential)


def run_folder(tmp_path, log=LOG, **options):
    path = synthetic.write(tmp_path / "pattern.dat", *synthetic.build(step_control.cycles(), **options))
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    return path.parent


# comparison

@pytest.mark.parametrize("sign", [1, -1])
def test_within_three_millivolts_and_ten_picoseconds_agrees(sign):
    rows = step_control.compare([read(17, 0.120), read(18, 0.150, 2.5e-9)],
                                [read(17, 0.120 + sign * 2.9e-3), read(18, 0.150, 2.5e-9 + sign * 9e-12)])
    assert all(row.agrees for row in rows)
    assert rows[0].dv_error == pytest.approx(sign * 2.9e-3)
    assert rows[1].access_error == pytest.approx(sign * 9e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_differential_off_by_more_than_three_millivolts_disagrees(sign):
    rows = step_control.compare([read(18, 0.150, 2.5e-9)], [read(18, 0.150 + sign * 3.1e-3, 2.5e-9)])
    assert not rows[0].agrees


@pytest.mark.parametrize("sign", [1, -1])
def test_access_off_by_more_than_ten_picoseconds_disagrees(sign):
    rows = step_control.compare([read(18, 0.150, 2.5e-9)], [read(18, 0.150, 2.5e-9 + sign * 11e-12)])
    assert not rows[0].agrees


def test_differential_of_the_wrong_sign_disagrees():
    rows = step_control.compare([read(18, 0.001, 2.5e-9)], [read(18, -0.001 - 2.5e-3, 2.5e-9)])
    assert rows[0].dv_error == pytest.approx(-4.5e-3)
    assert not rows[0].agrees


@pytest.mark.parametrize("reference, trial", [(2.5e-9, None), (None, 2.5e-9)])
def test_read_timed_in_one_run_only_disagrees(reference, trial):
    rows = step_control.compare([read(17, 0.1), read(18, 0.1, 2.5e-9), read(19, 0.1, reference)],
                                [read(17, 0.1), read(18, 0.1, 2.5e-9), read(19, 0.1, trial)])
    assert [row.agrees for row in rows] == [True, True, False]


def test_runs_with_other_reads_fail():
    with pytest.raises(BenchError, match="different reads"):
        step_control.compare([read(17, 0.1), read(18, 0.1, 2.5e-9)], [read(18, 0.1, 2.5e-9)])


def test_runs_without_a_timed_read_fail():
    with pytest.raises(BenchError, match="no read .* moved DOUT"):
        step_control.compare([read(17, 0.1)], [read(17, 0.1)])


def test_table_marks_each_row():
    rows = step_control.compare([read(17, 0.120), read(18, 0.150, 2.5e-9)], [read(17, 0.126), read(18, 0.150, 2.5e-9)])
    lines = step_control.table(rows)
    assert lines[1].split()[-1] == "no" and lines[2].split()[-1] == "yes"
    assert "+6.00" in lines[1] and " - " in lines[1]


# run folders

def test_folder_gives_every_checked_read(tmp_path):
    reads = step_control.collect(run_folder(tmp_path, vdd=1.62), 1.62, -40)
    expected = [k for k, cycle in enumerate(step_control.cycles()) if cycle.checked]
    assert [read.cycle for read in reads] == expected
    assert all(read.differential == pytest.approx(0.160, abs=1e-5) for read in reads)
    assert sum(read.output is not None for read in reads) == len(expected) - 1


def test_folder_without_a_log_fails(tmp_path):
    with pytest.raises(BenchError, match="run.log: no such file"):
        step_control.collect(run_folder(tmp_path, log=None, vdd=1.62), 1.62, -40)


def test_folder_with_an_ngspice_error_fails(tmp_path):
    folder = run_folder(tmp_path, log=LOG + "Error: no such vector v(xdut.strobe)\n", vdd=1.62)
    with pytest.raises(BenchError, match="ngspice reports"):
        step_control.collect(folder, 1.62, -40)


def test_folder_at_another_temperature_fails(tmp_path):
    folder = run_folder(tmp_path, log=LOG.replace("-40.000000", "25.000000"), vdd=1.62)
    with pytest.raises(BenchError, match="ran at 25 C"):
        step_control.collect(folder, 1.62, -40)


def test_folder_at_another_supply_fails(tmp_path):
    with pytest.raises(BenchError, match="not 1.62 V"):
        step_control.collect(run_folder(tmp_path, vdd=1.8), 1.62, -40)


def test_folder_without_data_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(BenchError, match="no such file"):
        step_control.collect(tmp_path, 1.62, -40)


def test_folder_of_the_whole_pattern_fails(tmp_path):
    path = synthetic.pattern_file(tmp_path / "pattern.dat", vdd=1.62)
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(BenchError, match="rises 66 times, and the sequence has 40 cycles"):
        step_control.collect(path.parent, 1.62, -40)


# decks and corners

def test_reference_deck():
    deck = step_control.deck(step_control.REFERENCE)
    assert not deck.startswith("*")
    assert re.search(r"(?m)^\.tran 20p 861n 0 20p$", deck)
    assert ".options trtol" not in deck


def test_trial_decks():
    for setting in step_control.TRIALS:
        deck = step_control.deck(setting)
        assert re.search(rf"(?m)^\.options trtol={setting.trtol:g}$", deck)
        assert re.search(rf"(?m)^\.tran 20p 861n 0 {step_control.seconds(setting.max_step)}$", deck)
        assert (".options bypass=1" in deck) == setting.bypass
        for option in setting.options:
            assert re.search(rf"(?m)^\.options {re.escape(option)}$", deck)


@pytest.mark.parametrize("setting", step_control.TRIALS)
def test_decks_differ_only_in_the_step_control(setting):
    reference = step_control.deck(step_control.REFERENCE).splitlines()
    trial = step_control.deck(setting).splitlines()
    changed = [line for line in trial if line not in reference] + [line for line in reference if line not in trial]
    assert len(changed) == 4 + (setting.trtol is not None) + setting.bypass + len(setting.options)
    extra = tuple(f".options {option}" for option in setting.options)
    assert all(line.startswith(("wisrep pattern", ".options trtol", ".options bypass", ".tran", *extra))
               for line in changed)


def test_trial_names_are_distinct():
    names = [setting.name for setting in (step_control.REFERENCE, *step_control.TRIALS)]
    assert len(set(names)) == len(names)


def test_window_holds_reads_after_writes_and_after_reads():
    cycles = step_control.cycles()
    before = [cycles[k - 1].kind for k, cycle in enumerate(cycles) if cycle.kind == "read"]
    assert before.count("write") >= 3 and before.count("read") >= 8


def test_corner_conditions():
    assert step_control.corner_conditions("ss") == (1.62, -40.0)
    assert step_control.corner_conditions("ff") == (1.98, 85.0)


def test_unknown_corner_fails():
    with pytest.raises(BenchError, match="no corner nocorner"):
        step_control.corner_conditions("nocorner")


def test_unknown_corner_fails_before_any_run(capsys):
    assert step_control.main(["--corner", "nocorner"]) == 1
    assert "no corner nocorner" in capsys.readouterr().err
