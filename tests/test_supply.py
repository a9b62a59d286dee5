import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE / "cases")]

from supply_waves import pulse, supply_waves, write_file  # noqa: E402
from wisrep_bench import supply  # noqa: E402
from wisrep_bench.waves import BenchError  # noqa: E402

CASES = HERE / "cases"
FEMTO = 1e-15
GOOD_LOG = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nNote: Simulation executed from .control section\n"


def measured(charges, **options):
    waves = supply_waves(charges, **options)
    return supply.measure(waves, supply.schedule(), 1.8)


def block(breakdown, name):
    return next(item for item in breakdown.blocks if item.name == name)


# charge

def test_one_milliamp_for_one_nanosecond_is_one_picocoulomb():
    time = np.arange(0, 10e-9, 10e-12)
    current = pulse(time, 2e-9, 1e-3)
    assert supply.charge(time, current, 0, 10e-9) == pytest.approx(1e-12, rel=0.01)
    assert supply.charge(time, current, 0, 2.5e-9) == pytest.approx(0.5e-12, rel=0.01)
    assert supply.charge(time, current, 3.5e-9, 10e-9) == pytest.approx(0, abs=1e-15)


def test_known_charge_per_cycle():
    breakdown = measured({"control": (300 * FEMTO, 200 * FEMTO), "cells": (1000 * FEMTO, 50 * FEMTO)})
    control, cells = block(breakdown, "control"), block(breakdown, "cells")
    assert control.write == pytest.approx(300 * FEMTO, rel=0.01)
    assert control.read == pytest.approx(200 * FEMTO, rel=0.01)
    assert cells.write == pytest.approx(1000 * FEMTO, rel=0.01)
    assert cells.read == pytest.approx(50 * FEMTO, rel=0.01)
    assert block(breakdown, "decoder").write == pytest.approx(0, abs=0.01 * FEMTO)

    # four writes and four reads over eight 20 ns cycles
    assert breakdown.current(control) == pytest.approx(500 * FEMTO / 40e-9, rel=0.01)
    assert breakdown.current(breakdown.whole) == pytest.approx(1550 * FEMTO / 40e-9, rel=0.01)
    breakdown.check()


def test_factor_of_two_shows_as_two():
    single = measured({"sense_amp": (100 * FEMTO, 400 * FEMTO), "decoder": (250 * FEMTO, 250 * FEMTO)})
    double = measured({"sense_amp": (200 * FEMTO, 800 * FEMTO), "decoder": (250 * FEMTO, 250 * FEMTO)})
    before, after = block(single, "sense_amp"), block(double, "sense_amp")
    assert after.write / before.write == pytest.approx(2, rel=0.01)
    assert after.read / before.read == pytest.approx(2, rel=0.01)
    assert double.current(after) / single.current(before) == pytest.approx(2, rel=0.01)
    assert block(double, "decoder").busy == pytest.approx(block(single, "decoder").busy, rel=0.01)


def test_write_and_read_cycles_kept_apart():
    breakdown = measured({"write_driver": (800 * FEMTO, 0), "output_latch": (0, 600 * FEMTO)})
    assert block(breakdown, "write_driver").write == pytest.approx(800 * FEMTO, rel=0.01)
    assert block(breakdown, "write_driver").read == pytest.approx(0, abs=0.01 * FEMTO)
    assert block(breakdown, "output_latch").write == pytest.approx(0, abs=0.01 * FEMTO)
    assert block(breakdown, "output_latch").read == pytest.approx(600 * FEMTO, rel=0.01)


def test_charge_drawn_is_positive():
    breakdown = measured({"replica": (100 * FEMTO, 100 * FEMTO)})
    assert block(breakdown, "replica").busy > 0
    assert breakdown.whole.busy > 0


def test_source_with_flipped_sign_breaks_the_balance():
    breakdown = measured({"replica": (100 * FEMTO, 100 * FEMTO), "control": (100 * FEMTO, 100 * FEMTO)},
                         flipped=("replica",))
    assert block(breakdown, "replica").busy < 0
    with pytest.raises(BenchError, match="apart"):
        breakdown.check()


# idle current

def test_known_idle_current():
    breakdown = measured({"control": (300 * FEMTO, 200 * FEMTO)}, static={"precharge": 2e-6, "output_latch": 0.5e-6})
    assert block(breakdown, "precharge").idle == pytest.approx(2e-6, rel=0.01)
    assert block(breakdown, "output_latch").idle == pytest.approx(0.5e-6, rel=0.01)
    assert block(breakdown, "control").idle == pytest.approx(0, abs=1e-12)
    assert breakdown.whole.idle == pytest.approx(2.5e-6, rel=0.01)
    figures = dict(line.split(" = ") for line in breakdown.figures())
    assert float(figures["idle_na_precharge"]) == pytest.approx(2000, rel=0.01)
    assert float(figures["idle_na_macro"]) == pytest.approx(2500, rel=0.01)


def test_idle_current_doubles():
    single = measured({}, static={"decoder": 1e-6})
    double = measured({}, static={"decoder": 2e-6})
    assert block(double, "decoder").idle / block(single, "decoder").idle == pytest.approx(2, rel=0.01)


def test_idle_current_with_flipped_sign_is_negative():
    breakdown = measured({}, static={"cells": 1e-6}, flipped=("cells",))
    assert block(breakdown, "cells").idle == pytest.approx(-1e-6, rel=0.01)


def test_idle_needs_settled_supply_before_the_first_edge(tmp_path):
    waves = supply_waves({}, static={"cells": 1e-6})
    kept = waves.time >= 55e-9
    waves.time = waves.time[kept]
    waves.columns = {name: values[kept] for name, values in waves.columns.items()}
    with pytest.raises(BenchError, match="idle current"):
        supply.report(write_file(tmp_path / "supply.dat", waves))


# ranking and the whole

@pytest.mark.parametrize("larger, smaller", [("precharge", "cells"), ("cells", "precharge")])
def test_largest_block_first(larger, smaller):
    breakdown = measured({larger: (900 * FEMTO, 700 * FEMTO), smaller: (300 * FEMTO, 200 * FEMTO)})
    ranked = [item.name for item in breakdown.ranked()]
    assert ranked[:2] == [larger, smaller]
    assert breakdown.share(block(breakdown, larger)) == pytest.approx(100 * 1600 / 2100, rel=0.01)
    assert breakdown.table()[3].startswith(supply.LABELS[larger])
    figures = breakdown.figures()
    assert figures[1].startswith(f"q_write_fc_{larger} = ")


@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_blocks_must_sum_to_the_whole(scale):
    with pytest.raises(BenchError, match="apart"):
        measured({"control": (500 * FEMTO, 500 * FEMTO)}, whole_scale=scale).check()


def test_small_difference_from_the_whole_passes():
    measured({"control": (500 * FEMTO, 500 * FEMTO)}, whole_scale=1.005).check()


def test_wrong_read_counted():
    assert measured({"control": (1 * FEMTO, 1 * FEMTO)}).bit_errors == 0
    assert measured({"control": (1 * FEMTO, 1 * FEMTO)}, wrong_bits=0b101).bit_errors == 2 * supply.PAIRS


# data files

def test_report_from_file(tmp_path, capsys):
    path = write_file(tmp_path / "supply.dat", supply_waves({"control": (300 * FEMTO, 200 * FEMTO)}))
    assert supply.main(["report", str(path)]) == 0
    assert "control" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert supply.main(["report", str(tmp_path / "supply.dat")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert supply.main(["report", str(CASES / "supply_garbled.dat")]) == 1
    assert "garbled" in capsys.readouterr().err


def test_missing_block_column_fails(tmp_path):
    path = write_file(tmp_path / "supply.dat", supply_waves({}), drop=("i(vsupply_cells)",))
    with pytest.raises(BenchError, match="no column i\\(vsupply_cells\\)"):
        supply.report(path)


def test_short_record_fails(tmp_path):
    waves = supply_waves({})
    kept = waves.time < 200e-9
    waves.time = waves.time[kept]
    waves.columns = {name: values[kept] for name, values in waves.columns.items()}
    with pytest.raises(BenchError, match="rises"):
        supply.report(write_file(tmp_path / "supply.dat", waves))


# split netlist

def test_every_block_gets_its_own_supply():
    lines = supply.logical_lines("\n".join(supply.split_netlist()))
    for line in lines:
        words = line.split()
        assert not any(word.lower() == "vdd" for word in words), line
    text = "\n".join(lines)
    for name in supply.BLOCKS:
        assert f" {supply.pin(name)} " in text
    columns = [line for line in lines if line.startswith("xcol")]
    assert len(columns) == 16 and all(line.endswith(" column_split") for line in columns)


def test_macro_instance_matches_split_pins():
    lines = supply.logical_lines(supply.deck("header.spice", "cells.spice"))
    for name, instance in (("wisrep_split", "xdut"), ("column_split", "xcol3")):
        ports = next(line for line in lines if line.startswith(f".subckt {name} ")).split()[2:]
        nodes = next(line for line in lines if line.startswith(f"{instance} ")).split()[1:-1]
        assert len(ports) == len(nodes)
    pins = next(line for line in lines if line.startswith(".subckt wisrep_split ")).split()[2:]
    nodes = next(line for line in lines if line.startswith("xdut ")).split()[1:-1]
    wiring = dict(zip(pins, nodes))
    for name in supply.BLOCKS:
        assert wiring[supply.pin(name)] == f"vdd_{name}"


def test_block_sources_have_plus_on_the_block():
    lines = supply.split_fixture(supply.schedule())
    for name in supply.BLOCKS:
        assert f"{supply.source(name)} vdd_{name} vddm 0" in lines
    assert any(line.startswith("vddm vddm 0 pwl(") for line in lines)


def test_instance_in_no_block_fails():
    text = (CASES / "supply_stray_block.spice").read_text()
    with pytest.raises(BenchError, match="xbias draws from VDD and belongs to no block"):
        supply.split(text, supply.MACRO, "supply_stray_block.spice", nested=supply.COLUMN)


def test_block_with_no_instance_fails():
    text = (CASES / "supply_stray_block.spice").read_text().replace("xbias", "*xbias").replace("xrep ", "*xrep ")
    with pytest.raises(BenchError, match="block replica"):
        supply.split(text, supply.MACRO, "supply_stray_block.spice", nested=supply.COLUMN)


def test_missing_subcircuit_fails():
    with pytest.raises(BenchError, match="0 definitions of subcircuit wisrep"):
        supply.split(".subckt other A VDD VSS\n.ends other\n", supply.MACRO, "other.spice")


def test_continuation_lines_joined():
    assert supply.logical_lines("xa A\n+ VDD VSS inv\n* note\n") == ["xa A VDD VSS inv", "* note"]


def test_schedule_flips_every_bit():
    busy = [cycle for cycle in supply.schedule() if cycle.phase == supply.BUSY]
    assert [cycle.kind for cycle in busy] == ["write", "read"] * supply.PAIRS
    writes = [cycle.data for cycle in supply.schedule() if cycle.kind == "write"]
    assert all(first ^ second == supply.MASK for first, second in zip(writes, writes[1:]))


# bench

def signoff_environment(monkeypatch, folder):
    for name, value in [("SIGNOFF_DIR", str(folder)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "25")]:
        monkeypatch.setenv(name, value)


def fake_ngspice(monkeypatch, log, waves=None):
    def simulate(folder, text):
        (folder / "supply.sp").write_text(text)
        if waves is not None:
            write_file(folder / supply.DATA_FILE, waves)
        return folder / "supply.log", log
    monkeypatch.setattr(supply, "simulate", simulate)


def test_bench_prints_figures_and_table(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, GOOD_LOG, supply_waves({"cells": (600 * FEMTO, 100 * FEMTO)}))
    assert supply.main(["bench"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["q_write_fc_cells"]) == pytest.approx(600, rel=0.01)
    assert float(figures["idd_ua_macro"]) == pytest.approx(700e-15 * 4 / 160e-9 * 1e6, rel=0.01)
    assert "column cells" in (tmp_path / supply.TABLE_FILE).read_text()


def test_bench_fails_on_ngspice_error(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, "Error: unknown subckt: xdut column_split\n" + GOOD_LOG, supply_waves({}))
    assert supply.main(["bench"]) == 1
    assert "ngspice reports" in capsys.readouterr().err


def test_bench_fails_without_data(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, GOOD_LOG)
    assert supply.main(["bench"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_bench_fails_at_the_wrong_temperature(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    fake_ngspice(monkeypatch, GOOD_LOG, supply_waves({}))
    assert supply.main(["bench"]) == 1
    assert "not 85 C" in capsys.readouterr().err


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert supply.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda *args, **options: subprocess.CompletedProcess(args, 1))
    with pytest.raises(BenchError, match="exited with 1"):
        supply.simulate(tmp_path, "title\n.end\n")


def test_failed_signoff_run_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(supply, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/wisrep.toml").write_text('[library]\ncells = ["bitcell"]\n')
    monkeypatch.setattr(subprocess, "run", lambda *args, **options: subprocess.CompletedProcess(args, 2))
    assert supply.main(["--corner", "tt"]) == 1
    assert "signoff sim exited with 2" in capsys.readouterr().err


def test_run_without_table_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(supply, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/wisrep.toml").write_text('[library]\ncells = ["bitcell"]\n')
    monkeypatch.setattr(subprocess, "run", lambda *args, **options: subprocess.CompletedProcess(args, 0))
    assert supply.main([]) == 1
    assert "0 tables written" in capsys.readouterr().err


def test_configuration_without_cells_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(supply, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="no list of cells"):
        supply.configuration()
