import numpy as np
import pytest

from benchlib import figures
from benchlib.waves import WaveError
from synthetic import PERIOD, VDD, search_waves

def test_pass_codes_known_answer():
    waves = search_waves([9, 10, 9, 10])
    compares = figures.calibration_compares(waves, VDD)
    assert len(compares) == 16
    assert [c["code"] for c in compares[:8]] == [8, 8, 8, 8, 12, 12, 12, 12]
    assert figures.pass_codes(compares) == [9, 10, 9, 10]


def test_pass_codes_far_apart_in_either_order():
    assert figures.pass_codes(figures.calibration_compares(search_waves([15, 0, 3, 12]), VDD)) == [15, 0, 3, 12]
    assert figures.pass_codes(figures.calibration_compares(search_waves([0, 15, 12, 3]), VDD)) == [0, 15, 12, 3]


def test_compare_slack_is_the_sampling_edge_less_the_settling():
    compares = figures.calibration_compares(search_waves([9, 10, 9, 10], delays=4.0e-9), VDD)
    # Q0 enters 10 % of its rail 40 ps after the middle of its 100 ps ramp
    assert figures.compare_slack(compares) == pytest.approx(PERIOD - 4.0e-9 - 40e-12, abs=10e-12)


def test_compare_slack_takes_the_latest_compare_in_either_order():
    # targets 9, 10, 9, 10 move Q0 in compares 4, 9, 10, 11, 13, 14 and 15
    early = np.full(16, 4.0e-9)
    early[4] = 7.5e-9
    late = np.full(16, 4.0e-9)
    late[13] = 7.5e-9
    for delays in (early, late):
        waves = search_waves([9, 10, 9, 10], delays=delays)
        slack = figures.compare_slack(figures.calibration_compares(waves, VDD))
        assert slack == pytest.approx(PERIOD - 7.5e-9 - 40e-12, abs=10e-12)


def test_a_q0_that_holds_its_value_settles_at_the_decision():
    # target 15: every compare reads 1, so Q0 stays high from the first compare on
    waves = search_waves([15, 15, 15, 15], delays=0.0, decide=3.0e-9, q_path=0.5e-9)
    compares = figures.calibration_compares(waves, VDD)
    # the decision node crosses half the supply in the middle of its 50 ps ramp
    assert compares[5]["settled"] - compares[5]["edge"] == pytest.approx(3.025e-9, abs=10e-12)


def test_a_q0_that_moves_after_the_sampling_edge_gives_a_negative_slack():
    delays = np.full(16, 4.0e-9)
    delays[9] = 10.4e-9
    waves = search_waves([9, 10, 9, 10], delays=delays)
    compares = figures.calibration_compares(waves, VDD)
    assert figures.compare_slack(compares) < -0.3e-9


def test_a_code_off_the_search_is_an_error():
    waves = search_waves([9, 10, 9, 10], codes={4: 3})
    compares = figures.calibration_compares(waves, VDD)
    with pytest.raises(WaveError, match="compare 4"):
        figures.pass_codes(compares)


def test_a_search_without_done_or_with_missing_compares_is_an_error():
    waves = search_waves([9, 10, 9, 10])
    waves["done"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError, match="DONE"):
        figures.calibration_compares(waves, VDD)
    compares = figures.calibration_compares(search_waves([9, 10, 9, 10]), VDD)
    with pytest.raises(WaveError, match="15 compares"):
        figures.pass_codes(compares[1:])
    with pytest.raises(WaveError):
        figures.compare_slack([])


def test_a_compare_whose_latch_never_decides_is_an_error():
    waves = search_waves([9, 10, 9, 10])
    waves["decide0"] = np.zeros_like(waves["time"])
    waves["decide1"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError, match="does not decide"):
        figures.calibration_compares(waves, VDD)
