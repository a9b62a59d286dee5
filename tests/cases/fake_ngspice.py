import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parents[2]), str(Path(__file__).resolve().parent)]

import trim_waves  # noqa: E402
from wisrep_bench.waves import read_wrdata  # noqa: E402

# FAKE_FAULT is one of none, exit, error_log, no_sense, wrong_temp, truncated, garbled, stuck_code or
# early_stop, and FAKE_FIRST_PASS 8 passes at no code
OPERATORS = {"gt": ">", "lt": "<", "ge": ">=", "le": "<=", "eq": "==", "ne": "!=", "and": "and", "or": "or",
             "not": "not"}
PLOT = ".fake_plot.dat"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def last(pattern, *texts):
    for text in texts:
        found = re.findall(pattern, text, re.M)
        if found:
            return found[-1]
    raise SystemExit(f"fake ngspice: no match for {pattern}")


def number(word):
    value, unit = re.fullmatch(r"([-+0-9.eE]+)([a-z]*)", word.lower()).groups()
    return float(value) * SCALES.get(unit[:1], 1.0)


def levels(text, vdd):
    return [number(word.replace("{vdd}", str(vdd))) for word in text.replace("+", " ").split()]


class Session:
    def __init__(self, deck, header, fault, first_pass):
        self.temp = float(last(r"^\.temp (\S+)", deck, header))
        vdd = float(last(r"^\.param vdd=(\S+)", deck, header))
        self.sources = {name.lower(): levels(body, vdd)
                        for name, body in re.findall(r"^(v\w+) \S+ 0 pwl\(([^)]*)\)", deck, re.M)}
        self.sources.update({name.lower(): [vdd] for name in re.findall(r"^(v\w+) \S+ 0 \{vdd\}$", deck, re.M)})
        self.fault, self.first_pass = fault, first_pass
        self.variables, self.code, self.runs = {}, None, 0

    def value(self, expression):
        words = [OPERATORS.get(word, word) for word in expression.split()]
        if self.fault == "early_stop" and any(word.startswith("code1_") for word in words):
            return True
        return eval(" ".join(words), {}, dict(self.variables))

    def run(self):
        self.runs += 1
        self.code = sum((max(self.sources[f"vtrim{bit}"]) > 0) << bit for bit in range(3))
        vdd = max(self.sources["vio"])
        print(f"Doing analysis at TEMP = {self.temp:f} and TNOM = 27.000000")
        if self.fault == "error_log":
            print("doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1.25e-22")
            print("tran simulation(s) aborted")
            return False
        passes = self.code >= self.first_pass
        trim_waves.trim_file(PLOT, code=self.code, vdd=vdd, pins=0 if self.fault == "stuck_code" else None,
                             read_zero=passes, read_one=passes, dv_zero_mv=40 + 20 * self.code,
                             dv_one_mv=50 + 20 * self.code,
                             drop=["v(sae)"] if self.fault == "no_sense" else [])
        print("No. of Data Rows : 1000")
        return not (self.fault == "truncated" and self.runs == 1)

    def command(self, words, line):
        verb = words[0]
        if verb in ("set", "rusage"):
            pass
        elif verb == "let":
            self.variables[words[1]] = float(self.value(line.split("=", 1)[1]))
        elif verb == "alter" and words[1].endswith("[dc]"):
            self.sources[words[1][1:-4].lower()] = [float(words[3])]
        elif verb == "alter":
            name = re.match(r"@(\w+)\[pwl\]", words[1]).group(1).lower()
            self.sources[name] = levels(line[line.index("[", line.index("=")) + 1:line.rindex("]")], 0)
        elif verb == "option":
            if self.fault != "wrong_temp":
                self.temp = float(words[1].split("=")[1])
        elif verb == "run":
            return self.run()
        elif verb == "wrdata":
            shutil.copy(PLOT, words[1])
            if self.fault == "garbled":
                with open(words[1], "a") as handle:
                    handle.write("2.0e-07 0.5 nan-ish\n")
        elif verb == "meas":
            name, vector, when = words[2], words[4], float(words[5].split("=")[1])
            waves = read_wrdata(PLOT)
            self.variables[name] = float(np.interp(when, waves.time, waves[vector]))
            print(f"{name:<20}=  {self.variables[name]:e}")
        elif verb == "echo":
            text = line.split(None, 1)[1].strip('"')
            print(re.sub(r"\$&(\w+)", lambda found: f"{self.variables[found.group(1)]:g}", text))
        else:
            print(f"{verb}: no such command available in ngspice")
        return True

    def control(self, lines):
        active = [True]
        for line in lines:
            line = line.strip()
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0] == "if":
                active.append(active[-1] and bool(self.value(line[2:])))
            elif words[0] == "end":
                active.pop()
            elif active[-1] and not self.command(words, line):
                return


def main():
    deck = Path(sys.argv[-1]).read_text()
    header = Path(last(r'^\.include "(.*header.*)"$', deck)).read_text()
    fault = os.environ.get("FAKE_FAULT", "none")
    if fault == "exit":
        print("Error: unknown subckt: xdut")
        return 1
    print(f"Circuit: * {deck.splitlines()[0]}")
    session = Session(deck, header, fault, int(os.environ.get("FAKE_FIRST_PASS", "3")))
    session.control(deck.split("\n.control\n", 1)[1].split("\n.endc", 1)[0].splitlines())
    return 0


if __name__ == "__main__":
    sys.exit(main())
