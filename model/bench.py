import concurrent.futures
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from wisrep_bench.stimulus import ROOT
from wisrep_bench.trim import LOG_ERRORS, environment
from wisrep_bench.waves import BenchError, first_between, read_wrdata

from . import decks, equations, fit

ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
COLUMN = ROOT / "spice" / "column.spice"
DECODER = ROOT / "spice" / "row_decoder.spice"
CIRCUIT = ROOT / "benches" / "replica_circuit.spice"
DEFAULT_CODE = 4
WORKERS = 2
# bitline levels over which the read current is averaged, about the differential at SAE
READ_SWING = 0.12


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    errors = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
    if errors:
        raise BenchError(f"{log}: ngspice reports: {errors[0]}")
    return text


def check_temperature(text, temp, where):
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if not found:
        raise BenchError(f"{where}: the log shows no analysis")
    wrong = [value for value in found if abs(value - temp) > 0.01]
    if wrong:
        raise BenchError(f"{where}: an analysis ran at {wrong[0]:g} C, not {temp:g} C")


def run_all(jobs):
    """Each job is (folder, name, text, temp); at most two ngspice sessions run at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(run_deck, folder, name, text): (folder, name, temp) for folder, name, text, temp in jobs}
        logs = {}
        for future in concurrent.futures.as_completed(futures):
            folder, name, temp = futures[future]
            text = future.result()
            check_temperature(text, temp, folder / f"{name}.log")
            logs[(folder.name, name)] = text
    return logs


def fit_condition(folder, condition, timing_codes=decks.TIMING_CODES):
    vdd = condition.vdd
    steps = fit.load(folder / "steps.dat")
    trip = fit.trip_threshold(fit.load_sweep(folder / "trip.dat"), vdd)
    bitline_sweep = fit.load_sweep(folder / "cell_bitline.dat")
    ramps = fit.load(folder / "ramps.dat")
    timing = fit.load(folder / "timing.dat")

    cell_current = fit.cell_current(bitline_sweep, "i(vblcell)", vdd - READ_SWING, vdd)
    loads = {0: fit.bitline_capacitance(steps, "v(stepa)", "i(vstepa)"),
             1: fit.bitline_capacitance(steps, "v(stepb)", "i(vstepb)")}
    replica = {code: fit.swing_capacitance(ramps, f"v(rbl{code})", f"i(vrbl{code})", trip) for code in decks.CODES}
    parameters = equations.Parameters(vdd=vdd, trip=trip, cell_current=cell_current,
                                      replica_current=fit.replica_current(bitline_sweep, "i(vblcell)", trip, vdd),
                                      bitline=loads[0], complement=loads[1], replica=replica, fixed={})
    terms, fitted = {}, {0: {}, 1: {}}
    for index, code in enumerate(timing_codes):
        start = decks.CLOCK_RISE + index * decks.TIMING_PERIOD - decks.TIMING_PERIOD / 4
        found = fit.read_window(timing, trip, vdd, start)
        found["t_edge"] = equations.edge_time(parameters, code, found["array_replica"])
        for read in (0, 1):
            found[f"t_after_read{read}"] = equations.after_time(parameters, read, found[f"dv_read{read}"],
                                                                found["replica"])
            fitted[read][code] = found["t_edge"] + found[f"t_after_read{read}"]
        terms[code] = found
    for read in (0, 1):
        for code, value in equations.interpolated(fitted[read], decks.CODES).items():
            parameters.fixed[(code, read)] = value
    noise = {
        "latch_v": fit.latch_noise(folder / "latch_noise.txt"),
        "cell_a_per_root_hz": fit.spectrum_density(folder / "cell_noise.txt"),
    }
    return parameters, terms, noise


def noise_sigma(parameters, noise, code, read):
    """Latch-node noise with the precharge on, and the read cell's channel noise integrated over the window."""
    window = equations.window(parameters, code, read)
    if window <= 0:
        raise BenchError(f"the model's window at code {code} is not positive")
    cell = noise["cell_a_per_root_hz"] * math.sqrt(window / 2) / parameters.load(read)
    return math.hypot(noise["latch_v"], cell)


def model_table(parameters, noise, offset_sigma):
    table = {}
    for code in decks.CODES:
        for read in (0, 1):
            dv = equations.differential(parameters, code, read)
            noise_v = noise_sigma(parameters, noise, code, read)
            total = equations.sigma(offset_sigma, noise_v)
            table[(code, read)] = {"dv": dv, "noise": noise_v, "sigma": total,
                                   "fail": equations.fail_probability(dv, total)}
    return table


def worst_fail(table, code):
    return max(table[(code, read)]["fail"] for read in (0, 1))


def measure_replica(path, codes, vdd):
    waves = read_wrdata(path)
    cycles = len(decks.SCHEDULE) * len(codes)
    rises = waves.crossings("v(clk)", vdd / 2)
    if len(rises) != cycles:
        raise BenchError(f"{path}: the clock rises {len(rises)} times, and the schedule has {cycles} cycles")
    found = {}
    for block, code in enumerate(codes):
        for offset, name in decks.READS.items():
            index = block * len(decks.SCHEDULE) + offset
            start = rises[index]
            when = first_between(waves.crossings("v(sae)", vdd / 2), start, start + decks.PERIOD)
            if when is None:
                raise BenchError(f"{path}: no SAE edge in the {name} at code {code}")
            held = sum((waves.at(f"v(trim{bit})", when) > vdd / 2) << bit for bit in range(3))
            if held != code:
                raise BenchError(f"{path}: the trim pins hold code {held} in the {name}, not {code}")
            split = float(waves.at("v(bl)", when) - waves.at("v(blb)", when))
            data = decks.SCHEDULE[offset][1]
            found[(code, name)] = split if data else -split
    return found


def show(name, value):
    print(f"{name} = {value:.6g}")


def run():
    vdd, temp = environment(ENVIRONMENT)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    conditions = [decks.Condition("corner", vdd, temp), decks.Condition("tester", decks.TESTER_VDD, decks.TESTER_TEMP)]

    # block simulations at both conditions, and the offset at the corner
    jobs = []
    for condition in conditions:
        place = folder / condition.name
        jobs += [
            (place, "timing", decks.timing_deck(header, netlist, condition, [DECODER, COLUMN]), condition.temp),
            (place, "blocks", decks.blocks_deck(header, netlist, condition, COLUMN), condition.temp),
            (place, "cells", decks.cells_deck(header, netlist, condition), condition.temp),
            (place, "noise", decks.noise_deck(header, netlist, condition, COLUMN), condition.temp),
        ]
    jobs.insert(1, (folder / "corner", "offset", decks.offset_deck(header, netlist, conditions[0]), temp))
    logs = run_all(jobs)

    offsets = fit.offset_samples(logs[("corner", "offset")], decks.OFFSET_SAMPLES, folder / "corner" / "offset.log")
    if np.ptp(offsets) == 0:
        raise BenchError("every offset sample is the same, so mismatch was not switched on")
    offset_sigma = float(np.std(offsets, ddof=1)) * 1e-3

    fits, tables = {}, {}
    for condition in conditions:
        parameters, terms, noise = fit_condition(folder / condition.name, condition)
        fits[condition.name] = (parameters, terms, noise)
        tables[condition.name] = model_table(parameters, noise, offset_sigma)

    # kept code by the tester's procedure on the model at 1.62 V and 25 C
    failures = {code: equations.ARRAY_BITS * worst_fail(tables["tester"], code) for code in decks.CODES}
    kept = equations.kept_code(failures)
    if kept is None:
        raise BenchError("the model passes no code up to 6 at the tester's condition, so the part is rejected")

    codes = (DEFAULT_CODE,) if kept == DEFAULT_CODE else (DEFAULT_CODE, kept)
    place = folder / "corner"
    text = decks.replica_deck(header, netlist, conditions[0], [str(COLUMN), str(DECODER), str(CIRCUIT)], codes)
    log = run_deck(place, "replica", text)
    check_temperature(log, temp, place / "replica.log")
    measured = measure_replica(place / "replica.dat", codes, vdd)

    corner = tables["corner"]
    predicted = {(code, name): corner[(code, decks.SCHEDULE[offset][1])]["dv"]
                 for code in codes for offset, name in decks.READS.items()}
    error, where = equations.largest_error(predicted, measured)

    # figures
    parameters, terms, noise = fits["corner"]
    for code in decks.CODES:
        show(f"dv_model_code{code}_mv", corner[(code, 0)]["dv"] * 1e3)
        show(f"dv_model_read1_code{code}_mv", corner[(code, 1)]["dv"] * 1e3)
    for (code, name), value in measured.items():
        label = name.replace(" ", "_")
        show(f"dv_transient_code{code}_{label}_mv", value * 1e3)
    show("vm_v", parameters.trip)
    show("icell_ua", parameters.cell_current * 1e6)
    show("irep_ua", parameters.replica_current * 1e6)
    show("cbl_ff", parameters.bitline * 1e15)
    show("cblb_ff", parameters.complement * 1e15)
    for code in decks.CODES:
        show(f"crbl_code{code}_ff", parameters.replica[code] * 1e15)
        show(f"t_fixed_code{code}_ps", parameters.fixed[(code, 0)] * 1e12)
        show(f"t_fixed_read1_code{code}_ps", parameters.fixed[(code, 1)] * 1e12)
    for code, found in terms.items():
        show(f"replica_trip_code{code}_ps", found["replica"] * 1e12)
        show(f"array_replica_trip_code{code}_ps", found["array_replica"] * 1e12)
        show(f"t_edge_code{code}_ps", found["t_edge"] * 1e12)
        show(f"t_after_code{code}_ps", found["t_after_read0"] * 1e12)
        show(f"t_after_read1_code{code}_ps", found["t_after_read1"] * 1e12)
    show("sigma_offset_mv", offset_sigma * 1e3)
    show("offset_mean_mv", float(np.mean(offsets)))
    show("sigma_noise_mv", max(corner[(kept, read)]["noise"] for read in (0, 1)) * 1e3)
    show("sigma_mv", max(corner[(kept, read)]["sigma"] for read in (0, 1)) * 1e3)
    for code in decks.CODES:
        show(f"tester_dv_model_code{code}_mv", min(tables["tester"][(code, read)]["dv"] for read in (0, 1)) * 1e3)
        show(f"tester_failing_bits_code{code}", failures[code])
    print(f"kept_code = {kept}")
    print(f"worst_read = code {where[0]}, {where[1]}")
    show("dv_error_mv", error * 1e3)
    show("fail_per_bit", worst_fail(corner, kept))

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "kept_code": kept,
        "dv_error_mv": error * 1e3,
        "offset_samples_mv": offsets.tolist(),
        "measured_mv": {f"code{code} {name}": value * 1e3 for (code, name), value in measured.items()},
        "conditions": {},
    }
    for condition in conditions:
        parameters, terms, noise = fits[condition.name]
        record["conditions"][condition.name] = {
            "vdd": condition.vdd,
            "temp": condition.temp,
            "vm_v": parameters.trip,
            "icell_a": parameters.cell_current,
            "irep_a": parameters.replica_current,
            "cbl_f": parameters.bitline,
            "cblb_f": parameters.complement,
            "crbl_f": {str(code): value for code, value in parameters.replica.items()},
            "t_fixed_s": {f"code{code} read{read}": value for (code, read), value in parameters.fixed.items()},
            # times in seconds, differentials (dv_read0, dv_read1) in volts
            "timing_terms": {str(code): value for code, value in terms.items()},
            "noise": noise,
            "model": {f"code{code} read{read}": values for (code, read), values in tables[condition.name].items()},
        }
    (folder / "model_fit.json").write_text(json.dumps(record, indent=1) + "\n")


def main():
    try:
        run()
    except (BenchError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"simulation_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
