import numpy as np

from wisrep_bench import supply
from wisrep_bench.stimulus import BITS, EDGE, PERIOD, cycle_start, stop_time
from wisrep_bench.waves import Waves

STEP = 10e-12
PULSE = 1e-9
DELAY = 2e-9


def ramp(time, start):
    return np.clip((time - start) / EDGE, 0, 1)


def pulse(time, start, amplitude):
    """A trapezoid from start, with EDGE ramps, whose area is amplitude times PULSE."""
    return amplitude * (ramp(time, start) - ramp(time, start + PULSE))


def supply_waves(charges, vdd=1.8, whole_scale=1.0, flipped=(), wrong_bits=0, static=None, path="synthetic.dat"):
    """Waves of the supply schedule, in which each block draws charges[block] = (per write, per read) coulombs,
    on top of a constant static[block] amperes."""
    cycles = supply.schedule()
    time = np.arange(0, stop_time(cycles) + STEP / 2, STEP)

    clock = np.zeros_like(time)
    for k in range(len(cycles)):
        clock += vdd * (ramp(time, cycle_start(k)) - ramp(time, cycle_start(k) + PERIOD / 2))
    columns = {"v(clk)": clock, "v(vddio)": np.full_like(time, vdd)}

    # DOUT takes each read's word halfway through its cycle
    words = np.zeros((len(cycles), BITS))
    word = 0
    for k, cycle in enumerate(cycles):
        if cycle.kind == "read":
            word = cycle.data ^ (wrong_bits if cycle.checked else 0)
        words[k] = [word >> bit & 1 for bit in range(BITS)]
    index = np.clip(np.searchsorted([cycle_start(k) + PERIOD / 2 for k in range(len(cycles))], time) - 1, 0, None)
    for bit in range(BITS):
        columns[f"v(dout{bit})"] = vdd * words[index, bit] * (time > cycle_start(0) + PERIOD / 2)

    # branch currents are negative while a source delivers
    total = np.zeros_like(time)
    for block in supply.BLOCKS:
        drawn = np.full_like(time, (static or {}).get(block, 0.0))
        write, read = charges.get(block, (0.0, 0.0))
        for k, cycle in enumerate(cycles):
            if cycle.kind in ("write", "read"):
                drawn += pulse(time, cycle_start(k) + DELAY, (write if cycle.kind == "write" else read) / PULSE)
        total += drawn
        columns[f"i({supply.source(block)})"] = drawn if block in flipped else -drawn
    columns[supply.WHOLE] = -total * whole_scale
    return Waves(path, time, columns)


def write_file(path, waves, drop=()):
    names = ["time"] + [name for name in waves.columns if name not in drop]
    table = np.column_stack([waves.time] + [waves.columns[name] for name in names[1:]])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    return path
