from pathlib import Path

DECK = """* run at tt, 1.8 V, 25 C
.param MC_MM_SWITCH={switch}
.option seed={seed}
.include cells.spice
"""

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using KLU as Direct Linear Solver
dv_code4_mv = {write0}
dv_code4_mv = {read0}
dv_code4_mv = {write1}
dv_code4_mv = {read1}
dv_after_write_code4_mv = {write0} {write1}
dv_after_read_code4_mv = {read0} {read1}
reads_right_code4 = 4
Note: Simulation executed from .control section
"""


def write_samples(folder, rows, seeds=None, switch=1):
    """One folder a sample, as signoff sim leaves them; each row is (write0, write1, read0, read1) in mV."""
    folder = Path(folder)
    for number, (write0, write1, read0, read1) in enumerate(rows, 1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        seed = number if seeds is None else seeds[number - 1]
        (sample / "run.sp").write_text(DECK.format(switch=switch, seed=seed))
        (sample / "run.log").write_text(LOG.format(write0=write0, write1=write1, read0=read0, read1=read1))
    return folder
