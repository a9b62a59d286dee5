import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"
SCRIPT = ROOT / "tools" / "bist_bench.sh"
RTL = ROOT / "rtl" / "wisrep_bist.sv"
FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)$", re.M)

def run_bench(tmp_path, **settings):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), **settings)
    for name in ("IVERILOG", "VVP", "BIST_RTL", "BIST_CYCLE_LIMIT", "BIST_VVP_OUTPUT", "BIST_VVP_STATUS"):
        if name not in settings:
            env.pop(name, None)
    return subprocess.run([str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


def figures(result):
    return {name: int(value) for name, value in FIGURE.findall(result.stdout)}


def patched_rtl(tmp_path, patch):
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(RTL, copy / RTL.name)
    subprocess.run(["patch", "-p1", "-s", "-i", str(HERE / "faults" / patch)], cwd=tmp_path, check=True)
    return copy / RTL.name


def fake_vvp(tmp_path, text, status=0):
    output = tmp_path / "vvp_output.txt"
    output.write_text(text)
    return {"VVP": str(CASES / "bist_vvp.sh"), "BIST_VVP_OUTPUT": str(output), "BIST_VVP_STATUS": str(status)}


# known answers

def test_good_design_passes(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("patch", ["bist_drop_element.patch", "bist_drop_comparison.patch"])
def test_planted_fault_counts_failures(tmp_path, patch):
    result = run_bench(tmp_path, BIST_RTL=str(patched_rtl(tmp_path, patch)))
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    assert "is caught" in result.stdout


def test_unknown_output_is_counted(tmp_path):
    # a trim register without its reset value leaves three outputs unknown at every look after reset
    text = RTL.read_text()
    assert "if (!reset_n) trim <= DEFAULT_TRIM;" in text
    garbled = tmp_path / "wisrep_bist.sv"
    garbled.write_text(text.replace("if (!reset_n) trim <= DEFAULT_TRIM;", "if (!reset_n) trim <= trim;"))
    result = run_bench(tmp_path, BIST_RTL=str(garbled))
    assert result.returncode == 0, result.stderr
    assert figures(result)["unknown_outputs"] == 3 * 4


# inputs that must fail

def test_missing_iverilog_fails(tmp_path):
    result = run_bench(tmp_path, IVERILOG="nokit-iverilog")
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_missing_vvp_fails(tmp_path):
    result = run_bench(tmp_path, VVP="nokit-vvp")
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_compile_error_fails(tmp_path):
    # the design cut off in the middle of a statement
    source = (ROOT / "rtl" / "wisrep_bist.sv").read_text()
    truncated = tmp_path / "wisrep_bist_truncated.sv"
    truncated.write_text(source[:source.index("done    <= 1'b0;") + len("done    <=")])
    result = run_bench(tmp_path, BIST_RTL=str(truncated))
    assert result.returncode != 0
    assert "compilation failed" in result.stderr
    assert not FIGURE.search(result.stdout)


def test_run_past_cycle_limit_fails(tmp_path):
    result = run_bench(tmp_path, BIST_CYCLE_LIMIT="500")
    assert result.returncode != 0
    assert "timeout after 500 cycles" in result.stdout
    assert not FIGURE.search(result.stdout)


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "unknown_outputs = 0\nfailures = x\n",
    "unknown_outputs = 0\nfailures = 0\nfailures = 0\n",
    "",
])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    result = run_bench(tmp_path, **fake_vvp(tmp_path, text))
    assert result.returncode != 0
    assert "not once" in result.stderr


def test_simulator_error_fails(tmp_path):
    result = run_bench(tmp_path, **fake_vvp(tmp_path, "unknown_outputs = 0\nfailures = 0\n", status=1))
    assert result.returncode != 0
    assert "status 1" in result.stderr
