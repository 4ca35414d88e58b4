import json

import numpy as np
import pytest

from benchlib import post
from benchlib.waves import WaveError
from synthetic import VDD, macro_waves, pulse, ramp, write_wrdata

WORDS = [0x5, 0xA, 0x5, 0xA, 0x5, 0xA]
SPANS = [(19e-9, 21e-9), (39e-9, 41e-9)]
CODES = [(0, 5), (20e-9, 3), (40e-9, 8)]
PROBES = {name: name for name in ("clk", "rst_n", "pd", "done", "q0", "q1", "q2", "q3",
                                  "code0", "code1", "code2", "code3")}


def wake_files(tmp_path, got=None, spans=SPANS, codes=CODES, done_rise=36e-9):
    generated, run = tmp_path / "generated", tmp_path / "run"
    generated.mkdir()
    run.mkdir()
    waves, schedule = macro_waves(WORDS, got=got, addresses=[13, 50, 13, 50, 13, 50], points=8001)
    time = waves["time"]
    waves["rst_n"] = ramp(time, 1e-9, 100e-12, 0, VDD)
    waves["pd"] = sum(pulse(time, start, end, VDD) for start, end in spans)
    waves["done"] = (ramp(time, 2e-9, 100e-12, 0, VDD) - pulse(time, spans[0][0], done_rise, VDD)
                     - pulse(time, spans[1][0], 44e-9, VDD))
    for bit in range(4):
        level = np.zeros_like(time)
        for start, code in codes:
            level = np.where(time >= start, VDD * ((code >> bit) & 1), level)
        waves[f"code{bit}"] = level
    schedule["power_down"] = [{"start": start, "end": end} for start, end in spans]
    (generated / "wake.json").write_text(json.dumps(schedule))
    write_wrdata(run / "wake.dat", waves, PROBES)
    return run, generated


def test_wake_figures(tmp_path):
    run, generated = wake_files(tmp_path)
    out = dict(post.wake(run, VDD, generated))
    assert out == {"errors": 0, "code_before": 5, "code_after": 3, "code_override": 8,
                   "wake_cal_cycles": 2}


def test_wake_counts_a_wrong_bit_after_the_last_power_down(tmp_path):
    got = WORDS[:5] + [0xB]
    run, generated = wake_files(tmp_path, got=got)
    assert dict(post.wake(run, VDD, generated))["errors"] == 1


def test_wake_counts_a_wrong_bit_before_the_first_power_down(tmp_path):
    got = [0x4] + WORDS[1:]
    run, generated = wake_files(tmp_path, got=got)
    assert dict(post.wake(run, VDD, generated))["errors"] == 1


def test_wake_codes_follow_their_own_groups(tmp_path):
    run, generated = wake_files(tmp_path, codes=[(0, 9), (20e-9, 12), (40e-9, 1)])
    out = dict(post.wake(run, VDD, generated))
    assert (out["code_before"], out["code_after"], out["code_override"]) == (9, 12, 1)


def test_wake_cycles_count_from_the_first_power_down_release(tmp_path):
    run, generated = wake_files(tmp_path, done_rise=26e-9)
    assert dict(post.wake(run, VDD, generated))["wake_cal_cycles"] == 1


def test_wake_needs_reads_between_the_power_downs(tmp_path):
    run, generated = wake_files(tmp_path, spans=[(19e-9, 21e-9), (22e-9, 23e-9)])
    with pytest.raises(WaveError):
        list(post.wake(run, VDD, generated))


def test_wake_refuses_a_missing_waveform_file(tmp_path):
    run, generated = wake_files(tmp_path)
    (run / "wake.dat").unlink()
    with pytest.raises(OSError):
        list(post.wake(run, VDD, generated))


def test_wake_refuses_a_missing_code_pin(tmp_path):
    run, generated = wake_files(tmp_path)
    text = (run / "wake.dat").read_text().replace("v(code2)", "v(code9)", 1)
    (run / "wake.dat").write_text(text)
    with pytest.raises(WaveError):
        list(post.wake(run, VDD, generated))
