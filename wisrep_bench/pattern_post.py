import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from .pattern import DATA_FILE, SUPPLY_PHASE, schedule
from .stimulus import BITS, PERIOD, WORDS
from .waves import BenchError, bitline_split, cycle_windows, first_between, last_between, read_wrdata, supply_level

# a read must leave every DOUT bit within this share of VDD from a rail
SETTLED = 0.1
FAR_BIT = BITS - 1


@dataclasses.dataclass
class Read:
    cycle: int
    word: int
    after: str
    clock: float
    wordline: float
    sense: float
    output: float
    differential: float

    @property
    def access(self):
        return self.output - self.clock


@dataclasses.dataclass
class Figures:
    bit_errors: int
    slowest: Read
    reads: list
    idd_ua: float
    ramp_wordline_mv: float

    def lines(self):
        slowest = self.slowest
        differentials = [read.differential * 1e3 for read in self.reads]
        after_write = [read.differential * 1e3 for read in self.reads if read.after == "write"]
        after_read = [read.differential * 1e3 for read in self.reads if read.after == "read"]
        rows = [
            ("bit_errors", self.bit_errors),
            ("access_ns", slowest.access * 1e9),
            ("clk_to_wl_ns", (slowest.wordline - slowest.clock) * 1e9),
            ("wl_to_sae_ns", (slowest.sense - slowest.wordline) * 1e9),
            ("sae_to_dout_ns", (slowest.output - slowest.sense) * 1e9),
            ("dv_sense_mv", min(differentials)),
            ("dv_sense_mv", max(differentials)),
            ("dv_after_write_mv", min(after_write)),
            ("dv_after_read_mv", min(after_read)),
            ("idd_ua", self.idd_ua),
            ("ramp_wordline_mv", self.ramp_wordline_mv),
        ]
        return [f"{name} = {value:.6g}" for name, value in rows]


def both_edges(waves, name, level):
    return np.sort(np.concatenate([waves.crossings(name, level, True), waves.crossings(name, level, False)]))


def measure_reads(waves, cycles, vdd):
    """Bit errors and the checked reads, with the cycle windows they were taken in."""
    half = vdd / 2
    starts, ends = cycle_windows(waves, len(cycles), half, PERIOD)
    at_start = np.array([waves.at(f"v(dout{bit})", starts) for bit in range(BITS)])
    at_end = np.array([waves.at(f"v(dout{bit})", ends) for bit in range(BITS)])
    words = [sum(int(at_end[bit, k] > half) << bit for bit in range(BITS)) for k in range(len(cycles))]
    sense_edges = waves.crossings("v(xdut.sae)", half)
    output_edges = [both_edges(waves, f"v(dout{bit})", half) for bit in range(BITS)]

    # dout against the last word read, from the first checked read on
    bit_errors, expected = 0, None
    for k, cycle in enumerate(cycles):
        if cycle.kind == "read":
            expected = cycle.data if cycle.checked else None
        if expected is not None:
            bit_errors += bin(words[k] ^ expected).count("1")

    reads = []
    for k, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        where = f"read of word {cycle.address} in cycle {k} ({starts[k] * 1e9:.2f} ns)"
        sense = first_between(sense_edges, starts[k], ends[k])
        if sense is None:
            raise BenchError(f"{waves.path}: the {where} has no rising SAE edge")
        distance = np.minimum(at_end[:, k], vdd - at_end[:, k])
        if np.max(distance) > SETTLED * vdd:
            bit = int(np.argmax(distance))
            raise BenchError(f"{waves.path}: in the {where}, DOUT{bit} never settles "
                             f"({at_end[bit, k]:.3f} V at the end of the cycle)")
        if not cycle.checked:
            continue
        changed = [bit for bit in range(BITS) if (at_start[bit, k] > half) != (at_end[bit, k] > half)]
        output = max((last_between(output_edges[bit], starts[k], ends[k]) for bit in changed), default=None)
        wordline = first_between(waves.crossings(f"v(xdut.wl{cycle.address})", half), starts[k], ends[k])
        if wordline is None:
            raise BenchError(f"{waves.path}: in the {where}, wordline {cycle.address} never rises")
        # BL15 stays high when the cell holds 1, so the sign follows the data read
        direction = 1 if cycle.data >> FAR_BIT & 1 else -1
        after = cycles[k - 1].kind if k else "idle"
        reads.append(Read(k, cycle.address, after, starts[k], wordline, sense, output,
                          direction * bitline_split(waves, sense)))
    return bit_errors, reads, starts, ends


def measure(waves, cycles, vdd):
    bit_errors, reads, starts, ends = measure_reads(waves, cycles, vdd)
    if not reads:
        raise BenchError(f"{waves.path}: no checked read in the sequence")
    for kind in ("write", "read"):
        if not any(read.after == kind for read in reads):
            raise BenchError(f"{waves.path}: no checked read follows a {kind}")
    timed = [read for read in reads if read.output is not None]
    if not timed:
        raise BenchError(f"{waves.path}: no checked read changed DOUT, so no access can be timed")
    slowest = max(timed, key=lambda read: read.access)

    # supply current over the alternating reads and writes only
    busy = [k for k, cycle in enumerate(cycles) if cycle.phase == SUPPLY_PHASE]
    if not busy:
        raise BenchError(f"{waves.path}: the sequence has no cycle of phase {SUPPLY_PHASE} for the supply current")
    start, end = starts[busy[0]], ends[busy[-1]]
    inside = (waves.time > start) & (waves.time < end)
    time = np.concatenate([[start], waves.time[inside], [end]])
    current = -np.interp(time, waves.time, waves["i(vddm)"])
    idd = float(np.trapezoid(current, time) / (end - start))

    before = waves.time <= starts[0]
    ramp = max(float(np.max(waves[f"v(xdut.wl{word})"][before])) for word in range(WORDS))
    return Figures(bit_errors, slowest, reads, idd * 1e6, ramp * 1e3)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv:
            path = Path(argv[0])
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / DATA_FILE
        else:
            raise BenchError("SIGNOFF_DIR is not set and no data file was named")
        waves = read_wrdata(path)
        figures = measure(waves, schedule(), supply_level(waves, os.environ))
    except BenchError as error:
        print(f"pattern_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
