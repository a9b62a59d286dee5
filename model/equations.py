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
    fixed: dict
    cells: int = 16

    def load(self, read):
        return self.bitline if read == 0 else self.complement


def q_function(x):
    return 0.5 * erfc(x / math.sqrt(2))


def replica_time(parameters, code):
    """Time in which k array cells discharge C_RBL(code) from the supply to V_M."""
    return parameters.replica[code] * (parameters.vdd - parameters.trip) / (parameters.cells * parameters.replica_current)


def replica_term(parameters, code, read=0):
    """(VDD - V_M) C_RBL / (k C_BL), scaled by the array cell's current over its current on the replica swing."""
    return parameters.cell_current * replica_time(parameters, code) / parameters.load(read)


def fixed_term(parameters, code, read=0):
    """The fixed part of the window, t_fixed, times the bitline slew I_cell / C_BL."""
    return parameters.cell_current * parameters.fixed[(code, read)] / parameters.load(read)


def differential(parameters, code, read=0):
    return replica_term(parameters, code, read) + fixed_term(parameters, code, read)


def edge_time(parameters, code, array_replica):
    """t_edge = t_array - (VDD - V_M) C_RBL / (k I_rep): what the slow RWL edge and the charge coupled into RBL add
    to the discharge of RBL by k array cells."""
    return array_replica - replica_time(parameters, code)


def after_time(parameters, read, dv_column, replica):
    """t_after = dv_column C_BL / I_cell - t_replica: the far bitline's conducting time, at full cell current,
    beyond the replica column's own trip."""
    return dv_column * parameters.load(read) / parameters.cell_current - replica


def window(parameters, code, read=0):
    return replica_time(parameters, code) + parameters.fixed[(code, read)]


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


def interpolated(fitted, codes):
    """A value at every code, linear in the code between the codes where it was fitted."""
    known = sorted(fitted)
    if len(known) < 2:
        raise ValueError("a fitted value needs at least two codes")
    outside = [code for code in codes if not known[0] <= code <= known[-1]]
    if outside:
        raise ValueError(f"codes {outside} lie outside the fitted codes {known}")
    return {code: float(np.interp(code, known, [fitted[point] for point in known])) for code in codes}


def largest_error(model, measured):
    """The largest absolute difference and its key, over the keys that both hold; every key must be in both."""
    if set(model) != set(measured):
        raise KeyError(f"model and transient hold different reads: {sorted(set(model) ^ set(measured))}")
    if not model:
        raise KeyError("no reads to compare")
    key = max(model, key=lambda name: abs(model[name] - measured[name]))
    return abs(model[key] - measured[key]), key
