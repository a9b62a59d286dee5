import math
from pathlib import Path

import numpy as np
import pytest

from model import equations, fit
from wisrep_bench.waves import BenchError, Waves

CASES = Path(__file__).parent / "cases"


def parameters(bitline=40e-15):
    return equations.Parameters(vdd=1.8, trip=0.9, cell_current=40e-6, replica_current=40e-6, bitline=bitline,
                                complement=bitline, replica={4: 100e-15}, skew={4: 10e-12})


def test_q_at_four_and_three_quarter_sigma():
    assert equations.q_function(4.75) == pytest.approx(1.017e-6, rel=0.01)
    assert equations.fail_probability(47.5e-3, 10e-3) == pytest.approx(1.017e-6, rel=0.01)


def test_replica_term_known_answer():
    # (VDD - V_M) C_RBL / (k C_BL) = 0.9 * 100 / (16 * 40) V
    assert equations.replica_term(parameters(), 4) == pytest.approx(0.9 * 100 / 640)


def test_bitline_capacitance_doubled_halves_the_replica_term():
    ratio = equations.replica_term(parameters(), 4) / equations.replica_term(parameters(80e-15), 4)
    assert ratio == pytest.approx(2.0)


def test_largest_error_in_both_orders():
    model = {"a": 0.10, "b": 0.12}
    measured = {"a": 0.13, "b": 0.12}
    assert equations.largest_error(model, measured) == (pytest.approx(0.03), "a")
    assert equations.largest_error(measured, model) == (pytest.approx(0.03), "a")
    model, measured = {"a": 0.12, "b": 0.10}, {"a": 0.12, "b": 0.13}
    assert equations.largest_error(model, measured)[1] == "b"


def test_largest_error_needs_every_read():
    with pytest.raises(KeyError):
        equations.largest_error({"a": 0.1, "b": 0.1}, {"a": 0.1})


def test_kept_code_is_first_pass_plus_guard():
    assert equations.kept_code({0: 3.0, 1: 0.6, 2: 0.4, 3: 0.0}) == 3
    assert equations.kept_code({0: 0.1, 1: 0.0}) == 1
    assert equations.kept_code({code: 1.0 for code in range(7)} | {7: 0.0}) is None


def test_step_capacitance_known_answer_and_sign():
    time = np.linspace(0, 4e-9, 4001)
    tau = 80e-12
    current = np.where(time > 1e-9, 0.2 / 2e3 * np.exp(-(time - 1e-9) / tau), 0.0)
    voltage = np.where(time > 1e-9, 1.8 - 0.2 * (1 - np.exp(-(time - 1e-9) / tau)), 1.8)
    waves = Waves(Path("synthetic"), time, {"v(stepa)": voltage, "i(vstepa)": current})
    assert fit.bitline_capacitance(waves, "v(stepa)", "i(vstepa)") == pytest.approx(40e-15, rel=0.01)
    waves.columns["i(vstepa)"] = -current
    with pytest.raises(BenchError):
        fit.bitline_capacitance(waves, "v(stepa)", "i(vstepa)")


def test_garbled_steps_fail():
    with pytest.raises(BenchError):
        fit.load(CASES / "model_steps_garbled.dat")


def test_missing_output_fails(tmp_path):
    with pytest.raises(BenchError):
        fit.load(tmp_path / "steps.dat")
    with pytest.raises(BenchError):
        fit.latch_noise(tmp_path / "latch_noise.txt")


def test_missing_offset_sample_fails():
    log = "\n".join(f"offset_sample{k} = -1 1 -0.001 0.001" for k in range(49))
    with pytest.raises(BenchError):
        fit.offset_samples(log, 50, "log")
    full = log + "\noffset_sample49 = -1 1 -0.001 0.001"
    assert np.allclose(fit.offset_samples(full, 50, "log"), 0.0)


def test_offset_at_the_edge_of_the_range_fails():
    log = "offset_sample0 = 47.9 48 0.04 0.05"
    with pytest.raises(BenchError):
        fit.offset_samples(log, 1, "log")


def test_noise_sigma_adds_in_quadrature():
    assert equations.sigma(3e-3, 4e-3) == pytest.approx(5e-3)
    assert math.isclose(equations.sigma(6e-3, 0.0), 6e-3)
