import dataclasses

from wisrep_bench.stimulus import DRIVER, wrapped

CODES = range(8)
REPLICA_CELLS = 16
WORD = 15

# condition of each fit: the corner's own, and the tester's on the corner's process
TESTER_VDD = 1.62
TESTER_TEMP = 25

SETTINGS = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=7"]

# bitline steps of the capacitance fit
STEP = 0.2
STEP_START = 1e-9
STEP_EDGE = 0.2e-9
STEP_RESISTANCE = "2k"
STEP_STOP = 3.5e-9

# replica bitline ramp of the capacitance fit, about the slope of a replica discharge
RAMP_START = 1e-9
RAMP_TIME = 1e-9
RAMP_LOW = 0.2

# read cycle of the timing fit
CLOCK_RISE = 1e-9
TIMING_CODES = (0, 4, 7)
TIMING_PERIOD = 12e-9
TIMING_HIGH = 6e-9
TIMING_STEP = 200e-12
COLUMNS = ("column0", "column1")
TIMING_VECTORS = ["v(clk)", "v(rwl)", "v(wl15)", "v(rbl)", "v(rbla)", "v(sae)", "v(bl0)", "v(blb0)", "v(bl1)",
                  "v(blb1)", *(f"v(trim{bit})" for bit in range(3))]

OFFSET_SAMPLES = 50
OFFSET_STEPS = 6
OFFSET_RANGE_MV = 48
OFFSET_DRAW_FF = 40
OFFSET_BITLINE = "30f"
# The timeline is that of the offset bench. A draw compressed into 0.5 ns, 0.2 ns after the release, doubled
# the spread of the samples, so the bitlines are given the same time to settle as there.
OFFSET_RELEASE = (0.3e-9, 0.35e-9)
OFFSET_DRAW = (0.5e-9, 1.5e-9)
OFFSET_SAE = (1.7e-9, 1.8e-9)
OFFSET_STROBE = (2.2e-9, 2.25e-9)
OFFSET_SEEN = 1.65e-9
OFFSET_STOP = 2.8e-9
OFFSET_SEED = 1

# noise: the bitline pair after precharge, and the read cell's channel at the bitline
NOISE_START = 1e3
NOISE_STOP = 1e11
NOISE_CELL_AT = 1e9
NOISE_BITLINE_DROP = 0.05


@dataclasses.dataclass(frozen=True)
class Condition:
    name: str
    vdd: float
    temp: float


def seconds(value):
    return f"{value * 1e12:.6g}p"


def head(title, header, netlist, condition, levels=()):
    return [
        title,
        f'.include "{header}"',
        "* ngspice keeps the last .temp and .param vdd, so these lines set the condition of this deck",
        f".temp {condition.temp:g}",
        f".param vdd={condition.vdd:g}",
        f'.include "{netlist}"',
        *(f'.include "{path}"' for path in levels),
        "",
        "vdd vdd 0 {vdd}",
        "",
    ]


def code_levels(code, vdd):
    return [vdd * (code >> bit & 1) for bit in range(3)]


def stored(cell, value="0"):
    high, low = ("0", "{vdd}") if value == "0" else ("{vdd}", "0")
    return f".ic v({cell}.q)={high} v({cell}.qb)={low}"


def column_cells(column):
    return [stored(f"{column}.xcell{row}", "0" if row % 2 else "1") for row in range(16)]


def blocks_deck(header, netlist, condition, column_level):
    """Quiet columns under a step of BL and of BLB, and the replica column at every code under a ramp."""
    vdd = condition.vdd
    lines = head(f"wisrep model fits at {vdd:g} V and {condition.temp:g} C", header, netlist, condition,
                 [column_level])
    lines.append("* quiet columns, one step on BL and one on BLB")
    for side, (falling, steady) in {"bl": ("stepa", "vdd"), "blb": ("vdd", "stepb")}.items():
        step = "stepa" if side == "bl" else "stepb"
        lines.append(f"v{step} {step}_source 0 pwl(0 {{vdd}} {seconds(STEP_START)} {{vdd}} "
                     f"{seconds(STEP_START + STEP_EDGE)} {{vdd-{STEP}}})")
        lines.append(f"r{step} {step}_source {step} {STEP_RESISTANCE}")
        lines.append(f"xcol_{side} {falling} {steady} " + "0 " * 16 + f"vdd 0 0 0 0 dout_{side} vdd 0 column")
        lines += column_cells(f"xcol_{side}")
    lines += ["", "* replica columns at each code, read enables off, RBL ramped down"]
    ramp = (f"pwl(0 {{vdd}} {seconds(RAMP_START)} {{vdd}} {seconds(RAMP_START + RAMP_TIME)} {RAMP_LOW:g})")
    for code in CODES:
        trims = " ".join(f"trim{code}_{bit}" for bit in range(3))
        for bit, level in enumerate(code_levels(code, vdd)):
            lines.append(f"vtrim{code}_{bit} trim{code}_{bit} 0 {level:g}")
        lines.append(f"vrbl{code} rbl{code} 0 {ramp}")
        lines.append(f"xrep{code} rbl{code} 0 {trims} 0 vdd trip{code} vdd 0 replica_column")
    lines += [
        "",
        ".control",
        *SETTINGS,
        f"tran 10p {seconds(STEP_STOP)}",
        "wrdata steps.dat v(stepa) v(stepb) i(vstepa) i(vstepb)",
        wrapped("wrdata ramps.dat", [f"v(rbl{code}) i(vrbl{code})" for code in CODES], 4),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cells_deck(header, netlist, condition):
    """Trip gate of one replica column, and an array cell holding 0 with its bitline swept."""
    vdd = condition.vdd
    lines = head(f"wisrep model cell current at {vdd:g} V and {condition.temp:g} C", header, netlist, condition)
    lines += [
        "vblcell blcell 0 {vdd}",
        "xcellbl blcell vdd vdd vdd 0 bitcell",
        ".nodeset v(xcellbl.q)=0 v(xcellbl.qb)={vdd}",
        "vrbl rbl 0 {vdd}",
        "xrep rbl 0 0 0 0 0 vdd trip vdd 0 replica_column",
        "",
        ".control",
        *SETTINGS,
        f"dc vrbl {0.25 * vdd:g} {0.8 * vdd:g} 0.01",
        "wrdata trip.dat v(trip)",
        f"dc vblcell 0 {vdd:g} 0.02",
        "wrdata cell_bitline.dat i(vblcell)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def timing_deck(header, netlist, condition, levels, codes=TIMING_CODES):
    """Control, decoder and replica column through one read at each code, with two columns on word 15 and a
    replica load discharged by array cells."""
    vdd = condition.vdd
    lines = head(f"wisrep model timing at {vdd:g} V and {condition.temp:g} C", header, netlist, condition, levels)
    clock = ["0 0"]
    trims = {bit: ["0", f"{vdd * (codes[0] >> bit & 1):g}"] for bit in range(3)}
    for index, code in enumerate(codes):
        rise = CLOCK_RISE + index * TIMING_PERIOD
        fall = rise + TIMING_HIGH
        clock += [f"{seconds(rise)} 0", f"{seconds(rise + 100e-12)} {vdd:g}", f"{seconds(fall)} {vdd:g}",
                  f"{seconds(fall + 100e-12)} 0"]
        if index:
            change = rise - TIMING_PERIOD + TIMING_HIGH + 1e-9
            for bit in range(3):
                trims[bit] += [seconds(change), trims[bit][-1], seconds(change + 100e-12),
                               f"{vdd * (code >> bit & 1):g}"]
    loads = range(len(COLUMNS), 16)
    lines += [
        "vio vio 0 {vdd}",
        "",
        "* reads at word 15, clock and trim pins through kit buffers",
        wrapped("vclk clk_source 0 pwl(", clock) + ")",
        f"xdrive_clk clk_source 0 0 vio vio clk {DRIVER}",
    ]
    for bit in range(3):
        lines.append(wrapped(f"vtrim{bit} trim{bit}_source 0 pwl(", trims[bit]) + ")")
        lines.append(f"xdrive_trim{bit} trim{bit}_source 0 0 vio vio trim{bit} {DRIVER}")
    lines += [
        "",
        "* The enables are held through kit buffers and CKB carries the register clock inputs as its wire load.",
        "ven en_source 0 {vdd}",
        f"xdrive_en en_source 0 0 vio vio en {DRIVER}",
        "vwr wr_source 0 0",
        f"xdrive_wr wr_source 0 0 vio vio wr {DRIVER}",
        "cckb ckb 0 60f",
        "",
        "* control, decoder, and the replica column, which gives the RBL edge",
        "xctl clk en wr trip ckb preb wen wlen rwlen rblpreb sae strobe vdd 0 control",
        "xdec vdd 0 vdd 0 vdd 0 vdd 0 wlen rwlen " + " ".join(f"wl{row}" for row in range(16)) + " rwl vdd 0 row_decoder",
        "xrep rbl rwl trim0 trim1 trim2 wr rblpreb trip vdd 0 replica_column",
        "",
        "* two columns whose word 15 holds 0 and 1, and the loads of the other 14 columns on wordline 15 and SAE",
    ]
    for data, column in enumerate(COLUMNS):
        lines.append(f"x{column} bl{data} blb{data} " + "0 " * 15 + f"wl15 preb wen 0 sae strobe dout{data} vdd 0 column")
        lines += [stored(f"x{column}.xcell{row}", str(data if row == WORD else row % 2)) for row in range(16)]
    lines += [
        *(f"xwlload{k} vdd vdd wl15 vdd 0 bitcell" for k in loads),
        *(f"xsaload{k} vdd vdd sae strobe sal{k} salb{k} vdd 0 sense_amp" for k in loads),
        "xpreload vdd vdd preb vdd precharge",
        "xwriteload vdd vdd 0 wen vdd 0 write_driver",
        "csae sae 0 12f",
        "cstrobe strobe 0 12f",
        "cpreb preb 0 60f",
        "cwen wen 0 60f",
        *(stored(f"xwlload{k}", str(k % 2)) for k in loads),
        "",
        "* The model's replica: 16 array cells holding 0 discharge a second replica column, whose own cells",
        "* stay off, on a copy of RWL that does not load it.",
        "erwl rwlcopy 0 rwl 0 1",
        "xarray rbla 0 trim0 trim1 trim2 wr rblpreb tripa vdd 0 replica_column",
        *(f"xarraycell{k} rbla vdd rwlcopy vdd 0 bitcell" for k in range(REPLICA_CELLS)),
        *(stored(f"xarraycell{k}") for k in range(REPLICA_CELLS)),
        "",
        "* step control of the replica testbench",
        ".options klu trtol=0.4 bypass=1",
        ".control",
        *SETTINGS,
        f"tran 20p {seconds(CLOCK_RISE + (len(codes) - 1) * TIMING_PERIOD + TIMING_HIGH)} 0 {seconds(TIMING_STEP)}",
        wrapped("wrdata timing.dat", TIMING_VECTORS, 8),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def draw_amplitude(millivolts):
    return OFFSET_DRAW_FF * 1e-15 * millivolts * 1e-3 / (OFFSET_DRAW[1] - OFFSET_DRAW[0])


def draw_pwl(amplitude):
    start, end = OFFSET_DRAW
    return [0, 0, start, 0, start + 10e-12, amplitude, end, amplitude, end + 10e-12, 0]


def offset_deck(header, netlist, condition, samples=OFFSET_SAMPLES, seed=OFFSET_SEED, mismatch=1):
    """Separate sense amplifiers, each its own mismatch draw, bisected on the differential all at once."""
    release, _ = OFFSET_RELEASE
    lines = head(f"wisrep sense amplifier offset, {samples} mismatch samples", header, netlist, condition)
    lines += [
        "* mismatch on, with this deck's own seed, after the header's settings",
        f".param MC_MM_SWITCH={mismatch}",
        f".option seed={seed}",
        "",
        f"vprein prein 0 pwl(0 0 {seconds(release)} 0 {seconds(OFFSET_RELEASE[1])} {{vdd}})",
        f"xbpre prein 0 0 vdd vdd preb {DRIVER}",
        f"vsaein saein 0 pwl(0 0 {seconds(OFFSET_SAE[0])} 0 {seconds(OFFSET_SAE[1])} {{vdd}})",
        f"vstrobein strobein 0 pwl(0 0 {seconds(OFFSET_STROBE[0])} 0 {seconds(OFFSET_STROBE[1])} {{vdd}})",
        "",
    ]
    quiet = "pwl(" + " ".join(f"{value:.6g}" for value in draw_pwl(0)) + ")"
    for k in range(samples):
        lines += [
            f"* sample {k}",
            f"xpre{k} bl{k} blb{k} preb vdd precharge",
            f"cbl{k} bl{k} 0 {OFFSET_BITLINE}",
            f"cblb{k} blb{k} 0 {OFFSET_BITLINE}",
            f"ibl{k} bl{k} 0 {quiet}",
            f"iblb{k} blb{k} 0 {quiet}",
            f"rsae{k} saein sae{k} 2k",
            f"xbstrobe{k} strobein 0 0 vdd vdd strobe{k} {DRIVER}",
            f"xsa{k} bl{k} blb{k} sae{k} strobe{k} sa{k} sab{k} vdd 0 sense_amp",
        ]
    lines += ["", ".options klu", ".control", *SETTINGS]
    for k in range(samples):
        lines += [f"let low{k} = -{OFFSET_RANGE_MV}", f"let high{k} = {OFFSET_RANGE_MV}",
                  f"let seenlow{k} = 0", f"let seenhigh{k} = 0"]
    lines += ["let steps = 0", f"repeat {OFFSET_STEPS}"]
    for k in range(samples):
        lines += [
            f"  let middle{k} = (low{k} + high{k}) / 2",
            f"  let amp{k} = {draw_amplitude(1):.6g} * abs(middle{k})",
            f"  if middle{k} ge 0",
            f"    alter @ibl{k}[pwl] = [ {pwl_words('$&amp' + str(k))} ]",
            f"    alter @iblb{k}[pwl] = [ {pwl_words('0')} ]",
            "  else",
            f"    alter @ibl{k}[pwl] = [ {pwl_words('0')} ]",
            f"    alter @iblb{k}[pwl] = [ {pwl_words('$&amp' + str(k))} ]",
            "  end",
        ]
    lines += [f"  tran 10p {seconds(OFFSET_STOP)}", "  let last = length(time) - 1"]
    for k in range(samples):
        lines += [
            f"  meas tran seenbl{k} find v(bl{k}) at={seconds(OFFSET_SEEN)}",
            f"  meas tran seenblb{k} find v(blb{k}) at={seconds(OFFSET_SEEN)}",
            f"  let seen{k} = seenblb{k} - seenbl{k}",
            f"  let decided{k} = v(sa{k})[last] - v(sab{k})[last]",
            f"  if decided{k} lt 0",
            f"    let high{k} = middle{k}",
            f"    let seenhigh{k} = seen{k}",
            "  else",
            f"    let low{k} = middle{k}",
            f"    let seenlow{k} = seen{k}",
            "  end",
        ]
    lines += ["  let steps = steps + 1", "end", f'echo "offset_steps = $&steps"']
    for k in range(samples):
        lines += [f'echo "offset_sample{k} = $&low{k} $&high{k} $&seenlow{k} $&seenhigh{k}"']
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl_words(amplitude):
    start, end = OFFSET_DRAW
    return (f"0 0 {seconds(start)} 0 {seconds(start + 10e-12)} {amplitude} {seconds(end)} {amplitude} "
            f"{seconds(end + 10e-12)} 0")


def noise_deck(header, netlist, condition, column_level):
    """Bitline pair and latch nodes with the precharge on, and the read cell's channel current."""
    vdd = condition.vdd
    lines = head(f"wisrep model noise at {vdd:g} V and {condition.temp:g} C", header, netlist, condition,
                 [column_level])
    lines += [
        "* column in precharge with the isolation open, so the latch nodes share the bitline noise",
        "xcol bl blb " + "0 " * 16 + "0 0 0 0 0 dout vdd 0 column",
        *column_cells("xcol"),
        "",
        "* read cell holding 0, its bitline held just below the supply through a sensed source",
        f"vheld held 0 dc {vdd - NOISE_BITLINE_DROP:g} ac 1",
        "vsense held blcell 0",
        "hsense cellnoise 0 vsense 1",
        "xcell blcell vdd vdd vdd 0 bitcell",
        ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
        "",
        "* the sparse solver, because KLU breaks .noise",
        ".control",
        *SETTINGS,
        "noise v(xcol.sa, xcol.sab) vheld dec 20 {:g} {:g}".format(NOISE_START, NOISE_STOP),
        "print noise2.onoise_total > latch_noise.txt",
        "noise v(cellnoise) vheld lin 3 {:g} {:g}".format(NOISE_CELL_AT / 2, NOISE_CELL_AT * 1.5),
        "print noise3.onoise_spectrum > cell_noise.txt",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# replica circuit transient: write 0, read it twice, write 1, read it twice, at word 15 of bit 15
PERIOD = 20e-9
FIRST_RISE = 5e-9
EDGE = 100e-12
CHECK_TRTOL = 1
SCHEDULE = (("write", 0), ("read", 0), ("read", 0), ("write", 1), ("read", 1), ("read", 1))
READS = {1: "read 0 after a write", 2: "read 0 after a read", 4: "read 1 after a write", 5: "read 1 after a read"}


def cycle_start(index):
    return FIRST_RISE + index * PERIOD


def pin_points(levels, vdd):
    """Points of a pin that moves at the falling clock edge before each cycle whose level differs."""
    level = levels[0]
    points = [(0.0, level)]
    for index, wanted in enumerate(levels):
        if wanted != level:
            change = cycle_start(index) - PERIOD / 2
            points += [(change, level), (change + EDGE, wanted)]
            level = wanted
    return "pwl(" + " ".join(f"{seconds(when)} {vdd * value:g}" for when, value in points) + ")"


def replica_deck(header, netlist, condition, includes, codes):
    """The replica circuit through the schedule once at each code, in one transient."""
    vdd = condition.vdd
    lines = head(f"wisrep model check on the replica circuit at {vdd:g} V and {condition.temp:g} C", header,
                 netlist, condition, includes[:-1])
    cycles = SCHEDULE * len(codes)
    clock = [(0.0, 0)]
    for index in range(len(cycles)):
        start = cycle_start(index)
        clock += [(start, 0), (start + EDGE, 1), (start + PERIOD / 2, 1), (start + PERIOD / 2 + EDGE, 0)]
    levels = {
        "csb": [0] * len(cycles),
        "web": [int(kind != "write") for kind, _ in cycles],
        "d": [data for _, data in cycles],
    }
    for bit in range(3):
        levels[f"trim{bit}"] = [code >> bit & 1 for code in codes for _ in SCHEDULE]
    lines += [
        "vio vio 0 {vdd}",
        "",
        "* pins through kit buffers",
        "vclk clk_source 0 pwl(" + " ".join(f"{seconds(when)} {vdd * value:g}" for when, value in clock) + ")",
        f"xdrive_clk clk_source 0 0 vio vio clk {DRIVER}",
    ]
    for pin, values in levels.items():
        lines.append(wrapped(f"v{pin} {pin}_source 0", [pin_points(values, vdd)]))
        lines.append(f"xdrive_{pin} {pin}_source 0 0 vio vio {pin} {DRIVER}")
    vectors = ["v(clk)", "v(sae)", "v(bl)", "v(blb)", "v(wl15)", "v(rbl)", "v(dout)",
               *(f"v(trim{bit})" for bit in range(3))]
    lines += [
        "",
        f'.include "{includes[-1]}"',
        "",
        wrapped(".save", vectors),
        f".options klu trtol={CHECK_TRTOL:g} bypass=1",
        f".tran 20p {seconds(cycle_start(len(cycles)))} 0 1n",
        ".control",
        *SETTINGS,
        "run",
        wrapped("wrdata replica.dat", vectors),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
