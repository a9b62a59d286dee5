import dataclasses
from pathlib import Path

import numpy as np


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Waves:
    path: Path
    time: np.ndarray
    columns: dict

    def __contains__(self, name):
        return name.lower() in self.columns

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise BenchError(f"{self.path}: no column {name} (it has {', '.join(self.columns)})") from None

    def at(self, name, when):
        when = np.asarray(when, dtype=float)
        if np.any(when < self.time[0]) or np.any(when > self.time[-1]):
            raise BenchError(f"{self.path}: {name} is asked for at {np.max(when) * 1e9:.3f} ns, "
                             f"outside the record ({self.time[0] * 1e9:.3f} to {self.time[-1] * 1e9:.3f} ns)")
        return np.interp(when, self.time, self[name])

    def crossings(self, name, level, rising=True):
        return crossings(self.time, self[name], level, rising)


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the one direction, interpolated linearly."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    start, end = values[index], values[index + 1]
    return time[index] + (level - start) * (time[index + 1] - time[index]) / (end - start)


def first_between(times, start, end):
    found = times[(times > start) & (times <= end)]
    return float(found[0]) if len(found) else None


def last_between(times, start, end):
    found = times[(times > start) & (times <= end)]
    return float(found[-1]) if len(found) else None


def garbled(path, width):
    """The first line of a table that is not width numbers, as a message."""
    with path.open() as handle:
        next(handle)
        for number, line in enumerate(handle, 2):
            words = line.split()
            try:
                [float(word) for word in words]
            except ValueError:
                words = []
            if len(words) != width:
                return f"{path}: line {number} is garbled: {line.strip()[:80]!r}"
    return ""


def read_wrdata(path):
    """A table written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file, so the simulation wrote no data")
    with path.open() as handle:
        names = handle.readline().split()
        if not names or names[0].lower() != "time":
            raise BenchError(f"{path}: line 1 is not a header that starts with time")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(garbled(path, len(names)) or f"{path}: garbled data ({error})") from None
    if table.shape[0] < 2:
        raise BenchError(f"{path}: fewer than two rows of data")
    if table.shape[1] != len(names):
        raise BenchError(f"{path}: {table.shape[1]} columns of data under a header of {len(names)} names")
    if not np.all(np.isfinite(table)):
        row = int(np.nonzero(~np.all(np.isfinite(table), axis=1))[0][0])
        raise BenchError(f"{path}: a value that is not finite in data row {row + 1}")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        row = int(np.nonzero(np.diff(time) < 0)[0][0])
        raise BenchError(f"{path}: time goes backwards at data row {row + 2}")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise BenchError(f"{path}: a column name appears twice in the header")
    return Waves(path, time, {name: table[:, i] for i, name in enumerate(lowered) if i})


def cycle_windows(waves, count, threshold, period):
    """Start and end of each cycle, from the rising edges of the macro's clock pin."""
    rises = waves.crossings("v(clk)", threshold)
    if len(rises) != count:
        raise BenchError(f"{waves.path}: the clock pin rises {len(rises)} times, and the sequence has {count} cycles")
    spacing = np.diff(rises)
    if len(spacing) and np.max(np.abs(spacing - period)) > 0.01 * period:
        raise BenchError(f"{waves.path}: clock edges are not {period * 1e9:g} ns apart")
    ends = np.append(rises[1:], rises[-1] + period)
    if ends[-1] > waves.time[-1]:
        raise BenchError(f"{waves.path}: the record ends at {waves.time[-1] * 1e9:.3f} ns, before the last cycle does")
    return rises, ends


def supply_level(waves, environment, name="v(vddio)"):
    """The settled level of the supply in column name, or else SIGNOFF_VDD."""
    if name in waves:
        late = waves[name][waves.time >= waves.time[-1] / 2]
        level = float(np.median(late))
        if level < 0.5:
            raise BenchError(f"{waves.path}: {name[2:-1]} settles at {level:.3f} V, so the supply never came up")
        return level
    if environment.get("SIGNOFF_VDD"):
        try:
            return float(environment["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is {environment['SIGNOFF_VDD']!r}, not a number") from None
    raise BenchError(f"{waves.path}: no {name} column and no SIGNOFF_VDD, so the supply is unknown")


MACRO_BITLINES = ("v(xdut.bl15)", "v(xdut.blb15)")


def bitline_split(waves, when, bitlines=MACRO_BITLINES):
    """BL less BLB in volts (bit 15 of the macro unless named), positive when the cell reads as 1."""
    bitline, complement = bitlines
    return float(waves.at(bitline, when) - waves.at(complement, when))


def sense_edge(waves, start, end, threshold, high, sense="v(xdut.sae)", bitlines=MACRO_BITLINES):
    """The first rising edge of SAE in the window, and the bitline differential there in volts, positive when it
    favours the data read (high is the bit that the cell holds)."""
    when = first_between(waves.crossings(sense, threshold), start, end)
    if when is None:
        return None, None
    direction = 1 if high else -1
    return when, direction * bitline_split(waves, when, bitlines)
