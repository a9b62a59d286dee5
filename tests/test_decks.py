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

def scripted_dv_mv(code):
    """Differentials the stand-in column scripts at SAE, in the deck's read order."""
    sizes = [40 + 20 * code, 25 + 30 * code, 30 + 25 * code, 20 + 15 * code]
    wrong_way = [code == 0, code == 1, code == 0, code == 2]
    return [-size if wrong else size for size, wrong in zip(sizes, wrong_way)]


def replica_answers():
    answers = {}
    for code in range(8):
        dv = scripted_dv_mv(code)
        answers[f"dv_code{code}_mv"] = dv
        answers[f"dv_after_write_code{code}_mv"] = [dv[0], dv[2]]
        answers[f"dv_after_read_code{code}_mv"] = [dv[1], dv[3]]
        # the bitlines part half as far again by the time SAEI rises
        answers[f"latch_code{code}_mv"] = [1.5 * dv[0], 1.5 * dv[2]]
    # every read scripted the wrong way leaves DOUT wrong
    for code, right in enumerate([2, 3, 3, 4, 4, 4, 4, 4]):
        answers[f"reads_right_code{code}"] = [right]
    # window terms from the third cycle at code 4, and the far wordline from the same cycle at code 0
    answers.update(trip_ps=[540], sae_ns=[1.13], rwl_to_wl_ps=[220], trip_to_sae_ps=[370], lead_error_ps=[-150],
                   window_ps=[690], bl_slew_mv_per_ps=[145 / 690], cbl_ff=[150], far_wl_at_sae_pct=[65])
    return answers


def close(name, value, expected):
    if name == "bl_slew_mv_per_ps":
        return value == pytest.approx(expected, rel=1e-3)
    if name == "sae_ns":
        return value == pytest.approx(expected, abs=1e-3)
    return value == pytest.approx(expected, abs=0.5 if name.endswith("_ps") or name == "cbl_ff" else 0.1)


def misses(found, names):
    answers = replica_answers()
    return [f"{name} = {found.get(name)}, expected {answers[name]}" for name in names
            if len(found.get(name, [])) != len(answers[name])
            or not all(map(close, [name] * len(answers[name]), found[name], answers[name]))]


CODE_LOOP = "foreach c 0 4"
SWEEP_LOOP = "foreach c 0 1 2 3 4 5 6 7"


@pytest.fixture(scope="module")
def replica(tmp_path_factory):
    """The deck with the loop of make replica-codes, so that every code is checked."""
    folder = tmp_path_factory.mktemp("replica")
    text = bench("replica").read_text()
    assert CODE_LOOP in text
    (folder / "replica.sp").write_text(text.replace(CODE_LOOP, SWEEP_LOOP))
    return simulate(folder, folder / "replica.sp", "deck_macro.sp")


def test_replica_loop_widened_by_the_sweep_script():
    script = (HERE.parent / "tools" / "replica_codes.sh").read_text()
    assert f"s/^{CODE_LOOP}$/{SWEEP_LOOP}/" in script


def test_replica_deck_runs_codes_zero_and_four(tmp_path):
    found = simulate(tmp_path, bench("replica"), "deck_macro.sp")
    assert {name for name in found if re.search(r"code\d", name)} == {
        name for name in replica_answers() if re.search(r"code[04]", name)}
    assert not misses(found, [name for name in replica_answers() if not re.search(r"code[1-35-7]", name)])


@pytest.fixture(scope="module")
def write_margin(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("write_margin"), bench("write_margin"), "deck_macro.sp")


@pytest.mark.parametrize("code", range(8))
def test_replica_differential_in_read_order(replica, code):
    assert not misses(replica, [f"dv_code{code}_mv", f"dv_after_write_code{code}_mv",
                                f"dv_after_read_code{code}_mv"])


def test_replica_wrong_way_reads_are_negative(replica):
    assert replica["dv_code0_mv"] == [pytest.approx(value, abs=0.1) for value in (-40, 25, -30, 20)]
    assert replica["dv_code1_mv"][1] == pytest.approx(-55, abs=0.1)
    assert replica["dv_code2_mv"][3] == pytest.approx(-50, abs=0.1)
    assert replica["latch_code0_mv"] == [pytest.approx(-60, abs=0.1), pytest.approx(-45, abs=0.1)]


@pytest.mark.parametrize("code", range(8))
def test_replica_latch_as_isolation_turns_off(replica, code):
    assert not misses(replica, [f"latch_code{code}_mv"])


def test_replica_reads_right_counts_wrong_dout(replica):
    assert [replica[f"reads_right_code{code}"] for code in range(8)] == [[2], [3], [3], [4], [4], [4], [4], [4]]


def test_replica_far_wordline_at_sense(replica):
    # wl15 of the third cycle is 35% down its 400 ps fall at SAE
    assert not misses(replica, ["far_wl_at_sae_pct"])


def test_replica_window_terms_at_code_four(replica):
    # the second cycle would give 520, 1.09, 210, 360 and 670
    assert not misses(replica, ["trip_ps", "sae_ns", "rwl_to_wl_ps", "trip_to_sae_ps", "lead_error_ps", "window_ps"])


def test_replica_average_bitline_slew(replica):
    # 145 mV over the 690 ps from WL to SAE
    assert not misses(replica, ["bl_slew_mv_per_ps"])


def test_replica_bitline_capacitance(replica):
    assert not misses(replica, ["cbl_ff"])


# Each change below breaks the deck in one way, and the known answers at codes 0 and 4 must show it.
@pytest.mark.parametrize("original, broken", [
    ("v(xcol.xsense.saei)={vdd/2} rise=1", "v(sae)={vdd/2} rise=1"),
    ("v(xcol.xsense.saei)={vdd/2} rise=3", "v(xcol.xsense.saei)={vdd/2} fall=3"),
    ("let dv_read1 = (bl4-blb4)*1000", "let dv_read1 = (blb4-bl4)*1000"),
    ("(out4 gt supply/2)", "(out4 lt supply/2)"),
    ("meas tran sae_at when v(sae)={vdd/2} rise=2", "meas tran sae_at when v(sae)={vdd/2} rise=1"),
    ("meas tran rbl_at when v(rbl)={vdd/2} fall=3", "meas tran rbl_at when v(rbl)={vdd/2} rise=3"),
    ("let cbl_ff = qstep/0.2*1e15", "let cbl_ff = qstep/0.1*1e15"),
    ("xregwe web ckb weq wr vdd 0 dff", "xregwe web ckb wr weq vdd 0 dff"),
])
def test_replica_answers_catch_a_broken_deck(tmp_path, original, broken):
    text = bench("replica").read_text()
    assert original in text and CODE_LOOP in text
    deck = tmp_path / "replica.sp"
    deck.write_text(text.replace(original, broken, 1))
    try:
        found = simulate(tmp_path, deck, "deck_macro.sp")
    except DeckError:
        return
    assert misses(found, [name for name in replica_answers() if not re.search(r"code[1-35-7]", name)])


def test_replica_failed_measure_fails(tmp_path):
    # a failed meas inside the code loop keeps the previous code's value, so only the error shows it
    deck = tmp_path / "replica.sp"
    text = bench("replica").read_text()
    deck.write_text(text.replace("v(sae)={vdd/2} rise=4", "v(sae)={vdd/2} rise=5"))
    with pytest.raises(DeckError, match="measure"):
        simulate(tmp_path, deck, "deck_macro.sp")


def register_clock_load(lines):
    """Register clock pins and wire capacitors on CKB."""
    rows = [line.lower().split() for line in joined(lines)]
    registers = sum(1 for words in rows if len(words) > 2 and words[0][0] == "x" and words[-1] == "dff"
                    and words[2] == "ckb")
    wires = sorted(words[3] for words in rows if len(words) > 3 and words[0][0] == "c" and "ckb" in words[1:3])
    return registers, wires


def test_register_clock_load_counts_pins_and_wire():
    assert register_clock_load(["xa d ckb q qn vdd 0 dff", "xb d clk q qn vdd 0 dff", "cckb ckb 0 20f",
                                "cx x 0 5f", "xc a b ckb c d nand2"]) == (1, ["20f"])


# Control starts its delay chain from CKB, so the bench must load CKB as the macro does. In a schematic run of the
# bench at tt and code 4, adding the 20 missing registers and 20 fF took CLK to SAE from 1.84 ns to 2.00 ns.
def test_replica_register_clock_load_as_in_macro():
    macro = (HERE.parent / "spice" / "wisrep.spice").read_text().splitlines()
    assert register_clock_load(bench("replica").read_text().splitlines()) == register_clock_load(macro)


def test_write_margin_flip_to_wordline_fall(write_margin):
    assert write_margin["flip_to_wl_fall_code0_ps"] == [pytest.approx(350, abs=0.5), pytest.approx(340, abs=0.5)]
    assert write_margin["flip_to_wl_fall_code7_ps"] == [pytest.approx(1050, abs=0.5), pytest.approx(1040, abs=0.5)]


def test_write_margin_pulse_ratio(write_margin):
    # wordline 550 ps wide at half swing at code 0 and 1250 ps at code 7, over flips 200 ps and 210 ps after it rises
    expected = (550 / 200, 550 / 210, 1250 / 200, 1250 / 210)
    assert write_margin["write_pulse_ratio"] == [pytest.approx(value, abs=1e-3) for value in expected]


def test_write_margin_reads(write_margin):
    assert write_margin["reads_right_code0"] == [0, 0]
    assert write_margin["reads_right_code7"] == [1, 1]


# initial conditions

def joined(lines):
    text = "\n".join(lines)
    return re.sub(r"\n\+", " ", text).splitlines()


def instances(lines):
    return {words[0].lower(): [word for word in words if "=" not in word][-1].lower()
            for words in map(str.split, joined(lines)) if words and words[0][0] in "xX"}


def element_nodes(lines):
    return {word.lower() for line in lines if line[:1].isalpha() for word in line.split()[1:] if "=" not in word}


def cell_contents(cell):
    """Instances and nodes of a project cell, from its SPICE subcircuit or else its schematic."""
    for path in sorted((HERE.parent / "spice").glob("*.spice")):
        if found := re.search(rf"^\.subckt\s+{cell}\s(.*?)^\.ends", path.read_text(), re.I | re.M | re.S):
            ports, *lines = joined(found[1].splitlines())
            return instances(lines), {word.lower() for word in ports.split() if "=" not in word} | element_nodes(lines)
    schematic = HERE.parent / "xschem" / f"{cell}.sch"
    if schematic.is_file():
        return {}, {label.lower() for label in re.findall(r"\blab=(\w+)", schematic.read_text())}
    return None


def unknown_initial_nodes(deck):
    """Nodes of a deck's .ic lines that the project's netlists do not hold, since ngspice drops them unseen."""
    lines = deck.read_text().splitlines()
    top, top_nodes = instances(lines[1:]), element_nodes(joined(lines[1:]))
    unknown = []
    for path in re.findall(r"^\.ic\b.*$", "\n".join(joined(lines)), re.I | re.M):
        for node in re.findall(r"v\(([^)]+)\)", path, re.I):
            *names, leaf = node.lower().split(".")
            inside, nodes = top, top_nodes
            for name in names:
                contents = cell_contents(inside[name]) if name in inside else None
                if contents is None:
                    nodes = set()
                    break
                inside, nodes = contents
            if leaf not in nodes:
                unknown.append(node)
    return unknown


@pytest.mark.parametrize("name", ["write_margin", "column_cells"])
def test_initial_conditions_name_real_nodes(name):
    assert "\n.ic " in bench(name).read_text()
    assert unknown_initial_nodes(bench(name)) == []


def test_initial_condition_on_a_missing_node_is_found(tmp_path):
    deck = tmp_path / "write_margin.sp"
    text = bench("write_margin").read_text()
    broken = ".ic v(xrep.xwb0.x)=0 v(xrep.xwb.y)=0 v(xnone.x)=0 v(nonode)=0"
    deck.write_text(text.replace(".ic v(xrep.xwb.x)=0", broken))
    assert unknown_initial_nodes(deck) == ["xrep.xwb0.x", "xrep.xwb.y", "xnone.x", "nonode"]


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


# cells that the bench never writes

def initial_data(text):
    """{cell: (q, qb)} from the .ic cards of a deck."""
    found = {}
    for cell, node, value in re.findall(r"v\(([\w.]+)\.(qb?)\)=(\S+)", "\n".join(
            line for line in joined(text.splitlines()) if line.lower().startswith(".ic"))):
        found.setdefault(cell, {})[node] = value
    return {cell: (nodes.get("q"), nodes.get("qb")) for cell, nodes in found.items()}


@pytest.mark.parametrize("deck, cells", [
    ("replica", [f"xwl15load{k}" for k in range(15)] + [f"xcol.xcell{k}" for k in range(15)]
     + [f"xcolq.xcell{k}" for k in range(16)]),
    ("write_margin", [f"xwl15load{k}" for k in range(15)] + [f"xcol.xcell{k}" for k in range(16)]),
])
def test_unwritten_cells_start_from_stored_data(deck, cells):
    data = initial_data(bench(deck).read_text())
    assert [cell for cell in cells if cell not in data] == []
    assert all(sorted(data[cell]) == ["0", "{vdd}"] for cell in cells)


def test_initial_data_reads_both_nodes():
    assert initial_data(".ic v(xa.q)=0 v(xa.qb)={vdd}\n.ic v(xb.q)={vdd}\n* .ic v(xc.q)=0") == {
        "xa": ("0", "{vdd}"), "xb": ("{vdd}", None)}
