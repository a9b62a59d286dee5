import dataclasses
import math

import numpy as np

from scipy.special import erfc

ARRAY_BITS = 256
# expected failing bits in the array below which the tester's self-test passes a code
PASSING_FAILURES = 0.5
LAST_FIRST_PASS = 6
GUARD = 1


@dataclasses.dataclass
class Parameters:
    vdd: float
    trip: float
    cell_current: float
    replica_current: float
    bitline: float
    complement: float
    replica: dict
    skew: dict
    cells: int = 16

    def load(self, read):
        return self.bitline if read == 0 else self.complement


def q_function(x):
    return 0.5 * erfc(x / math.sqrt(2))


def replica_time(parameters, code):
    return parameters.replica[code] * (parameters.vdd - parameters.trip) / (parameters.cells * parameters.replica_current)


def replica_term(parameters, code, read=0):
    """(VDD - V_M) C_RBL / (k C_BL), scaled by the array cell's current over the replica cell's."""
    return parameters.cell_current * replica_time(parameters, code) / parameters.load(read)


def skew_term(parameters, code, read=0):
    return parameters.cell_current * parameters.skew[code] / parameters.load(read)


def differential(parameters, code, read=0):
    return replica_term(parameters, code, read) + skew_term(parameters, code, read)


def window(parameters, code):
    return replica_time(parameters, code) + parameters.skew[code]


def sigma(offset, noise):
    return math.hypot(offset, noise)


def fail_probability(dv, total_sigma):
    if total_sigma <= 0:
        raise ValueError("sigma must be positive")
    return q_function(dv / total_sigma)


def expected_failures(dv, total_sigma, bits=ARRAY_BITS):
    return bits * fail_probability(dv, total_sigma)


def kept_code(failures_by_code):
    """First code, stepping up from 0, whose expected failures in the array are below one half, plus a guard step."""
    for code in sorted(failures_by_code):
        if failures_by_code[code] < PASSING_FAILURES:
            if code > LAST_FIRST_PASS:
                return None
            return code + GUARD
    return None


def interpolated_skew(skew, replica):
    """t_skew at every code, linear in C_RBL between the codes where it was fitted."""
    fitted = sorted(skew, key=lambda code: replica[code])
    if len(fitted) < 2:
        raise ValueError("t_skew needs at least two fitted codes")
    loads = [replica[code] for code in fitted]
    values = [skew[code] for code in fitted]
    return {code: float(np.interp(replica[code], loads, values)) for code in replica}


def largest_error(model, measured):
    """The largest absolute difference and its key, over the keys that both hold; every key must be in both."""
    if set(model) != set(measured):
        raise KeyError(f"model and transient hold different reads: {sorted(set(model) ^ set(measured))}")
    if not model:
        raise KeyError("no reads to compare")
    key = max(model, key=lambda name: abs(model[name] - measured[name]))
    return abs(model[key] - measured[key]), key
