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


def model_points(fit):
    """Model dv and failure probability at each code for the read of 0 and of 1, at the corner's condition."""
    table = fit["conditions"]["corner"]["model"]
    codes = sorted({int(key.split()[0][4:]) for key in table})
    rows = {read: [table[f"code{code} read{read}"] for code in codes] for read in (0, 1)}
    return codes, rows


def measured_points(fit):
    """Transient dv at each compared code, every read, from the replica circuit."""
    points = []
    for name, value in fit["measured_mv"].items():
        points.append((int(name.split()[0][4:]), value))
    return points


def dv_against_code(fits, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        fit = fits[corner]
        codes, rows = model_points(fit)
        colour = COLOURS[corner]
        axis.plot(codes, [row["dv"] * 1e3 for row in rows[0]], "-", color=colour, linewidth=1.2, label=f"{corner}, model")
        axis.plot(codes, [row["dv"] * 1e3 for row in rows[1]], ":", color=colour, linewidth=1.0)
        measured = measured_points(fit)
        axis.plot([code for code, _ in measured], [value for _, value in measured], "o", color=colour,
                  markersize=4, fillstyle="none")
    axis.axhspan(80, 250, color="0.9", zorder=0)
    axis.set_xlabel("TRIM code", fontsize=8)
    axis.set_ylabel("differential at SAE (mV)", fontsize=8)
    axis.set_title("Model (lines, read of 0 solid, read of 1 dotted) and replica circuit (circles), five corners",
                   fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=5, loc="upper left", frameon=False)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def fail_against_code(fits, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        codes, rows = model_points(fits[corner])
        worst = [max(rows[0][k]["fail"], rows[1][k]["fail"], 1e-300) for k in range(len(codes))]
        axis.semilogy(codes, worst, "-o", color=COLOURS[corner], markersize=3, linewidth=1.0, label=corner)
    axis.axhline(1e-6, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("TRIM code", fontsize=8)
    axis.set_ylabel("read failure probability per bit", fontsize=8)
    axis.set_title("Model, the weaker of the reads of 0 and 1, at each corner's supply and temperature", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=5, frameon=False)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--pattern", help="run folder of the pattern bench at tt")
    parser.add_argument("--model", nargs="*", default=[], help="run folders of the model bench, one a corner")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if args.pattern:
            read_write_cycle(args.pattern, out / "read_write_cycle.png")
        if args.model:
            fits = model_fits(args.model)
            dv_against_code(fits, out / "dv_code.png")
            fail_against_code(fits, out / "read_fail.png")
    except BenchError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
