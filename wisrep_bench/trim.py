import dataclasses
import os
import re
import subprocess
import sys
from numbers import Number
from pathlib import Path

from .stimulus import (BITS, CONTROL_SETTINGS, DRIVER, PERIOD, ROOT, TRIMS, Cycle, clock_points, control,
                       cycle_start, level_changes, pin_levels, pwl, wrapped)
from .waves import BenchError, cycle_windows, read_wrdata, sense_edge, supply_level

# production tester's condition, on the corner's own process
TESTER_VDD = 1.62
TESTER_TEMP = 25

CODES = range(8)
LAST_FIRST_PASS = 6
GUARD = 1
WORD = 15
BIT = 15
SETTLED = 0.1

ONE = 1 << BIT
ZERO = ((1 << BITS) - 1) ^ ONE

# circuit of the replica bench, with the SPICE levels that its deck includes
REPLICA_DECK = ROOT / "benches" / "replica.sp"
CIRCUIT = "benches/replica_circuit.spice"
SUPPLIES = ["vdd", "vio"]
# circuit pin and the macro pin whose level it takes
DRIVEN = {"csb": "csb", "web": "web", "d": f"din{BIT}", **{pin: pin for pin in TRIMS}}

PINS = [f"v({pin})" for pin in TRIMS]
OUTPUT = "v(dout)"
SENSE = "v(sae)"
BITLINES = ("v(bl)", "v(blb)")
VECTORS = ["v(clk)", "v(vio)", OUTPUT, f"v(wl{WORD})", SENSE, *BITLINES, *PINS]
ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"]
LOG_ERRORS = re.compile(r"^\s*(?:error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                        r"unable to open input file|^\s*undefined parameter|too (?:few|many) parameters for subcircuit|"
                        r"unknown subckt", re.I | re.M)
ENDED = re.compile(r"^trim search ended, first pass at code (-?\d+)\s*$", re.M)
SESSION = "trim"
KEPT = "trim_kept"


class Rejected(Exception):
    pass


@dataclasses.dataclass
class CodeResult:
    code: int
    read_zero: bool
    read_one: bool
    dv_zero_mv: float
    dv_one_mv: float
    dv_repeat_mv: float = None

    @property
    def passed(self):
        return self.read_zero and self.read_one

    @property
    def differentials(self):
        return [value for value in (self.dv_zero_mv, self.dv_repeat_mv, self.dv_one_mv) if value is not None]


def kept_code(results):
    """The tester's procedure: the first code, stepping up from 0, that reads both values, plus a guard step."""
    passed = {result.code: result.passed for result in results}
    for code in CODES:
        if code not in passed:
            raise BenchError(f"no result at code {code}")
        if passed[code]:
            if code > LAST_FIRST_PASS:
                raise Rejected(f"the first pass is at code {code}, which leaves no guard step")
            return code + GUARD
    raise Rejected("no code reads the far cell of bit 15 as both 0 and 1")


def first_pass(results):
    return next((result.code for result in results if result.passed), None)


def schedule():
    # the first read leaves DOUT15 high, so that each checked read must move it, and the repeated read of 0
    # starts from the RBL and bitline charge that a read leaves
    return [
        Cycle("write", WORD, ONE),
        Cycle("read", WORD, ONE),
        Cycle("write", WORD, ZERO),
        Cycle("read", WORD, ZERO, checked=True),
        Cycle("read", WORD, ZERO),
        Cycle("write", WORD, ONE),
        Cycle("read", WORD, ONE, checked=True),
    ]


def reads():
    return [k for k, cycle in enumerate(schedule()) if cycle.kind == "read"]


def circuit_includes():
    """The files that the replica bench includes, which must hold the shared circuit."""
    if not REPLICA_DECK.is_file():
        raise BenchError(f"no deck {REPLICA_DECK}")
    found = re.findall(r"^\.include\s+['\"]?([^'\"\s]+)", REPLICA_DECK.read_text(), re.I | re.M)
    if CIRCUIT not in found:
        raise BenchError(f"{REPLICA_DECK} does not include {CIRCUIT}")
    paths = [ROOT / name for name in found]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"{REPLICA_DECK} includes {missing[0]}, which does not exist")
    return paths


def pin_points(start, levels):
    return [(0.0, start)] + level_changes(start, levels)


def fixture(cycles, code):
    """Supplies and pin drivers of the replica circuit for the cycles at code."""
    start, levels = pin_levels(cycles, code)
    lines = [
        "* supplies, steady from the start because a ramp would lose the stored data of the .ic cards",
        *(f"{name} {name} 0 {{vdd}}" for name in SUPPLIES),
        "",
        "* pin drivers",
        f"vclk clk_source 0 {pwl(clock_points(len(cycles)))}",
        f"xdrive_clk clk_source 0 0 vio vio clk {DRIVER}",
    ]
    for pin, macro_pin in DRIVEN.items():
        lines.append(f"v{pin} {pin}_source 0 {pwl(pin_points(start[macro_pin], levels[macro_pin]))}")
        lines.append(f"xdrive_{pin} {pin}_source 0 0 vio vio {pin} {DRIVER}")
    return lines


def alter(card, vdd):
    """An alter command that gives a pwl source of the fixture its levels at vdd."""
    name, _, rest = card.partition(" ")
    body = rest[rest.index("pwl(") + 4:rest.rindex(")")]
    values = [word.replace("{vdd}", f"{vdd:g}") for word in body.split() if word != "+"]
    return wrapped(f"alter @{name}[pwl] = [", values + ["]"], width=len(values) + 1)


def sources(code, vdd, trims):
    """Alter commands for the trim sources alone, or for the supplies and every other pin source, at code and vdd."""
    names = {f"v{pin}" for pin in TRIMS}
    cards = [line for line in fixture(schedule(), code) if line.startswith("v") and "pwl(" in line]
    commands = [alter(card, vdd) for card in cards if (card.split()[0] in names) == trims]
    if trims:
        return commands
    return [f"alter @{name}[dc] = {vdd:g}" for name in SUPPLIES] + commands


def indented(lines):
    return ["  " + line for line in lines]


def search_block(code, vdd):
    checks = []
    for k in reads():
        high = schedule()[k].data >> BIT & 1
        level = (1 - SETTLED) * TESTER_VDD if high else SETTLED * TESTER_VDD
        checks.append((f"code{code}_read{k}", cycle_start(k + 1), "gt" if high else "lt", level))
    body = [*sources(code, TESTER_VDD, True), "run", wrapped(f"wrdata trim_code{code}.dat", VECTORS, len(VECTORS))]
    body += [f"meas tran {name} find {OUTPUT} at={when:.4g}" for name, when, _, _ in checks]
    body.append("if " + " and ".join(f"{name} {sign} {level:.4g}" for name, _, sign, level in checks))
    passed = [f"let first = {code}"]
    if code <= LAST_FIRST_PASS:
        passed += sources(code + GUARD, vdd, True)
    body += [*indented(passed), "end"]
    return [f"* code {code}", "if first lt 0", *indented(body), "end", ""]


def deck(header, netlist, vdd, temp):
    cycles = schedule()
    setup = control(cycles, VECTORS, f"{SESSION}.dat")
    lines = [
        f"wisrep trim, codes from 0 at {TESTER_VDD:g} V and {TESTER_TEMP:g} C, the kept code at {vdd:g} V and {temp:g} C",
        f'.include "{header}"',
        "",
        "* tester condition",
        "* ngspice keeps the last .temp and .param vdd, so these lines replace the corner's",
        f".temp {TESTER_TEMP}",
        f".param vdd={TESTER_VDD}",
        "",
        f'.include "{netlist}"',
        *(f'.include "{path}"' for path in circuit_includes()),
        "",
        *fixture(cycles, 0),
        "",
        *setup[:setup.index(".control")],
        "",
        ".control",
        *CONTROL_SETTINGS,
        "",
        "* codes change by alter within the session, because a reset expands the circuit again",
        "let first = -1",
        "",
    ]
    for code in CODES:
        lines += search_block(code, vdd)
    lines += [
        "* kept code at the corner",
        f"if first ge 0 and first le {LAST_FIRST_PASS}",
        *indented([*sources(0, vdd, False), f"option temp={temp:g}", "run",
                   wrapped(f"wrdata {KEPT}.dat", VECTORS, len(VECTORS))]),
        "end",
        'echo "trim search ended, first pass at code $&first"',
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_log(text, temps, where):
    """Errors, and the temperature of every analysis: one value for all, or one per analysis in order."""
    errors = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
    if errors:
        raise BenchError(f"{where}: ngspice reports: {errors[0]}")
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if not found:
        raise BenchError(f"{where}: the log shows no analysis")
    wanted = [temps] * len(found) if isinstance(temps, Number) else list(temps)
    if len(found) != len(wanted):
        raise BenchError(f"{where}: the log shows {len(found)} analyses, and the session ran {len(wanted)}")
    for number, (value, temp) in enumerate(zip(found, wanted), 1):
        if abs(value - temp) > 0.01:
            raise BenchError(f"{where}: analysis {number} ran at {value:g} C, not {temp:g} C")


def code_at_pins(waves, vdd):
    code = 0
    for bit, name in enumerate(PINS):
        level = float(waves[name][-1])
        if SETTLED * vdd < level < (1 - SETTLED) * vdd:
            raise BenchError(f"{waves.path}: {name} ends at {level:.3f} V, between the logic levels")
        code |= (level > vdd / 2) << bit
    return code


def evaluate(waves, code, vdd):
    cycles = schedule()
    held = code_at_pins(waves, vdd)
    if held != code:
        raise BenchError(f"{waves.path}: the trim pins hold code {held}, not {code}")
    starts, ends = cycle_windows(waves, len(cycles), vdd / 2, PERIOD)
    output = waves.at(OUTPUT, ends)

    differentials, right = [], []
    for k in reads():
        high = cycles[k].data >> BIT & 1
        _, differential = sense_edge(waves, starts[k], ends[k], vdd / 2, high, SENSE, BITLINES)
        if differential is None:
            raise BenchError(f"{waves.path}: the read in cycle {k} has no rising SAE edge")
        differentials.append(differential * 1e3)
        right.append(output[k] > (1 - SETTLED) * vdd if high else output[k] < SETTLED * vdd)
    primed, zero, repeat, one = right
    _, dv_zero, dv_repeat, dv_one = differentials
    return CodeResult(code, bool(primed and zero and repeat), bool(one), dv_zero, dv_one, dv_repeat)


def load(folder, name, code, vdd):
    waves = read_wrdata(folder / f"{name}.dat")
    level = supply_level(waves, {}, "v(vio)")
    if abs(level - vdd) > 0.01 * vdd:
        raise BenchError(f"{waves.path}: vio settles at {level:.3f} V, not {vdd:g} V")
    return evaluate(waves, code, vdd)


def simulate(folder, text):
    for old in [*folder.glob("trim_code*.dat"), folder / f"{KEPT}.dat"]:
        old.unlink(missing_ok=True)
    return run_session(folder, SESSION, text)


def run_session(folder, session, text):
    deck_path, log_path = folder / f"{session}.sp", folder / f"{session}.log"
    deck_path.write_text(text)
    with log_path.open("w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck_path}; see {log_path}")
    return log_path, log_path.read_text(errors="replace")


def run(vdd, temp):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    log_path, log = simulate(folder, deck(header, netlist, vdd, temp))

    # the session's own decision, then every analysis it ran
    errors = [line.strip() for line in log.splitlines() if LOG_ERRORS.search(line)]
    if errors:
        raise BenchError(f"{log_path}: ngspice reports: {errors[0]}")
    ended = ENDED.findall(log)
    if len(ended) != 1:
        raise BenchError(f"{log_path}: the log does not reach the end of the search")
    stop = int(ended[0])
    if stop not in (-1, *CODES):
        raise BenchError(f"{log_path}: the search ended at code {stop}, which is no code")
    searched = list(CODES) if stop < 0 else list(range(stop + 1))
    measured = 0 <= stop <= LAST_FIRST_PASS
    check_log(log, [TESTER_TEMP] * len(searched) + [temp] * measured, log_path)

    results = [load(folder, f"trim_code{code}", code, TESTER_VDD) for code in searched]
    for result in results:
        print(f"pass_code{result.code} = {int(result.passed)}")
        for value in result.differentials:
            print(f"dv_code{result.code}_mv = {value:.6g}")
    sys.stdout.flush()
    found = first_pass(results)
    if found != (None if stop < 0 else stop):
        seen = f"no pass up to code {searched[-1]}" if found is None else f"the first pass at code {found}"
        raise BenchError(f"{log_path}: ngspice ended the search at code {stop}, but the waveforms show {seen}")

    kept = kept_code(results)
    result = load(folder, KEPT, kept, vdd)
    if not result.passed:
        raise BenchError(f"at the kept code {kept} the far cell of bit 15 misreads at {vdd:g} V and {temp:g} C")
    return kept, result


def environment(names=ENVIRONMENT):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None


def main():
    try:
        vdd, temp = environment()
        kept, result = run(vdd, temp)
    except Rejected as reason:
        print(f"trim: part rejected at {os.environ.get('SIGNOFF_CORNER', 'this corner')}: {reason}", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"kept_code = {kept}")
    for value in result.differentials:
        print(f"dv_trimmed_mv = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
