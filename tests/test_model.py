import math
from pathlib import Path

import numpy as np
import pytest

from model import equations, fit
from wisrep_bench.waves import BenchError, Waves

CASES = Path(__file__).parent / "cases"


def parameters(bitline=40e-15):
    return equations.Parameters(vdd=1.8, trip=0.9, cell_current=40e-6, replica_current=40e-6, bitline=bitline,
                                complement=bitline, replica={4: 100e-15}, fixed={(4, 0): 10e-12, (4, 1): -5e-12})


def test_q_at_four_and_three_quarter_sigma():
    assert equations.q_function(4.75) == pytest.approx(1.017e-6, rel=0.01)
    assert equations.fail_probability(47.5e-3, 10e-3) == pytest.approx(1.017e-6, rel=0.01)


def test_replica_term_known_answer():
    # (VDD - V_M) C_RBL / (k C_BL) = 0.9 * 100 / (16 * 40) V
    assert equations.replica_term(parameters(), 4) == pytest.approx(0.9 * 100 / 640)


def test_bitline_capacitance_doubled_halves_the_replica_term():
    ratio = equations.replica_term(parameters(), 4) / equations.replica_term(parameters(80e-15), 4)
    assert ratio == pytest.approx(2.0)


def test_fixed_term_known_answer_and_sign():
    # I_cell t_fixed / C_BL = 40 uA * 10 ps / 40 fF, and a negative t_fixed takes from the differential
    assert equations.fixed_term(parameters(), 4, 0) == pytest.approx(10e-3)
    assert equations.fixed_term(parameters(), 4, 1) == pytest.approx(-5e-3)
    assert equations.differential(parameters(80e-15), 4, 0) == pytest.approx(equations.differential(parameters(), 4, 0) / 2)


def test_edge_and_after_times_known_answers_and_signs():
    # replica term at code 4: 100 fF * 0.9 V / (16 * 40 uA) = 140.625 ps
    assert equations.edge_time(parameters(), 4, 200e-12) == pytest.approx(59.375e-12)
    assert equations.edge_time(parameters(), 4, 100e-12) == pytest.approx(-40.625e-12)
    # 100 mV on 40 fF at 40 uA is 100 ps of full current, less a replica trip 300 ps after RWL
    assert equations.after_time(parameters(), 0, 0.1, 300e-12) == pytest.approx(-200e-12)
    assert equations.after_time(parameters(80e-15), 1, 0.1, 300e-12) == pytest.approx(-100e-12)


def test_interpolated_is_linear_in_the_code_and_stays_inside():
    assert equations.interpolated({0: 1.0, 4: 3.0, 7: 6.0}, range(8)) == pytest.approx(
        {0: 1.0, 1: 1.5, 2: 2.0, 3: 2.5, 4: 3.0, 5: 4.0, 6: 5.0, 7: 6.0})
    with pytest.raises(ValueError):
        equations.interpolated({0: 1.0, 4: 3.0}, range(8))
    with pytest.raises(ValueError):
        equations.interpolated({4: 3.0}, [4])


def timing_waves(data_edge=True):
    """RWL at half supply at 1 ns, RBL trips at 1.3 ns, its array copy at 1.32 ns, SAE at 1.9 ns, WL15 at 1.6 ns;
    at SAE column 0 has BL 100 mV below BLB and column 1 has BLB 80 mV below BL."""
    time = np.linspace(0, 3e-9, 3001)

    def edge(at, rising=True):
        level = np.clip((time - at) / 100e-12 + 0.5, 0, 1) * 1.8
        return level if rising else 1.8 - level

    def fall(at, by):
        return 1.8 - by * np.clip((time - (at - 500e-12)) / 500e-12, 0, 2)

    columns = {"v(rwl)": edge(1e-9), "v(rbl)": edge(1.3e-9, False), "v(rbla)": edge(1.32e-9, False),
               "v(sae)": edge(1.9e-9), "v(wl15)": edge(1.6e-9), "v(bl0)": fall(1.9e-9, 0.1),
               "v(blb0)": fall(1.9e-9, 0.0), "v(bl1)": fall(1.9e-9, 0.0), "v(blb1)": fall(1.9e-9, 0.08)}
    if not data_edge:
        columns["v(bl1)"], columns["v(blb1)"] = columns["v(blb1)"], columns["v(bl1)"]
    return Waves(Path("synthetic"), time, columns)


def test_read_window_known_times_and_signed_differentials():
    found = fit.read_window(timing_waves(), 0.9, 1.8)
    assert found["replica"] == pytest.approx(300e-12, abs=2e-12)
    assert found["array_replica"] == pytest.approx(320e-12, abs=2e-12)
    assert found["trip_to_sae"] == pytest.approx(600e-12, abs=2e-12)
    assert found["rwl_to_wl"] == pytest.approx(600e-12, abs=2e-12)
    assert found["dv_read0"] == pytest.approx(0.1, abs=1e-3)
    assert found["dv_read1"] == pytest.approx(0.08, abs=1e-3)
    # a column whose stored data is the other way round reads a negative differential
    assert fit.read_window(timing_waves(False), 0.9, 1.8)["dv_read1"] == pytest.approx(-0.08, abs=1e-3)


def test_read_window_takes_a_trip_before_the_rwl_edge():
    waves = timing_waves()
    # RBL trips 450 ps earlier, 150 ps before RWL is at half the supply
    waves.columns["v(rbl)"] = np.interp(waves.time + 0.45e-9, waves.time, waves.columns["v(rbl)"])
    assert fit.read_window(waves, 0.9, 1.8)["replica"] == pytest.approx(-150e-12, abs=2e-12)


def test_read_window_without_a_trip_fails():
    waves = timing_waves()
    waves.columns["v(rbla)"] = np.full_like(waves.time, 1.8)
    with pytest.raises(BenchError):
        fit.read_window(waves, 0.9, 1.8)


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
