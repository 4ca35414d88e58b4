import io
import json

import numpy as np
import pytest

from benchlib import post
from benchlib.sequences import REFERENCE_LEG, probe_names, read_path_probes
from benchlib.waves import WaveError
from synthetic import (PERIOD, REST, SAMPLED_COMPARES, VDD, calibration_waves, macro_waves, per_cycle, ramp,
                       write_wrdata)


def unique_nodes(probes):
    """One short name for each saved node, as a deck writes each node once."""
    names = {}
    for short, node in probes.items():
        if node not in names.values():
            names[short] = node
    return names


# checkerboard

CELL_NODES = [f"xdut.xslice{bit}.xarray.xcell_0_{word}.bitb" for word in range(2) for bit in range(4)]
MEMORY = {"0": 0x3, "1": 0x8}


def write_snapshots(path, when, nodes, memory, missing=None):
    """Write the deck's cell snapshot file: one "time node value" line per node, a stored 1 as
    bitb low; the node named by missing gets its line without a value, as a failed measurement."""
    lines = ["time node value"]
    for index, node in enumerate(nodes):
        word, bit = divmod(index, 4)
        value = 0.0 if (memory[str(word)] >> bit) & 1 else VDD
        lines.append(f"{when:.6E} {node} " + ("" if node == missing else f"{value:g}"))
    path.write_text("\n".join(lines) + "\n")


# Cycles 0 to 12 calibrate (synthetic.CAL_PATTERN) and cycles 13 to 15 read. Q0 moves only in the
# sampled compares, bit 0 of the calibration words, each at its own delay.
CALIBRATION_WORDS = [0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0]
CALIBRATION_CODES = [8, 8, 8, 9, 8, 8, 10, 8, 8, 11, 8, 8, 12, 10, 10, 10]
READS = [0x5, 0xA, 0x5]


def checkerboard_files(tmp_path, got=None, drop=0.008, delays=2.2e-9, compare_delays=(3.0e-9, 6.0e-9, 4.0e-9, 2.0e-9),
                       rest_step=0.0, words=CALIBRATION_WORDS, late=None):
    """rest_step lowers VCL and DL from before the second read on, as a rail that sags for good.
    late gives a cycle and a delay for a Q0 that moves in the cycle after its compare."""
    generated, run = tmp_path / "generated", tmp_path / "run"
    generated.mkdir()
    run.mkdir()
    count = len(CALIBRATION_WORDS) + len(READS)
    table = np.full((count, 4), delays)
    for cycle, delay in zip(SAMPLED_COMPARES, compare_delays):
        table[cycle] = delay
    if late:
        table[late[0]] = late[1]
    got = list(words) + (got or READS)
    waves, schedule = macro_waves(list(words) + READS, got=got, addresses=[0] * 13 + [0, 5, 10],
                                  swing=0.03, drop=drop, offset=0.002, delays=table, points=24001)
    time = waves["time"]
    waves["rst_n"] = ramp(time, 1e-9, 100e-12, 0, VDD)
    waves["pd"] = np.zeros_like(time)
    calibration_waves(waves, CALIBRATION_CODES, count)
    later = time > 14 * PERIOD
    waves["vcl"] = waves["vcl"] - rest_step * later
    for bit in range(4):
        waves[f"dl{bit}"] = waves[f"dl{bit}"] - rest_step * later
        # the selected bitline moves half as far as DL
        for column in range(4):
            waves[f"bl{bit}_{column}"] = REST + 0.5 * (waves[f"bl{bit}_{column}"] - REST)
    schedule["reads"] = schedule["reads"][len(CALIBRATION_WORDS):]
    schedule["snapshots"] = [{"time": 30e-9, "memory": MEMORY}]
    (generated / "checkerboard.json").write_text(json.dumps(schedule))
    (generated / "cell_nodes.txt").write_text("\n".join(CELL_NODES) + "\n")
    write_wrdata(run / "checkerboard.dat", waves, {**probe_names(), **read_path_probes()})

    write_snapshots(run / "cells.dat", 30e-9, CELL_NODES, MEMORY)
    return run, generated


def test_checkerboard_figures_in_their_units(tmp_path):
    run, generated = checkerboard_files(tmp_path)
    out = dict(post.checkerboard(run, VDD, generated))
    assert out["errors"] == 0
    assert out["cell_errors"] == 0
    assert out["cal_cycles"] == 13
    assert [out[f"pass{number}_code"] for number in range(1, 5)] == [9, 10, 11, 12]
    # the falling edge crosses mid-rail 15.01 ns after the compare's edge, Q0 reaches 90 % at 5.99 ns
    assert out["compare_slack_ns"] == pytest.approx(9.02, abs=0.005)
    assert out["excursion_mv"] == pytest.approx(30.0, abs=1e-3)
    assert out["bl_swing_mv"] == pytest.approx(15.0, abs=1e-3)
    assert out["vcl_drop_mv"] == pytest.approx(8.0, abs=1e-3)
    assert out["dl_offset_mv"] == pytest.approx(2.0, abs=1e-3)
    assert out["vcl_sag_mv"] == pytest.approx(8.0, abs=1e-3)
    assert out["sae_one_mv"] == pytest.approx(-50.0, abs=1e-3)
    assert out["sae_zero_mv"] == pytest.approx(40.0, abs=1e-3)
    assert out["access_ns"] == pytest.approx(2.19, abs=0.005)


def test_checkerboard_rail_drop_and_sag_differ(tmp_path):
    # a rail resting 40 mV low from the second read on: 8 mV drops, a 48 mV sag
    run, generated = checkerboard_files(tmp_path, rest_step=0.04)
    out = dict(post.checkerboard(run, VDD, generated))
    assert out["vcl_drop_mv"] == pytest.approx(8.0, abs=1e-3)
    assert out["vcl_sag_mv"] == pytest.approx(48.0, abs=1e-3)
    assert out["dl_offset_mv"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("compare_delays", [(6.5e-9, 3.0e-9, 3.0e-9, 3.0e-9), (3.0e-9, 3.0e-9, 3.0e-9, 6.5e-9)])
def test_compare_slack_takes_the_latest_compare_first_or_last(tmp_path, compare_delays):
    run, generated = checkerboard_files(tmp_path, compare_delays=compare_delays)
    out = dict(post.checkerboard(run, VDD, generated))
    assert out["compare_slack_ns"] == pytest.approx(8.52, abs=0.005)


def test_compare_slack_is_negative_when_q0_settles_after_the_sample(tmp_path):
    # Q0 of the compare in cycle 7 moves 7 ns into cycle 8, 2 ns after the falling edge that takes it
    words = list(CALIBRATION_WORDS)
    words[7] = 0
    run, generated = checkerboard_files(tmp_path, words=words, late=(8, 7.0e-9))
    out = dict(post.checkerboard(run, VDD, generated))
    assert out["compare_slack_ns"] == pytest.approx(-1.98, abs=0.005)


def test_checkerboard_without_the_rail_probe_fails(tmp_path):
    run, generated = checkerboard_files(tmp_path)
    text = (run / "checkerboard.dat").read_text().replace("v(xdut.vcl)", "v(xdut.other)")
    (run / "checkerboard.dat").write_text(text)
    with pytest.raises(WaveError, match="xdut.vcl"):
        dict(post.checkerboard(run, VDD, generated))


def test_checkerboard_stored_cell_that_differs(tmp_path):
    run, generated = checkerboard_files(tmp_path)
    schedule = json.loads((generated / "checkerboard.json").read_text())
    schedule["snapshots"][0]["memory"] = {"0": 0x3, "1": 0x9}
    (generated / "checkerboard.json").write_text(json.dumps(schedule))
    assert dict(post.checkerboard(run, VDD, generated))["cell_errors"] == 1


def test_checkerboard_snapshot_without_a_value_is_an_error(tmp_path):
    run, generated = checkerboard_files(tmp_path)
    write_snapshots(run / "cells.dat", 30e-9, CELL_NODES, MEMORY, missing=CELL_NODES[5])
    with pytest.raises(WaveError, match="fields"):
        dict(post.checkerboard(run, VDD, generated))


def test_checkerboard_snapshot_at_another_time_is_an_error(tmp_path):
    # the cells were sampled at 30 ns; a snapshot expected at 31 ns has no sample to read
    run, generated = checkerboard_files(tmp_path)
    schedule = json.loads((generated / "checkerboard.json").read_text())
    schedule["snapshots"][0]["time"] = 31e-9
    (generated / "checkerboard.json").write_text(json.dumps(schedule))
    with pytest.raises(WaveError, match="no single sample"):
        dict(post.checkerboard(run, VDD, generated))


def test_checkerboard_snapshot_missing_a_node_is_an_error(tmp_path):
    run, generated = checkerboard_files(tmp_path)
    lines = (run / "cells.dat").read_text().splitlines()
    (run / "cells.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(WaveError):
        dict(post.checkerboard(run, VDD, generated))


def test_main_prints_each_figure_and_stops_at_the_first_failure(tmp_path, monkeypatch):
    # the second read's bit 1 is wrong, so the errors are printed and the access time is refused
    run, generated = checkerboard_files(tmp_path, got=[0x5, 0x8, 0x5])
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(post, "BENCHES", {"checkerboard": lambda folder, vdd: post.checkerboard(folder, vdd, generated)})
    out, err = io.StringIO(), io.StringIO()
    assert post.main(["post", "checkerboard"], out, err) == 1
    assert "errors = 1\n" in out.getvalue()
    assert "vcl_drop_mv = 8\n" in out.getvalue()
    assert "access_ns" not in out.getvalue()
    assert "never settles" in err.getvalue()


def test_main_refuses_a_figure_that_is_not_finite(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(post, "BENCHES", {"x": lambda folder, vdd: iter([("good", 1.5), ("bad", float("nan"))])})
    out, err = io.StringIO(), io.StringIO()
    assert post.main(["post", "x"], out, err) == 1
    assert out.getvalue() == "good = 1.5\n"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["post", "x"], io.StringIO(), io.StringIO()) == 1
    assert post.main(["post", "nobench"], io.StringIO(), io.StringIO()) == 2


# idle

def idle_files(tmp_path, got=None):
    generated, run = tmp_path / "generated", tmp_path / "run"
    generated.mkdir()
    run.mkdir()
    waves, schedule = macro_waves([0x5, 0xA, 0x5, 0xA], got=got, delays=[2.5e-9, 3.2e-9, 2.5e-9, 2.5e-9])
    time = waves["time"]
    waves["rst_n"] = ramp(time, 1e-9, 100e-12, 0, VDD)
    waves["done"] = ramp(time, 25.3e-9, 100e-12, 0, VDD)
    (generated / "idle.json").write_text(json.dumps(schedule))
    write_wrdata(run / "idle.dat", waves, post.IDLE_PROBES)
    return run, generated


def test_idle_figures_known_answer(tmp_path):
    run, generated = idle_files(tmp_path)
    # the second read's bits reach 90 % 10 ps before 3.2 ns; edges at 5, 15 and 25 ns before DONE
    assert dict(post.idle(run, VDD, generated)) == pytest.approx(
        {"errors": 0, "access_ns": 3.19, "cal_cycles": 3}, abs=0.005)


@pytest.mark.parametrize("got", [[0x4, 0xA, 0x5, 0xA], [0x5, 0xA, 0x5, 0x2]])
def test_idle_counts_a_wrong_bit_in_the_first_or_last_read(tmp_path, got):
    run, generated = idle_files(tmp_path, got=got)
    assert next(iter(post.idle(run, VDD, generated))) == ("errors", 1)


def test_idle_failure_exits_non_zero(tmp_path, monkeypatch):
    run, generated = idle_files(tmp_path)
    (run / "idle.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    out, err = io.StringIO(), io.StringIO()
    assert post.main(["post", "idle"], out, err) == 1
    assert out.getvalue() == ""
    assert "idle.dat" in err.getvalue()


def test_idle_without_a_probe_fails(tmp_path):
    run, generated = idle_files(tmp_path)
    text = (run / "idle.dat").read_text().replace("v(xdut.sae)", "v(xdut.other)")
    (run / "idle.dat").write_text(text)
    with pytest.raises(WaveError, match="xdut.sae"):
        dict(post.idle(run, VDD, generated))


# energy and retention

def test_energy_judges_its_reads(tmp_path):
    for got, errors in ((None, 0), ([0x5, 0xA, 0x4, 0xA], 1)):
        folder = tmp_path / f"energy{errors}"
        folder.mkdir()
        waves, schedule = macro_waves([0x5, 0xA, 0x5, 0xA], got=got)
        (folder / "energy.json").write_text(json.dumps(schedule))
        write_wrdata(folder / "energy.dat", waves, {name: name for name in ("clk", "q0", "q1", "q2", "q3")})
        assert dict(post.energy(folder, VDD, folder)) == {"errors": errors}


def test_energy_without_reads_fails(tmp_path):
    waves, schedule = macro_waves([0x5])
    (tmp_path / "energy.json").write_text(json.dumps({**schedule, "reads": []}))
    write_wrdata(tmp_path / "energy.dat", waves, {name: name for name in ("clk", "q0", "q1", "q2", "q3")})
    with pytest.raises(WaveError):
        dict(post.energy(tmp_path, VDD, tmp_path))


def test_retention_counts_flipped_cells(tmp_path):
    memory = {str(word): word % 16 for word in range(len(CELL_NODES) // 4)}
    (tmp_path / "retention.json").write_text(json.dumps({"snapshots": [{"time": 299e-9, "memory": memory}]}))
    (tmp_path / "cell_nodes.txt").write_text("\n".join(CELL_NODES) + "\n")
    write_snapshots(tmp_path / "cells.dat", 299e-9, CELL_NODES, memory)
    assert dict(post.retention(tmp_path, VDD, tmp_path)) == {"cell_errors": 0}
    flipped = dict(memory, **{"1": memory["1"] ^ 0x4})
    write_snapshots(tmp_path / "cells.dat", 299e-9, CELL_NODES, flipped)
    assert dict(post.retention(tmp_path, VDD, tmp_path)) == {"cell_errors": 1}


def test_retention_needs_every_cell(tmp_path):
    memory = {str(word): 0 for word in range(len(CELL_NODES) // 4)}
    (tmp_path / "retention.json").write_text(json.dumps({"snapshots": [{"time": 299e-9, "memory": memory}]}))
    (tmp_path / "cell_nodes.txt").write_text("\n".join(CELL_NODES) + "\n")
    write_snapshots(tmp_path / "cells.dat", 299e-9, CELL_NODES, memory, missing=CELL_NODES[3])
    with pytest.raises(WaveError):
        dict(post.retention(tmp_path, VDD, tmp_path))


# margin

# Cycles 0 to 12 calibrate as in synthetic.CAL_PATTERN, with the passes at 9, 10, 11 and 12 and the
# code 9 kept; cycles 13 and 14 read a 0 and a 1. The two compares in a row at code 8 are cycles 0
# and 1, so the settled reference at code 8 is that of cycle 1, 16 uA, and not that of the
# compare at code 8 in cycle 10, 18 uA.
CODES = [8, 8, 8, 9, 8, 8, 10, 8, 8, 11, 8, 8, 12, 9, 9]
REFERENCES = [5e-6, 16e-6, 0, 0, 25e-6, 0, 0, 30e-6, 0, 0, 18e-6, 0, 0, 20e-6, 21e-6]


def margin_files(tmp_path, currents, got=None):
    words = [0] * 13 + [0x0, 0xF]
    waves, schedule = macro_waves(words, got=[0] * 13 + (got or [0x0, 0xF]), swing=0.03, drop=0.003,
                                  offset=0.001, signal_one=-0.03, signal_zero=0.02, points=24001)
    time = waves["time"]
    calibration_waves(waves, CODES, len(words))
    waves["iref"] = per_cycle(time, REFERENCES)
    schedule["reads"] = schedule["reads"][13:]
    schedule["cells"] = [{"row": row, "column": column, "stored": (row + column) % 2}
                         for row in range(2) for column in range(4)]
    (tmp_path / "margin.json").write_text(json.dumps(schedule))
    write_wrdata(tmp_path / "margin.dat", waves, unique_nodes(post.MARGIN_PROBES))
    lines = ["row bl0 bl1 bl2 bl3"] + [f"{row} " + " ".join(f"{value:.6e}" for value in values)
                                       for row, values in enumerate(currents)]
    (tmp_path / "cell_currents.txt").write_text("\n".join(lines) + "\n")


CURRENTS = [[1e-6, 40e-6, 2e-6, 38e-6], [42e-6, 0.5e-6, 44e-6, 3e-6]]


def test_margin_figures_known_answer(tmp_path):
    # ones 40, 38, 42, 44 uA (mean 41), zeros 1, 2, 0.5, 3 uA
    margin_files(tmp_path, CURRENTS)
    out = dict(post.margin(tmp_path, VDD, tmp_path))
    assert out["read_errors"] == 0
    # the last read's reference, 21 uA: 17 uA to the weakest 1, 18 uA to the strongest 0
    assert out["calibrated_pct"] == pytest.approx(100 * 17 / 41)
    # the settled compare at code 8, 16 uA: 22 uA to the weakest 1, 13 uA to the strongest 0
    assert out["uncalibrated_pct"] == pytest.approx(100 * 13 / 41)
    assert out["reference_ua"] == pytest.approx(21.0)
    assert out["reference_code8_ua"] == pytest.approx(16.0)
    assert out["reference_first_read_pct"] == pytest.approx(100 * 20 / 21)
    assert out["code"] == 9
    assert [out[f"pass{number}_code"] for number in range(1, 5)] == [9, 10, 11, 12]
    assert out["mean_one_ua"] == pytest.approx(41.0)
    assert out["weakest_one_ua"] == pytest.approx(38.0)
    assert out["strongest_zero_ua"] == pytest.approx(3.0)
    assert out["sae_one_mv"] == pytest.approx(-30.0, abs=1e-3)
    assert out["sae_zero_mv"] == pytest.approx(20.0, abs=1e-3)
    assert out["vcl_drop_mv"] == pytest.approx(3.0, abs=1e-3)
    assert out["dl_offset_mv"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("got", [[0x1, 0xF], [0x0, 0xE]])
def test_margin_counts_a_wrong_read_first_or_last(tmp_path, got):
    margin_files(tmp_path, CURRENTS, got=got)
    assert next(iter(post.margin(tmp_path, VDD, tmp_path))) == ("read_errors", 1)


def test_margin_without_current_points_fails(tmp_path):
    margin_files(tmp_path, CURRENTS[:1])
    with pytest.raises(WaveError, match="row 1"):
        dict(post.margin(tmp_path, VDD, tmp_path))


def test_margin_reference_probe_is_the_output_leg():
    assert post.MARGIN_PROBES["iref"] == REFERENCE_LEG
    assert REFERENCE_LEG.startswith("@n.xdut.xperiphery.xleg.xleg.")
