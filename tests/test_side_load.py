# ============================================================================
# test_side_load.py   judgement of the side-load check
# ============================================================================

import pytest

from udtally.checks import side_load

ARC = ("EO", "sttl_engen Q->EO (Q_B=1) at tt", "rise")


def judged(light, heavy):
    return side_load.judge({ARC: [light, heavy]})


def test_share_limit_on_a_slow_output():
    # 5 % of 200 ps is 10 ps, above the 2 ps floor
    assert judged(200.0, 209.9)[1]
    assert not judged(200.0, 210.1)[1]
    assert not judged(200.0, 189.9)[1]


def test_floor_on_a_fast_output():
    # 5 % of 20 ps is 1 ps, so the 2 ps floor holds
    assert judged(20.0, 21.9)[1]
    assert not judged(20.0, 22.1)[1]


def test_one_failing_delay_fails_in_either_order():
    good, bad = [100.0, 100.5], [100.0, 130.0]
    first = ("EO", "a", "rise")
    second = ("EO_B", "b", "fall")
    assert not side_load.judge({first: good, second: bad})[1]
    assert not side_load.judge({first: bad, second: good})[1]


@pytest.mark.parametrize("values", [[100.0], [100.0, None], [0.0, 100.0], [100.0, -1.0]])
def test_missing_or_garbled_delays_fail(values):
    with pytest.raises(side_load.SideLoadError):
        side_load.judge({ARC: values})


def test_nothing_to_judge_fails():
    with pytest.raises(side_load.SideLoadError, match="no delay"):
        side_load.judge({})
