import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wisrep_bench import trim  # noqa: E402

HERE = Path(__file__).resolve().parent
BENCHES = HERE.parent / "benches"
CASES = HERE / "cases"
VDD = 1.8

# ngspice settings of the signoff runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
# the trim bench's ngspice errors, and two that only a deck run shows
ERROR = re.compile(rf"{trim.LOG_ERRORS.pattern}|no such vector|no simulations run", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DeckError(Exception):
    pass


def bench(name):
    return BENCHES / f"{name}.sp"


def simulate(folder, deck, cells, **params):
    """Run a bench deck on stand-in cells and return {figure: [values in printed order]}."""
    if not deck.is_file():
        raise DeckError(f"no deck {deck}")
    # the bench's title line gives way to the header, and the kit-free cells replace its includes
    lines = deck.read_text().splitlines()
    if lines and not lines[0].startswith("."):
        lines = lines[1:]
    body = [line for line in lines if not re.match(r"\s*\.include\s+['\"]?spice/", line, re.I)]
    header = [f"* {deck.stem} on {cells}", f".param vdd={VDD}", ".temp 25"]
    header += [f".param {name}={value}" for name, value in params.items()]
    path = folder / f"{deck.stem}_run.sp"
    path.write_text("\n".join(header + [(CASES / cells).read_text()] + body) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)

    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    except subprocess.TimeoutExpired:
        raise DeckError(f"{deck.name} timed out") from None
    log = done.stdout + done.stderr
    (folder / f"{deck.stem}_run.log").write_text(log)
    if errors := [line.strip() for line in log.splitlines() if ERROR.search(line)]:
        raise DeckError(f"{deck.name}: {'; '.join(errors[:2])}")
    if done.returncode:
        raise DeckError(f"{deck.name}: ngspice exit code {done.returncode}")

    # meas may follow its value with from= and to=, which are not figures
    figures = {}
    for match in filter(None, map(FIGURE.match, log.splitlines())):
        values = re.match(rf"(?:{NUMBER}(?:\s+|$))+", match[2] + " ")
        if not values:
            raise DeckError(f"{deck.name}: unparsed line '{match[0].strip()}'")
        figures.setdefault(match[1], []).extend(map(float, values[0].split()))
    if not figures:
        raise DeckError(f"{deck.name} printed no figure")
    return figures


# snm

SYMMETRIC = {"gain": 10, "q_trip": 0.9, "qb_trip": 0.9, "low_level": 0}


@pytest.mark.parametrize("gain, expected_mv", [(4, 675), (10, 810)])
def test_snm_symmetric_cell(tmp_path, gain, expected_mv):
    # VDD/2 (1 - 1/gain)
    found = simulate(tmp_path, bench("snm"), "deck_latch_cell.sp", **{**SYMMETRIC, "gain": gain})
    for name in ("snm_q0_mv", "snm_q1_mv", "read_snm_mv"):
        assert found[name] == [pytest.approx(expected_mv, abs=2)]


# A lobe's square hangs from the upper knee of one line, at trip - VDD/(2 gain), and rests on the slope of the
# other line, so its side is (trip - VDD/(2 gain) - VDD/2 + gain (VDD - other trip)) / (1 + gain).
@pytest.mark.parametrize("q_trip, qb_trip, low_level, q_low_mv, q_high_mv", [
    (1.2, 0.9, 0, 837.27, 537.27),
    (0.9, 1.2, 0, 537.27, 837.27),
    # the low node at 0.3 V, as in a read, opens a false 300 mV lobe past each stable point
    (1.5, 0.9, 0.3, 864.55, 264.55),
    (0.9, 1.5, 0.3, 264.55, 864.55),
])
def test_snm_smaller_lobe_is_read(tmp_path, q_trip, qb_trip, low_level, q_low_mv, q_high_mv):
    found = simulate(tmp_path, bench("snm"), "deck_latch_cell.sp", gain=10, q_trip=q_trip, qb_trip=qb_trip,
                     low_level=low_level)
    assert found["snm_q0_mv"] == [pytest.approx(q_low_mv, abs=1)]
    assert found["snm_q1_mv"] == [pytest.approx(q_high_mv, abs=1)]
    assert found["read_snm_mv"] == [pytest.approx(min(q_low_mv, q_high_mv), abs=1)]


# write trip

@pytest.mark.parametrize("bl_trip", [0.5, 0.25])
def test_write_trip_at_first_flip(tmp_path, bl_trip):
    found = simulate(tmp_path, bench("write_trip"), "deck_write_cell.sp", bl_trip=bl_trip)
    assert found["start_q_fraction"] == [pytest.approx(1, abs=1e-3)]
    assert found["start_qb_fraction"] == [pytest.approx(0, abs=1e-3)]
    # the sweep steps 0.9 mV, and the latch snaps 0.2 mV above bl_trip at a gain of 100
    assert bl_trip - 1e-3 < found["trip_v"][0] < bl_trip + 0.5e-3
    assert len(found["trip_v"]) == 1


def test_write_trip_none_without_flip(tmp_path):
    found = simulate(tmp_path, bench("write_trip"), "deck_write_cell.sp", bl_trip=-0.2)
    assert found["start_q_fraction"] == [pytest.approx(1, abs=1e-3)]
    assert "trip_v" not in found


def test_write_trip_none_when_q_cannot_hold_high(tmp_path):
    # a switching point above the supply leaves only QB high, and BL at VDD holds Q at VDD/2
    found = simulate(tmp_path, bench("write_trip"), "deck_write_cell.sp", bl_trip=1.9)
    assert found["start_q_fraction"] == [pytest.approx(0.5, abs=1e-3)]
    assert found["start_qb_fraction"] == [pytest.approx(1, abs=1e-3)]
    assert "trip_v" not in found


# offset

@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_offset_sign_and_size(tmp_path, offset):
    found = simulate(tmp_path, bench("offset"), "deck_sense.sp", sa_offset=offset, sa_swing=1)
    assert found["offset_mv"] == [pytest.approx(1000 * offset, abs=0.2)]


@pytest.mark.parametrize("offset, swing", [(0.01, 0), (0.01, 0.7), (0.15, 1), (-0.15, 1)])
def test_offset_none_unless_both_ends_resolve(tmp_path, offset, swing):
    found = simulate(tmp_path, bench("offset"), "deck_sense.sp", sa_offset=offset, sa_swing=swing)
    assert "offset_mv" not in found


# replica and write margin

@pytest.fixture(scope="module")
def replica(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("replica"), bench("replica"), "deck_macro.sp")


@pytest.fixture(scope="module")
def write_margin(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("write_margin"), bench("write_margin"), "deck_macro.sp")


@pytest.mark.parametrize("code", range(8))
def test_replica_differential_read_zero_then_one(replica, code):
    assert replica[f"dv_code{code}_mv"] == [pytest.approx(40 + 20 * code, abs=0.1),
                                            pytest.approx(25 + 30 * code, abs=0.1)]


def test_replica_reads_right(replica):
    expected = [[0, 0], [1, 0]] + [[1, 1]] * 6
    assert [replica[f"reads_right_code{code}"] for code in range(8)] == expected


def test_replica_far_wordline_at_sense(replica):
    assert replica["far_wl_at_sae_pct"] == [pytest.approx(75, abs=0.1)]


def test_replica_timing_at_code_four(replica):
    expected = {"trip_ps": 500, "sae_ns": 1.05, "rwl_to_wl_ps": 200, "trip_to_sae_ps": 350, "lead_error_ps": -150}
    for name, value in expected.items():
        assert replica[name] == [pytest.approx(value, rel=1e-3)], name


def test_replica_average_bitline_slew(replica):
    # 120 mV at code 4 over the 650 ps from WL to SAE
    assert replica["bl_slew_mv_per_ps"] == [pytest.approx(120 / 650, rel=0.01)]


def test_replica_bitline_capacitance(replica):
    assert replica["cbl_ff"] == [pytest.approx(150, abs=0.5)]


def test_write_margin_flip_to_wordline_fall(write_margin):
    assert write_margin["flip_to_wl_fall_code0_ps"] == [pytest.approx(350, abs=0.5), pytest.approx(300, abs=0.5)]
    assert write_margin["flip_to_wl_fall_code7_ps"] == [pytest.approx(1050, abs=0.5), pytest.approx(1000, abs=0.5)]


def test_write_margin_pulse_ratio(write_margin):
    assert write_margin["write_pulse_ratio"] == [pytest.approx(value, abs=1e-3) for value in (2.75, 2.2, 6.25, 5)]


def test_write_margin_reads(write_margin):
    assert write_margin["reads_right_code0"] == [0, 0]
    assert write_margin["reads_right_code7"] == [1, 1]


# broken input

def test_missing_deck_fails(tmp_path):
    with pytest.raises(DeckError, match="no deck"):
        simulate(tmp_path, bench("nodeck"), "deck_latch_cell.sp", **SYMMETRIC)


def test_deck_without_control_block_fails(tmp_path):
    deck = tmp_path / "snm.sp"
    deck.write_text(bench("snm").read_text().split(".control")[0] + ".end\n")
    with pytest.raises(DeckError, match="no simulations run"):
        simulate(tmp_path, deck, "deck_latch_cell.sp", **SYMMETRIC)


def test_deck_that_prints_nothing_fails(tmp_path):
    deck = tmp_path / "snm.sp"
    deck.write_text("\n".join(line for line in bench("snm").read_text().splitlines() if not line.startswith("echo")))
    with pytest.raises(DeckError, match="printed no figure"):
        simulate(tmp_path, deck, "deck_latch_cell.sp", **SYMMETRIC)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(DeckError, match="unknown subckt.*bitcell"):
        simulate(tmp_path, bench("snm"), "deck_sense.sp", sa_offset=0, sa_swing=1)


def test_figure_that_is_no_number_fails(tmp_path):
    deck = tmp_path / "snm.sp"
    deck.write_text(bench("snm").read_text().replace("$&read_snm_mv", "none"))
    with pytest.raises(DeckError, match="unparsed line 'read_snm_mv = none'"):
        simulate(tmp_path, deck, "deck_latch_cell.sp", **SYMMETRIC)
