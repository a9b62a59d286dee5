"""Plots of the datasheet, drawn from the run folders named on the command line into doc/."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wisrep_bench.pattern import DATA_FILE, schedule  # noqa: E402
from wisrep_bench.stimulus import cycle_start, PERIOD  # noqa: E402
from wisrep_bench.waves import BenchError, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:purple"}
SIZE = (7.0, 4.2)
DPI = 110


def cycle_pair(cycles):
    """The write of word 14 and the read of word 15 that follows it, in the alternating phase."""
    for index, cycle in enumerate(cycles[:-1]):
        after = cycles[index + 1]
        if (cycle.kind, cycle.address, after.kind, after.address) == ("write", 14, "read", 15):
            return index
    raise BenchError("the pattern has no write of word 14 followed by a read of word 15")


def read_write_cycle(run, out):
    waves = read_wrdata(Path(run) / DATA_FILE)
    index = cycle_pair(schedule())
    start, stop = cycle_start(index) - 2e-9, cycle_start(index + 2)
    keep = (waves.time >= start) & (waves.time <= stop)
    time = (waves.time[keep] - cycle_start(index)) * 1e9

    traces = [
        ("CLK", ["v(clk)"]),
        ("WL14, WL15", ["v(xdut.wl14)", "v(xdut.wl15)"]),
        ("SAE, STROBE", ["v(xdut.sae)", "v(xdut.strobe)"]),
        ("BL15, BLB15", ["v(xdut.bl15)", "v(xdut.blb15)"]),
        ("SA, SAB of bit 15", ["v(xdut.xcol15.sa)", "v(xdut.xcol15.sab)"]),
        ("DOUT15", ["v(dout15)"]),
    ]
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(7.0, 7.5))
    for axis, (label, names) in zip(axes, traces):
        for name, style in zip(names, ["-", "--"]):
            axis.plot(time, waves[name][keep], style, linewidth=1.0, label=name[2:-1].replace("xdut.", ""))
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        if len(names) > 1:
            axis.legend(fontsize=6, loc="lower left", frameon=False)
        axis.set_ylim(-0.1, 2.0)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_title("Write of word 14, then read of word 15, pattern bench at tt (1.8 V, 25 C)",
                      fontsize=9)
    axes[-1].set_xlabel("time from the write cycle's CLK rise (ns)", fontsize=8)
    axes[-1].set_xticks(np.arange(-2, 2 * PERIOD * 1e9 + 1, 2))
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def model_fits(folders):
    """Fitted model and its figures at each corner, from model_fit.json in each model run folder."""
    fits = {}
    for folder in folders:
        path = Path(folder) / "model_fit.json"
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        fit = json.loads(path.read_text())
        fits[fit["corner"]] = fit
    missing = [corner for corner in CORNERS if corner not in fits]
    if missing:
        raise BenchError(f"no model run for {', '.join(missing)}")
    return fits


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--pattern", help="run folder of the pattern bench at tt")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if args.pattern:
            read_write_cycle(args.pattern, out / "read_write_cycle.png")
    except BenchError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
