import os
import re
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[2]), str(Path(__file__).resolve().parent)]

import synthetic  # noqa: E402


def last(pattern, *texts):
    for text in texts:
        found = re.findall(pattern, text, re.M)
        if found:
            return found[-1]
    raise SystemExit(f"fake ngspice: no match for {pattern}")


def main():
    deck = Path(sys.argv[-1]).read_text()
    header = Path(last(r'^\.include "(.*header.*)"$', deck)).read_text()
    code = int(last(r"^wisrep trim, code (\d+)", deck))
    temp = float(last(r"^\.temp (\S+)", deck, header))
    vdd = float(last(r"^\.param vdd=(\S+)", deck, header))
    data = last(r"^wrdata (\S+)", deck)
    # FAKE_FAULT is exit, error_log, no_sense or none, and FAKE_FIRST_PASS 8 passes at no code
    fault = os.environ.get("FAKE_FAULT", "none")

    if fault == "exit":
        print("Error: unknown subckt: xdut")
        return 1
    print(f"Circuit: * wisrep trim, code {code}")
    if fault == "error_log":
        print("doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1.25e-22")
        print("tran simulation(s) aborted")
        return 0
    print(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000")
    passes = code >= int(os.environ.get("FAKE_FIRST_PASS", "3"))
    drop = ["v(xdut.sae)"] if fault == "no_sense" else []
    synthetic.trim_file(data, vdd=vdd, read_zero=passes, read_one=passes, dv_zero_mv=40 + 20 * code,
                        dv_one_mv=50 + 20 * code, drop=drop)
    return 0


if __name__ == "__main__":
    sys.exit(main())
