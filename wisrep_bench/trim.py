import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

from .stimulus import BITS, PERIOD, ROOT, MACRO_LEVELS, Cycle, control, fixture
from .waves import BenchError, cycle_windows, read_wrdata, sense_edge, supply_level

# The search runs at the tester's condition, the lowest supply at room temperature, on the
# corner's own process. The kept code is then measured at the corner's own supply and temperature.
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
VECTORS = ["v(clk)", "v(vddio)", f"v(dout{BIT})", f"v(xdut.wl{WORD})", "v(xdut.sae)",
           f"v(xdut.bl{BIT})", f"v(xdut.blb{BIT})"]
ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"]
LOG_ERRORS = re.compile(r"^\s*(?:error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                        r"unable to open input file|^\s*undefined parameter|too (?:few|many) parameters for subcircuit|"
                        r"unknown subckt", re.I | re.M)


class Rejected(Exception):
    pass


@dataclasses.dataclass
class CodeResult:
    code: int
    read_zero: bool
    read_one: bool
    dv_zero_mv: float
    dv_one_mv: float

    @property
    def passed(self):
        return self.read_zero and self.read_one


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


def schedule():
    # the first read sets DOUT15 high, so that the read as 0 must move it
    return [
        Cycle("idle"),
        Cycle("write", WORD, ONE),
        Cycle("read", WORD, ONE),
        Cycle("write", WORD, ZERO),
        Cycle("read", WORD, ZERO, checked=True),
        Cycle("write", WORD, ONE),
        Cycle("read", WORD, ONE, checked=True),
    ]


def deck(code, header, netlist, data_file, tester):
    vdd, temp = (TESTER_VDD, TESTER_TEMP) if tester else (None, None)
    where = f"{vdd} V, {temp} C" if tester else "corner supply and temperature"
    lines = [f"wisrep trim, code {code}, {where}", f'.include "{header}"']
    if tester:
        # ngspice keeps the last .temp and .param vdd, so these lines replace the corner's
        lines += ["", "* tester condition", f".temp {temp}", f".param vdd={vdd}"]
    lines += [
        "",
        f'.include "{netlist}"',
        *(f'.include "{ROOT / level}"' for level in MACRO_LEVELS),
        "",
        *fixture(schedule(), code),
        "",
        *control(schedule(), VECTORS, data_file),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_log(text, temp, where):
    errors = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
    if errors:
        raise BenchError(f"{where}: ngspice reports: {errors[0]}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not temperatures:
        raise BenchError(f"{where}: the log shows no analysis")
    wrong = [value for value in temperatures if abs(value - temp) > 0.01]
    if wrong:
        raise BenchError(f"{where}: the analysis ran at {wrong[0]:g} C, not {temp:g} C")


def evaluate(waves, code, vdd):
    cycles = schedule()
    starts, ends = cycle_windows(waves, len(cycles), vdd / 2, PERIOD)
    output = waves.at(f"v(dout{BIT})", ends)
    reads = [k for k, cycle in enumerate(cycles) if cycle.kind == "read"]

    differentials, right = [], []
    for k in reads:
        _, differential = sense_edge(waves, starts[k], ends[k], vdd / 2)
        if differential is None:
            raise BenchError(f"{waves.path}: the read in cycle {k} has no rising SAE edge")
        differentials.append(differential * 1e3)
        high = cycles[k].data >> BIT & 1
        right.append(output[k] > (1 - SETTLED) * vdd if high else output[k] < SETTLED * vdd)
    primed, zero, one = right
    return CodeResult(code, bool(primed and zero), bool(one), differentials[1], differentials[2])


def simulate(folder, name, text, vdd, temp):
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(text)
    with log_path.open("w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck_path}; see {log_path}")
    check_log(log_path.read_text(errors="replace"), temp, log_path)
    waves = read_wrdata(folder / f"{name}.dat")
    level = supply_level(waves, {})
    if abs(level - vdd) > 0.01 * vdd:
        raise BenchError(f"{waves.path}: vddio settles at {level:.3f} V, not {vdd:g} V")
    return waves


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None


def run(vdd, temp):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # like the tester, stop at the first code that passes
    results = []
    for code in CODES:
        name = f"trim_code{code}"
        waves = simulate(folder, name, deck(code, header, netlist, f"{name}.dat", True), TESTER_VDD, TESTER_TEMP)
        results.append(evaluate(waves, code, TESTER_VDD))
        if results[-1].passed:
            break
    for result in results:
        print(f"pass_code{result.code} = {int(result.passed)}")
        print(f"dv_code{result.code}_mv = {result.dv_zero_mv:.6g}")
        print(f"dv_code{result.code}_mv = {result.dv_one_mv:.6g}")
    sys.stdout.flush()

    kept = kept_code(results)
    waves = simulate(folder, "trim_kept", deck(kept, header, netlist, "trim_kept.dat", False), vdd, temp)
    result = evaluate(waves, kept, vdd)
    if not result.passed:
        raise BenchError(f"at the kept code {kept} the far cell of bit 15 misreads at {vdd:g} V and {temp:g} C")
    return kept, result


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
    print(f"dv_trimmed_mv = {result.dv_zero_mv:.6g}")
    print(f"dv_trimmed_mv = {result.dv_one_mv:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
