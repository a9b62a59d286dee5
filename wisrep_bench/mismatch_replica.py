import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

from .trim import LOG_ERRORS
from .waves import BenchError

CODE = 4
SAMPLES = 20
FOLDER = re.compile(r"^.+_sample_(\d+)$")
SEED = re.compile(r"^\.option seed=(\d+)\s*$", re.M | re.I)
MISMATCH = re.compile(r"^\.param mc_mm_switch=1\s*$", re.M | re.I)
ENDED = "Simulation executed from .control section"

# the deck prints the read of 0, then the read of 1, after a write and after a read
LINES = {"after_write": f"dv_after_write_code{CODE}_mv", "after_read": f"dv_after_read_code{CODE}_mv"}
READS = [("read 0 after a write", "after_write", 0), ("read 1 after a write", "after_write", 1),
         ("read 0 after a read", "after_read", 0), ("read 1 after a read", "after_read", 1)]


@dataclasses.dataclass
class Spread:
    name: str
    values: np.ndarray

    @property
    def mean(self):
        return float(np.mean(self.values))

    @property
    def sigma(self):
        return float(np.std(self.values, ddof=1))

    @property
    def lowest(self):
        return float(np.min(self.values))

    @property
    def highest(self):
        return float(np.max(self.values))


def differentials(text, where):
    """The four signed differentials of one sample's log, in mV, positive toward the stored data."""
    errors = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
    if errors:
        raise BenchError(f"{where}: ngspice reports: {errors[0]}")
    if ENDED not in text:
        raise BenchError(f"{where}: the run did not reach the end of its control section")
    found = {}
    for key, name in LINES.items():
        lines = re.findall(rf"^{name}\s*=(.*)$", text, re.M)
        if len(lines) != 1:
            raise BenchError(f"{where}: {len(lines)} lines of {name}, not one")
        words = lines[0].split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{where}: {name} is not two numbers: {lines[0].strip()}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{where}: {name} is not two finite numbers: {lines[0].strip()}")
        found[key] = values
    return [found[key][data] for _, key, data in READS]


def sample_folders(folder, samples):
    numbered = {}
    for path in Path(folder).iterdir():
        match = FOLDER.match(path.name)
        if path.is_dir() and match:
            numbered[int(match.group(1))] = path
    if sorted(numbered) != list(range(1, samples + 1)):
        raise BenchError(f"{folder}: samples {sorted(numbered)} found, not 1 to {samples}")
    return [numbered[number] for number in sorted(numbered)]


def check_deck(path):
    text = path.read_text(errors="replace")
    seeds = SEED.findall(text)
    if len(seeds) != 1:
        raise BenchError(f"{path}: {len(seeds)} seed options, not one")
    if not MISMATCH.search(text):
        raise BenchError(f"{path}: the kit's mismatch switch is not on")
    return int(seeds[0])


def spreads(folder, samples=SAMPLES):
    rows, seeds = [], []
    for path in sample_folders(folder, samples):
        for name in ("run.sp", "run.log"):
            if not (path / name).is_file():
                raise BenchError(f"{path}: no {name}")
        seeds.append(check_deck(path / "run.sp"))
        rows.append(differentials((path / "run.log").read_text(errors="replace"), path / "run.log"))
    if len(set(seeds)) != len(seeds):
        raise BenchError(f"{folder}: two samples share a seed")
    table = np.array(rows)
    return [Spread(name, table[:, k]) for k, (name, _, _) in enumerate(READS)]


def report(results):
    lines = [f"{'read':<22} {'mean (mV)':>10} {'sigma (mV)':>11} {'lowest (mV)':>12} {'highest (mV)':>13}"]
    for spread in results:
        lines.append(f"{spread.name:<22} {spread.mean:>10.1f} {spread.sigma:>11.2f} "
                     f"{spread.lowest:>12.1f} {spread.highest:>13.1f}")
    lines.append(f"{len(results[0].values)} samples at code {CODE}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wisrep_bench.mismatch_replica")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args(argv)
    try:
        print("\n".join(report(spreads(arguments.folder, arguments.samples))))
    except (BenchError, OSError) as error:
        print(f"mismatch_replica: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
