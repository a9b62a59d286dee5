import dataclasses
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# SPICE levels above the listed cells, in include order
MACRO_LEVELS = [
    "spice/column.spice",
    "spice/row_decoder.spice",
    "spice/wisrep.spice",
]

WORDS = 16
BITS = 16
ADDRESS_BITS = 4
TRIM_BITS = 3
DEFAULT_TRIM = 4

PERIOD = 20e-9
EDGE = 100e-12
RAMP = 20e-9
FIRST_RISE = 60e-9
TAIL = 1e-9
# A largest step of 50 ps left the differential at SAE 10 mV off at ss, so the step follows the truncation
# error at trtol=0.4 instead (doc/step_control.rst). Bypass skips the evaluation of devices whose terminals
# have not moved, which is most of the idle array.
MAX_STEP = 1e-9
TRTOL = 0.4
BYPASS = True

DRIVER = "sky130_fd_sc_hd__buf_2"
LOAD = "sky130_fd_sc_hd__inv_1"
LOAD_CAP = "10f"

INPUTS = (["clk", "csb", "web"] + [f"addr{i}" for i in range(ADDRESS_BITS)]
          + [f"din{i}" for i in range(BITS)])
OUTPUTS = [f"dout{i}" for i in range(BITS)]
TRIMS = [f"trim{i}" for i in range(TRIM_BITS)]


@dataclasses.dataclass(frozen=True)
class Cycle:
    kind: str
    address: int = 0
    data: int = 0
    checked: bool = False
    phase: int = 0

    @property
    def selected(self):
        return self.kind != "idle"


def cycle_start(index):
    return FIRST_RISE + index * PERIOD


def stop_time(cycles):
    return cycle_start(len(cycles)) + TAIL


def seconds(value):
    if value == 0:
        return "0"
    if value < 1e-9:
        return f"{round(value * 1e12)}p"
    text = f"{value * 1e9:.3f}".rstrip("0").rstrip(".")
    return f"{text}n"


def wrapped(head, words, width=8):
    rows = [" ".join(words[i:i + width]) for i in range(0, len(words), width)]
    return head + " " * (not head.endswith("(")) + "\n+ ".join(rows)


def pin_levels(cycles, trim):
    """Logic level of every driven pin in each cycle, and during the ramp."""
    levels = {pin: [] for pin in INPUTS[1:] + TRIMS}
    address, data = 0, 0
    for cycle in cycles:
        if cycle.selected:
            address = cycle.address
        if cycle.kind == "write":
            data = cycle.data
        levels["csb"].append(int(not cycle.selected))
        levels["web"].append(int(cycle.kind != "write"))
        for i in range(ADDRESS_BITS):
            levels[f"addr{i}"].append(address >> i & 1)
        for i in range(BITS):
            levels[f"din{i}"].append(data >> i & 1)
        for i in range(TRIM_BITS):
            levels[f"trim{i}"].append(trim >> i & 1)
    ramp = {pin: values[0] for pin, values in levels.items()}
    ramp["csb"] = 1
    return ramp, levels


def pwl(points):
    return wrapped("pwl(", [f"{seconds(time)} {'{vdd}' if level else '0'}" for time, level in points]) + ")"


def level_changes(level, levels):
    """Points of a pin that moves at the falling clock edge before each cycle whose level differs."""
    points = []
    for index, wanted in enumerate(levels):
        if wanted != level:
            change = cycle_start(index) - PERIOD / 2
            points += [(change, level), (change + EDGE, wanted)]
            level = wanted
    return points


def data_points(ramp_level, levels):
    # a high input follows the supply ramp
    return [(0.0, 0)] + [(RAMP, 1)] * ramp_level + level_changes(ramp_level, levels)


def clock_points(count):
    points = [(0.0, 0)]
    for index in range(count):
        start = cycle_start(index)
        points += [(start, 0), (start + EDGE, 1), (start + PERIOD / 2, 1), (start + PERIOD / 2 + EDGE, 0)]
    return points


def fixture(cycles, trim):
    """Supplies, pin drivers, the macro and its output loads."""
    ramp, levels = pin_levels(cycles, trim)
    lines = [
        "* supplies, ramped together",
        f"vddm vddm 0 pwl(0 0 {seconds(RAMP)} {{vdd}})",
        f"vddio vddio 0 pwl(0 0 {seconds(RAMP)} {{vdd}})",
        "",
        "* pin drivers",
        f"vclk clk_source 0 {pwl(clock_points(len(cycles)))}",
        f"xdrive_clk clk_source 0 0 vddio vddio clk {DRIVER}",
    ]
    for pin in INPUTS[1:] + TRIMS:
        lines.append(f"v{pin} {pin}_source 0 {pwl(data_points(ramp[pin], levels[pin]))}")
        lines.append(f"xdrive_{pin} {pin}_source 0 0 vddio vddio {pin} {DRIVER}")
    lines += [
        "",
        "* macro",
        "xdut " + " ".join(INPUTS + OUTPUTS + TRIMS) + " vddm 0 wisrep",
        "",
        "* output loads",
    ]
    for pin in OUTPUTS:
        lines.append(f"xload_{pin} {pin} 0 0 vddio vddio {pin}_load {LOAD}")
        lines.append(f"cload_{pin} {pin} 0 {LOAD_CAP}")
    return lines


# ngspice settings of every macro-level session
CONTROL_SETTINGS = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=7"]


def control(cycles, vectors, data_file, max_step=MAX_STEP, trtol=TRTOL, bypass=BYPASS, extra=()):
    options = [".options klu", *(f".options {option}" for option in extra)]
    if trtol is not None:
        options.append(f".options trtol={trtol:g}")
    if bypass:
        options.append(".options bypass=1")
    return [
        wrapped(".save", vectors),
        "* KLU factored the macro's matrix three times faster than the default solver",
        *options,
        f".tran 20p {seconds(stop_time(cycles))} 0 {seconds(max_step)}",
        "",
        ".control",
        *CONTROL_SETTINGS,
        "run",
        wrapped(f"wrdata {data_file}", vectors),
        "rusage all",
        ".endc",
    ]
