import re

import numpy as np

from wisrep_bench.waves import BenchError, crossings, read_wrdata

from . import decks


def integral(time, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def bitline_capacitance(waves, node, source, step=decks.STEP):
    """Charge drawn by a step of the bitline over the step, from the current of the stepping source."""
    settled = waves[node][-1]
    if abs(settled - (waves[node][0] - step)) > 0.01 * step:
        raise BenchError(f"{waves.path}: {node} ends at {settled:.4f} V, so the step of {step:g} V did not settle")
    # the source's current is positive into its positive node, so a discharging bitline gives positive charge
    current = waves[source] - waves[source][0]
    charge = integral(waves.time, current)
    if charge <= 0:
        raise BenchError(f"{waves.path}: the step on {node} drew no charge from the bitline")
    return charge / step


def ramp_charge(waves, node, source):
    """Charge moved from the start of the ramp against its level, for each level the ramp passed."""
    voltage, current = waves[node], waves[source] - waves[source][0]
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(waves.time) / 2)])
    falling = np.nonzero(voltage < voltage[0] - 1e-3)[0]
    if not len(falling):
        raise BenchError(f"{waves.path}: {node} never falls")
    return voltage, charge


def swing_capacitance(waves, node, source, trip):
    """Charge on the node between the supply and the trip threshold, over that swing."""
    voltage, charge = ramp_charge(waves, node, source)
    start = voltage[0]
    when = crossings(waves.time, voltage, trip, rising=False)
    if not len(when):
        raise BenchError(f"{waves.path}: {node} never falls to {trip:.3f} V")
    moved = float(np.interp(when[0], waves.time, charge))
    if moved <= 0:
        raise BenchError(f"{waves.path}: the ramp of {node} moved no charge")
    return moved / (start - trip)


def trip_threshold(sweep, vdd):
    """RBL level at which the trip gate's output crosses half the supply."""
    when = crossings(sweep.time, sweep["v(trip)"], vdd / 2, rising=False)
    if len(when) != 1:
        raise BenchError(f"{sweep.path}: the trip gate crosses half the supply {len(when)} times")
    return float(when[0])


def cell_current(sweep, column, low, high):
    """Cell current in amperes over the bitline levels from low to high, each level weighted alike."""
    level = sweep.time
    current = np.abs(sweep[column])
    inside = (level >= low - 1e-9) & (level <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"{sweep.path}: fewer than two points between {low:.3f} and {high:.3f} V")
    return float(np.mean(current[inside]))


def replica_current(sweep, column, trip, vdd):
    """Current that discharges a fixed capacitance from vdd to trip in the same time as the cell does."""
    order = np.argsort(sweep.time)
    level, current = sweep.time[order], np.abs(sweep[column][order])
    inside = (level >= trip) & (level <= vdd + 1e-9)
    if np.count_nonzero(inside) < 2 or np.any(current[inside] <= 0):
        raise BenchError(f"{sweep.path}: no cell current over the swing from {vdd:g} to {trip:.3f} V")
    return (vdd - trip) / integral(level[inside], 1 / current[inside])


def first_crossing(waves, name, level, rising, after=0.0):
    found = waves.crossings(name, level, rising)
    found = found[found > after]
    if not len(found):
        direction = "rise" if rising else "fall"
        raise BenchError(f"{waves.path}: {name} does not {direction} through {level:.3f} V")
    return float(found[0])


def read_window(waves, trip, vdd, start=0.0, columns=len(decks.COLUMNS)):
    """Times from RWL at half the supply to the trips of the replica and of the array cells' copy, and the
    differential of each column at SAE, as the bitline that its cell pulls down sees it."""
    rwl_half = first_crossing(waves, "v(rwl)", vdd / 2, True, start)
    # a replica faster than the array cell may trip before RWL reaches half the supply
    tripped = first_crossing(waves, "v(rbl)", trip, False, start)
    copied = first_crossing(waves, "v(rbla)", trip, False, start)
    sense = first_crossing(waves, "v(sae)", vdd / 2, True, tripped)
    found = {
        "replica": tripped - rwl_half,
        "array_replica": copied - rwl_half,
        "rwl_to_wl": first_crossing(waves, "v(wl15)", vdd / 2, True, start) - rwl_half,
        "trip_to_sae": sense - tripped,
    }
    for data in range(columns):
        split = float(waves.at(f"v(blb{data})", sense) - waves.at(f"v(bl{data})", sense))
        found[f"dv_read{data}"] = split if data == 0 else -split
    return found


def latch_noise(path):
    """Total rms noise of the latch nodes from a printed onoise_total."""
    text = read_text(path)
    found = re.findall(r"onoise_total\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BenchError(f"{path}: no single onoise_total")
    return float(found[0])


def spectrum_density(path):
    """Mean of the printed noise spectral density, in units per root hertz."""
    text = read_text(path)
    values = [float(match) for match in re.findall(r"^\d+\s+\S+\s+(\S+)\s*$", text, re.M)]
    if not values:
        raise BenchError(f"{path}: no noise spectrum")
    return float(np.mean(values))


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file, so the simulation wrote no data") from None


SAMPLE = re.compile(r"^offset_sample(\d+) = (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


def offset_samples(log, samples, where):
    """Offset of each sample in mV, the mean of the differentials seen either side of its threshold."""
    found = {int(index): [float(value) for value in values] for index, *values in SAMPLE.findall(log)}
    if sorted(found) != list(range(samples)):
        raise BenchError(f"{where}: {len(found)} of {samples} offset samples printed")
    offsets = []
    for index in range(samples):
        low, high, seen_low, seen_high = found[index]
        edge = decks.OFFSET_RANGE_MV * (1 - 2 ** -decks.OFFSET_STEPS)
        if low <= -edge or high >= edge:
            raise BenchError(f"{where}: sample {index} does not switch within +-{decks.OFFSET_RANGE_MV} mV")
        if seen_low >= seen_high:
            raise BenchError(f"{where}: sample {index} has no bracket of seen differentials")
        offsets.append((seen_low + seen_high) / 2 * 1e3)
    return np.array(offsets)


def load(path):
    return read_wrdata(path)


def load_sweep(path):
    """A table that wrdata writes after a DC sweep, with the swept level in place of time."""
    text = read_text(path)
    names = text.splitlines()[0].split() if text else []
    if not names or names[0].lower() != "v-sweep":
        raise BenchError(f"{path}: line 1 is not a header that starts with v-sweep")
    rows = text.splitlines()
    converted = path.with_suffix(".time.dat")
    converted.write_text("\n".join(["time " + " ".join(names[1:])] + rows[1:]) + "\n")
    sweep = read_wrdata(converted)
    sweep.path = path
    return sweep
