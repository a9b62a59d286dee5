import argparse
import dataclasses
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from .stimulus import BITS, DEFAULT_TRIM, MACRO_LEVELS, PERIOD, RAMP, ROOT, Cycle, control, fixture
from .trim import LOG_ERRORS, check_log, run_session
from .waves import BenchError, cycle_windows, read_wrdata, supply_level

# macro instances by block, and the column's own sub-blocks, which share one supply across all 16 columns
MACRO = ("wisrep", "wisrep_split", [("control", r"xctl"), ("registers", r"xreg\w+"),
                                    ("decoder", r"xdec"), ("replica", r"xrep")])
COLUMN = ("column", "column_split", [("precharge", r"xpre"), ("write_driver", r"xwrite"),
                                     ("sense_amp", r"xsense"), ("output_latch", r"xout"),
                                     ("cells", r"xcell\d+")])
COLUMNS = r"xcol\d+"
BLOCKS = [name for name, _ in MACRO[2] + COLUMN[2]]
LABELS = {
    "control": "control",
    "registers": "input registers",
    "decoder": "row decoder",
    "replica": "replica column",
    "precharge": "column precharge",
    "write_driver": "column write drivers",
    "sense_amp": "column sense amplifiers",
    "output_latch": "column output latches",
    "cells": "column cells",
}

WORD = 5
DATA = 0x5555
MASK = (1 << BITS) - 1
PAIRS = 4
BUSY = 1
BALANCE = 0.01
# idle current over 10 ns that end 1 ns before the first clock edge, clear of the clock driver's slope
IDLE = 10e-9
GUARD = 1e-9

WHOLE = "i(vddm)"
DATA_FILE = "supply.dat"
TABLE_FILE = "supply_table.txt"
SESSION = "supply"
ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
CONFIG = Path("build/supply/supply.toml")
OUT = Path("build/supply/signoff")


def schedule():
    # The word takes the complement and is read once before the busy cycles, so that every cell, every
    # data register and every DOUT bit flips in each busy cycle.
    cycles = [Cycle("idle"), Cycle("write", WORD, DATA ^ MASK), Cycle("read", WORD, DATA ^ MASK)]
    for pair in range(PAIRS):
        data = DATA ^ (MASK if pair % 2 else 0)
        cycles += [Cycle("write", WORD, data, phase=BUSY), Cycle("read", WORD, data, checked=True, phase=BUSY)]
    return cycles


def source(block):
    return f"vsupply_{block}"


def pin(block):
    return f"VDD_{block.upper()}"


def vectors():
    return (["v(clk)", "v(vddio)"] + [f"v(dout{i})" for i in range(BITS)]
            + [WHOLE] + [f"i({source(block)})" for block in BLOCKS])


# split copies of the netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(text, name, where):
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"{where}: {len(starts)} definitions of subcircuit {name}, not one")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.I):
            return lines[starts[0]], lines[starts[0] + 1:end]
        if re.match(r"\.subckt\b", lines[end], re.I):
            break
    raise BenchError(f"{where}: subcircuit {name} has no .ends")


def split(text, level, where, nested=None):
    """A copy of one subcircuit in which each block has its own supply pin in place of VDD."""
    name, new_name, groups = level
    header, body = subcircuit(text, name, where)
    words = header.split()
    ports = [word for word in words[2:] if "=" not in word]
    supplies = [k for k, port in enumerate(ports) if port.lower() == "vdd"]
    if len(supplies) != 1:
        raise BenchError(f"{where}: subcircuit {name} has no single VDD pin")
    inner = [] if nested is None else [pin(block) for block, _ in nested[2]]
    pins = [pin(block) for block, _ in groups] + inner
    k = supplies[0]
    lines = [" ".join([".subckt", new_name, *ports[:k], *pins, *ports[k + 1:],
                       *(word for word in words[2:] if "=" in word)])]

    found = {block: 0 for block, _ in groups}
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*") or not any(word.lower() == "vdd" for word in words[1:]):
            lines.append(line)
            continue
        instance = words[0]
        block = next((block for block, pattern in groups if re.fullmatch(pattern, instance, re.I)), None)
        if block is not None:
            found[block] += 1
            supply = [pin(block)]
        elif nested is not None and re.fullmatch(COLUMNS, instance, re.I):
            cell = max(i for i, word in enumerate(words) if "=" not in word)
            if words[cell].lower() != nested[0]:
                raise BenchError(f"{where}: {instance} is a {words[cell]}, not a {nested[0]}")
            words[cell] = nested[1]
            supply = inner
        else:
            raise BenchError(f"{where}: {instance} draws from VDD and belongs to no block")
        rewired = []
        for word in words:
            rewired += supply if word.lower() == "vdd" else [word]
        lines.append(" ".join(rewired))
    lines.append(f".ends {new_name}")

    empty = [block for block, count in found.items() if not count]
    if empty:
        raise BenchError(f"{where}: no instance of subcircuit {name} falls in block {', '.join(empty)}")
    return lines


def level_path(name):
    paths = [ROOT / level for level in MACRO_LEVELS if Path(level).name == f"{name}.spice"]
    if len(paths) != 1:
        raise BenchError(f"the macro levels hold no single {name}.spice")
    return paths[0]


def split_netlist():
    column, macro = level_path("column"), level_path("wisrep")
    return [*split(column.read_text(), COLUMN, column), "",
            *split(macro.read_text(), MACRO, macro, nested=COLUMN)]


def split_fixture(cycles):
    lines = fixture(cycles, DEFAULT_TRIM)
    supply = [k for k, line in enumerate(lines) if line.startswith("vddm vddm 0 ")]
    macro = [k for k, line in enumerate(lines) if line.startswith("xdut ")]
    if len(supply) != 1 or len(macro) != 1 or lines[macro[0]].split()[-3:] != ["vddm", "0", "wisrep"]:
        raise BenchError("the fixture has no single macro supply vddm and macro instance on it")

    # the block sources are 0 V sources in series with the macro supply, which still gives the whole
    nodes = [f"vdd_{block}" for block in BLOCKS]
    lines[macro[0]] = " ".join([*lines[macro[0]].split()[:-3], *nodes, "0", MACRO[1]])
    ammeters = [f"{source(block)} vdd_{block} vddm 0" for block in BLOCKS]
    return [*lines[:supply[0] + 1], *ammeters, *lines[supply[0] + 1:]]


def deck(header, netlist):
    cycles = schedule()
    return "\n".join([
        "wisrep supply charge by block, alternating writes and reads",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{ROOT / level}"' for level in MACRO_LEVELS),
        "",
        *split_netlist(),
        "",
        *split_fixture(cycles),
        "",
        *control(cycles, vectors(), DATA_FILE),
        ".end",
    ]) + "\n"


# charge by block

@dataclasses.dataclass
class Block:
    name: str
    write: float
    read: float
    busy: float
    idle: float

    @property
    def label(self):
        return LABELS.get(self.name, self.name)


@dataclasses.dataclass
class Breakdown:
    blocks: list
    whole: Block
    span: float
    bit_errors: int

    @property
    def total(self):
        return Block("sum", *(sum(getattr(block, field) for block in self.blocks)
                              for field in ("write", "read", "busy", "idle")))

    def ranked(self):
        return sorted(self.blocks, key=lambda block: block.busy, reverse=True)

    def share(self, block):
        return 100 * block.busy / self.total.busy

    def current(self, block):
        return block.busy / self.span

    def check(self):
        total = self.total
        for field in ("write", "read", "busy"):
            part, whole = getattr(total, field), getattr(self.whole, field)
            if not abs(part - whole) <= BALANCE * abs(whole):
                raise BenchError(f"the blocks draw {part * 1e15:.1f} fC and the macro supply {whole * 1e15:.1f} fC "
                                 f"({field}), more than {BALANCE:.0%} apart")

    def figures(self):
        rows = [("bit_errors", self.bit_errors)]
        for block in self.ranked():
            rows += [(f"q_write_fc_{block.name}", block.write * 1e15), (f"q_read_fc_{block.name}", block.read * 1e15),
                     (f"share_pct_{block.name}", self.share(block)), (f"idd_ua_{block.name}", self.current(block) * 1e6),
                     (f"idle_na_{block.name}", block.idle * 1e9)]
        rows += [("idd_ua_blocks", self.current(self.total) * 1e6), ("idd_ua_macro", self.current(self.whole) * 1e6),
                 ("idle_na_macro", self.whole.idle * 1e9)]
        return [f"{name} = {value:.6g}" for name, value in rows]

    def table(self):
        head = ("Block", "Write cycle (fC)", "Read cycle (fC)", "Share (%)", "Average (uA)", "Idle (nA)")
        rows = [(block.label, f"{block.write * 1e15:.1f}", f"{block.read * 1e15:.1f}", f"{self.share(block):.1f}",
                 f"{self.current(block) * 1e6:.2f}", f"{block.idle * 1e9:.1f}") for block in self.ranked()]
        total = self.total
        rows.append(("sum of blocks", f"{total.write * 1e15:.1f}", f"{total.read * 1e15:.1f}", "100.0",
                     f"{self.current(total) * 1e6:.2f}", f"{total.idle * 1e9:.1f}"))
        rows.append(("macro supply", f"{self.whole.write * 1e15:.1f}", f"{self.whole.read * 1e15:.1f}", "",
                     f"{self.current(self.whole) * 1e6:.2f}", f"{self.whole.idle * 1e9:.1f}"))
        widths = [max(len(row[i]) for row in [head, *rows]) for i in range(len(head))]
        rule = "  ".join("=" * width for width in widths)
        lines = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
        lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
        return [*lines, rule]


def charge(time, current, start, end):
    """Integral of current from start to end, with both ends interpolated."""
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    return float(np.trapezoid(np.interp(points, time, current), points))


def drawn(waves, column, starts, ends, writes, reads):
    # every source has its plus node on the load side, so the current drawn is minus the branch current
    current = -waves[column]
    cycles = [charge(waves.time, current, start, end) for start, end in zip(starts, ends)]
    idle = charge(waves.time, current, starts[0] - GUARD - IDLE, starts[0] - GUARD) / IDLE
    return (float(np.mean([cycles[k] for k in writes])), float(np.mean([cycles[k] for k in reads])),
            sum(cycles[k] for k in writes + reads), idle)


def read_errors(waves, cycles, starts, ends, vdd):
    errors = 0
    for k, cycle in enumerate(cycles):
        if cycle.checked:
            word = sum(int(waves.at(f"v(dout{bit})", ends[k]) > vdd / 2) << bit for bit in range(BITS))
            errors += bin(word ^ cycle.data).count("1")
    return errors


def measure(waves, cycles, vdd):
    starts, ends = cycle_windows(waves, len(cycles), vdd / 2, PERIOD)
    busy = [k for k, cycle in enumerate(cycles) if cycle.phase == BUSY]
    writes = [k for k in busy if cycles[k].kind == "write"]
    reads = [k for k in busy if cycles[k].kind == "read"]
    if not writes or not reads:
        raise BenchError(f"{waves.path}: the busy cycles need both a write and a read")
    if busy != list(range(busy[0], busy[-1] + 1)):
        raise BenchError(f"{waves.path}: the busy cycles are not one run")
    if starts[0] - GUARD - IDLE < max(RAMP, waves.time[0]):
        raise BenchError(f"{waves.path}: the first clock edge at {starts[0] * 1e9:.3f} ns leaves no "
                         f"{IDLE * 1e9:g} ns of settled supply before it for the idle current")

    blocks = [Block(block, *drawn(waves, f"i({source(block)})", starts, ends, writes, reads)) for block in BLOCKS]
    whole = Block("macro", *drawn(waves, WHOLE, starts, ends, writes, reads))
    span = float(ends[busy[-1]] - starts[busy[0]])
    return Breakdown(blocks, whole, span, read_errors(waves, cycles, starts, ends, vdd))


def report(path, environment=None):
    waves = read_wrdata(path)
    breakdown = measure(waves, schedule(), supply_level(waves, environment or {}))
    breakdown.check()
    return breakdown


# simulation, as a command bench of a scratch configuration

def simulate(folder, text):
    (folder / DATA_FILE).unlink(missing_ok=True)
    return run_session(folder, SESSION, text)


def bench():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_TEMP is not a number") from None
    folder = Path(os.environ["SIGNOFF_DIR"])
    log_path, log = simulate(folder, deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    errors = [line.strip() for line in log.splitlines() if LOG_ERRORS.search(line)]
    if errors:
        raise BenchError(f"{log_path}: ngspice reports: {errors[0]}")
    check_log(log, temp, log_path)

    breakdown = report(folder / DATA_FILE, os.environ)
    (folder / TABLE_FILE).write_text("\n".join(breakdown.table()) + "\n")
    print("\n".join(breakdown.figures()))


def configuration():
    path = ROOT / "signoff/wisrep.toml"
    try:
        library = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: no list of cells ({error})") from None
    cells = ", ".join(f'"{cell}"' for cell in library)
    return "\n".join([
        'include = "signoff/wisrep.toml"',
        "",
        "[[bench]]",
        f'name = "{SESSION}"',
        'command = "python3 -m wisrep_bench.supply bench"',
        "minutes = 60",
        f"cell = [{cells}]",
    ]) + "\n"


def run(corner):
    config, out = ROOT / CONFIG, ROOT / OUT
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(configuration())
    done = subprocess.run(["signoff", "sim", str(CONFIG), SESSION, "--corner", corner, "--out", str(OUT)], cwd=ROOT)
    if done.returncode:
        raise BenchError(f"signoff sim exited with {done.returncode}; see {OUT}")
    tables = sorted(out.rglob(TABLE_FILE))
    if len(tables) != 1:
        raise BenchError(f"{OUT}: {len(tables)} tables written, not one")
    print(f"\nsupply charge by block at {corner}, from {tables[0].parent / DATA_FILE}")
    print(tables[0].read_text(), end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wisrep_bench.supply")
    parser.add_argument("--corner", default="tt")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("bench")
    table = commands.add_parser("report")
    table.add_argument("data", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            bench()
        elif arguments.command == "report":
            print("\n".join(report(arguments.data).table()))
        else:
            run(arguments.corner)
    except BenchError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
