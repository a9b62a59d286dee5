import math

import pytest

from test_decks import DeckError, bench, simulate


# sense_resolve: the stand-in parts its outputs by sa_swing VDD tanh(100 (BL - BLB + sa_offset))

def resolved(offset, swing):
    return 100 * swing * min(math.tanh(100 * (0.02 + offset)), math.tanh(100 * (0.02 - offset)))


@pytest.mark.parametrize("offset, swing", [(0, 1), (0, 0.5), (0.01, 1), (-0.01, 1), (0.03, 1), (-0.03, 1)])
def test_resolve_worse_split_as_signed_share(tmp_path, offset, swing):
    found = simulate(tmp_path, bench("sense_resolve"), "deck_sense.sp", sa_offset=offset, sa_swing=swing)
    assert found["resolved_pct"] == [pytest.approx(resolved(offset, swing), abs=0.2)]


def test_resolve_wrong_way_is_negative(tmp_path):
    found = simulate(tmp_path, bench("sense_resolve"), "deck_sense.sp", sa_offset=0.03, sa_swing=1)
    assert found["resolved_pct"][0] < -70


def test_resolve_fails_without_the_cell(tmp_path):
    with pytest.raises(DeckError):
        simulate(tmp_path, bench("sense_resolve"), "deck_replica_column.sp", trip_rc=1e-9, trip_sign=1)


# replica_discharge: the 50% delay of an RC after a 100 ps ramp is RC ln 2 within about 1%

@pytest.mark.parametrize("rc", [0.5e-9, 1e-9])
def test_discharge_delay(tmp_path, rc):
    found = simulate(tmp_path, bench("replica_discharge"), "deck_replica_column.sp", trip_rc=rc, trip_sign=1)
    assert found["trip_ns"] == [pytest.approx(rc * 1e9 * math.log(2), rel=0.03)]


def test_discharge_fails_on_a_falling_trip(tmp_path):
    with pytest.raises(DeckError):
        simulate(tmp_path, bench("replica_discharge"), "deck_replica_column.sp", trip_rc=1e-9, trip_sign=-1)


def test_discharge_fails_without_the_cell(tmp_path):
    with pytest.raises(DeckError):
        simulate(tmp_path, bench("replica_discharge"), "deck_sense.sp", sa_offset=0, sa_swing=1)
