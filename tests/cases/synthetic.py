import numpy as np

from wisrep_bench import pattern, trim
from wisrep_bench.stimulus import BITS, EDGE, PERIOD, RAMP, WORDS, cycle_start, stop_time

HALF_EDGE = EDGE / 2


class Signal:
    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def step(self, when, level, width=EDGE):
        # centred on when, so the half-way crossing is exactly there
        previous = self.points[-1][1]
        self.points += [(when - width / 2, previous), (when + width / 2, level)]

    def hold(self, when, level):
        self.points.append((when, level))

    def on(self, grid):
        times, levels = zip(*self.points)
        if np.any(np.diff(times) < 0):
            raise ValueError("breakpoints out of order")
        return np.interp(grid, times, levels)


def clock_edge(index):
    return cycle_start(index) + HALF_EDGE


def build(cycles, vdd=1.8, access=2.5e-9, to_wordline=1.0e-9, to_sense=0.8e-9, slope=0.2e9, reads=None,
          swap_bits=None, swap_bitlines=False, currents=None, sense_high_at_start=()):
    """Columns of a run in which every read behaves as given, with per-read overrides in reads[cycle]."""
    reads = reads or {}
    currents = currents or {}
    signals = {"v(clk)": Signal(), "v(vddio)": Signal()}
    signals["v(vddio)"].hold(RAMP, vdd)
    for bit in range(BITS):
        signals[f"v(dout{bit})"] = Signal()
    for word in range(WORDS):
        signals[f"v(xdut.wl{word})"] = Signal()
    for name in ("v(xdut.sae)", "v(xdut.bl15)", "v(xdut.blb15)"):
        signals[name] = Signal()
    for name in ("v(xdut.bl15)", "v(xdut.blb15)"):
        signals[name].hold(RAMP, vdd)
    supply = Signal(-currents.get("ramp", 0.0))

    memory, shown = {}, 0
    for k, cycle in enumerate(cycles):
        edge = clock_edge(k)
        signals["v(clk)"].step(edge, vdd)
        signals["v(clk)"].step(cycle_start(k) + PERIOD / 2 + HALF_EDGE, 0.0)
        supply.step(edge, -currents.get(cycle.phase, 0.0), 1e-12)
        if cycle.kind == "idle":
            continue
        override = reads.get(k, {})
        wordline = edge + override.get("to_wordline", to_wordline)
        if not override.get("no_wordline"):
            signals[f"v(xdut.wl{cycle.address})"].step(wordline, vdd)
            signals[f"v(xdut.wl{cycle.address})"].step(edge + 4e-9, 0.0)
        if cycle.kind == "write":
            memory[cycle.address] = cycle.data
            continue

        data = memory.get(cycle.address, 0)
        sense = wordline + override.get("to_sense", to_sense)
        if k in sense_high_at_start:
            # held over from the cycle before, so this cycle opens with a falling edge
            signals["v(xdut.sae)"].step(cycle_start(k) - 1e-9, vdd)
            signals["v(xdut.sae)"].step(edge + 0.5e-9, 0.0)
        if not override.get("no_sense"):
            signals["v(xdut.sae)"].step(sense, vdd)
            signals["v(xdut.sae)"].step(edge + 3.5e-9, 0.0)

        # a read of 1 discharges BLB, of 0 BL, from the wordline edge until the wordline falls
        falling = "v(xdut.blb15)" if data >> 15 & 1 else "v(xdut.bl15)"
        droop = override.get("slope", slope) * (edge + 4e-9 - wordline)
        signals[falling].hold(wordline, vdd)
        signals[falling].hold(edge + 4e-9, vdd - droop)
        signals[falling].hold(edge + 6e-9, vdd)

        seen = data ^ override.get("flip", 0)
        if swap_bits:
            low, high = swap_bits
            if (seen >> low & 1) != (seen >> high & 1):
                seen ^= (1 << low) | (1 << high)
        for bit in range(BITS):
            new, old = seen >> bit & 1, shown >> bit & 1
            level = vdd / 2 if bit == override.get("unsettled") else new * vdd
            if new != old or bit == override.get("unsettled"):
                signals[f"v(dout{bit})"].step(edge + override.get("access", access), level)
        shown = seen

    if swap_bitlines:
        signals["v(xdut.bl15)"], signals["v(xdut.blb15)"] = signals["v(xdut.blb15)"], signals["v(xdut.bl15)"]
    signals["i(vddm)"] = supply
    end = stop_time(cycles)
    grid = np.unique(np.concatenate([[0.0, end], *[[time for time, _ in signal.points if time <= end]
                                                   for signal in signals.values()]]))
    return grid, {name: signal.on(grid) for name, signal in signals.items()}


def write(path, grid, columns, drop=()):
    # the grid holds every breakpoint, so each crossing lands exactly where it was placed
    names = [name for name in columns if name not in drop]
    table = np.column_stack([grid] + [columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    return path


def pattern_file(path, drop=(), **options):
    grid, columns = build(pattern.schedule(), **options)
    return write(path, grid, columns, drop)


def trim_file(path, vdd=1.62, read_zero=True, read_one=True, dv_zero_mv=100.0, dv_one_mv=140.0, drop=(), **options):
    """A trim run whose reads as 0 and as 1 pass or fail, with the differential at SAE as given."""
    cycles = trim.schedule()
    zero, one = [k for k, cycle in enumerate(cycles) if cycle.checked]
    to_sense = options.pop("to_sense", 0.8e-9)
    reads = options.pop("reads", {})
    reads.setdefault(zero, {})["slope"] = dv_zero_mv * 1e-3 / to_sense
    reads.setdefault(one, {})["slope"] = dv_one_mv * 1e-3 / to_sense
    if not read_zero:
        reads[zero]["flip"] = trim.ONE
    if not read_one:
        reads[one]["flip"] = trim.ONE
    grid, columns = build(cycles, vdd=vdd, to_sense=to_sense, reads=reads, **options)
    return write(path, grid, columns, drop)
