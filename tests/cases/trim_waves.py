import numpy as np

import synthetic
from wisrep_bench import trim
from wisrep_bench.stimulus import RAMP


def trim_file(path, code=3, vdd=1.62, pins=None, drop=(), **options):
    """A trim run from synthetic.trim_file, with the trim pins held at code after the supply ramp."""
    synthetic.trim_file(path, vdd=vdd, drop=drop, **options)
    with open(path) as handle:
        names = handle.readline().split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    time = table[:, 0]
    ramp = np.clip(time / RAMP, 0, 1) * vdd
    held = code if pins is None else pins
    columns = [ramp * (held >> bit & 1) for bit in range(len(trim.PINS))]
    kept = [(name, column) for name, column in zip(trim.PINS, columns) if name not in drop]
    table = np.column_stack([table] + [column for _, column in kept])
    with open(path, "w") as handle:
        handle.write(" ".join(names + [name for name, _ in kept]) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    return path
