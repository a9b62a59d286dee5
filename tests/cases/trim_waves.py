import numpy as np

import synthetic
from wisrep_bench import trim

# columns of the synthetic macro run under the names that the trim deck saves on the replica circuit
NAMES = {"v(clk)": "v(clk)", "v(vddio)": "v(vio)", f"v(dout{trim.BIT})": trim.OUTPUT,
         f"v(xdut.wl{trim.WORD})": f"v(wl{trim.WORD})", "v(xdut.sae)": trim.SENSE,
         f"v(xdut.bl{trim.BIT})": trim.BITLINES[0], f"v(xdut.blb{trim.BIT})": trim.BITLINES[1]}


def trim_file(path, code=3, vdd=1.62, pins=None, drop=(), **options):
    """A trim run from synthetic.trim_file, with the trim pins held at code from the start."""
    synthetic.trim_file(path, vdd=vdd, **options)
    with open(path) as handle:
        names = handle.readline().split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    held = code if pins is None else pins
    columns = {NAMES[name]: table[:, k] for k, name in enumerate(names) if name in NAMES}
    columns.update({name: np.full(len(table), vdd * (held >> bit & 1)) for bit, name in enumerate(trim.PINS)})
    kept = [name for name in trim.VECTORS if name not in drop]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + kept) + "\n")
        np.savetxt(handle, np.column_stack([table[:, 0]] + [columns[name] for name in kept]), fmt="%.9e")
    return path
