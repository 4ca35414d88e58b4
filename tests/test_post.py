import io
import json

import numpy as np
import pytest

from benchlib import post
from benchlib.sequences import REFERENCE_LEG, calibration_probes, probe_names, read_path_probes
from benchlib.waves import WaveError
from synthetic import PERIOD, VDD, macro_waves, pulse, ramp, search_waves, write_wrdata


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


READS_START = 330e-9     # the reads follow a search whose DONE rises at 310.5 ns


def with_search(waves, targets):
    """Reads that start at READS_START, after a search with the given pass targets."""
    time = waves["time"]
    search = search_waves(targets, time=time)
    before = time < READS_START
    for name in ("rst_n", "done", "cal", "decide0", "decide1", *(f"code{bit}" for bit in range(4))):
        waves[name] = search[name]
    waves["clk"] = np.maximum(waves["clk"], np.where(before, search["clk"], 0.0))
    waves["q0"] = np.where(before, search["q0"], waves["q0"])
    return waves


def checkerboard_files(tmp_path, got=None, drop=0.008, delays=2.2e-9, targets=(9, 10, 9, 10)):
    generated, run = tmp_path / "generated", tmp_path / "run"
    generated.mkdir(parents=True)
    run.mkdir(parents=True)
    waves, schedule = macro_waves([0x5, 0xA, 0x5], got=got, addresses=[0, 5, 10], swing=0.03,
                                  drop=drop, offset=0.002, delays=delays, points=60001, start=READS_START)
    waves = with_search(waves, targets)
    waves["pd"] = np.zeros_like(waves["time"])
    schedule["snapshots"] = [{"time": 30e-9, "memory": MEMORY}]
    (generated / "checkerboard.json").write_text(json.dumps(schedule))
    (generated / "cell_nodes.txt").write_text("\n".join(CELL_NODES) + "\n")
    write_wrdata(run / "checkerboard.dat", waves, {**probe_names(), **read_path_probes(), **calibration_probes()})

    write_snapshots(run / "cells.dat", 30e-9, CELL_NODES, MEMORY)
    return run, generated


def test_checkerboard_figures_in_their_units(tmp_path):
    run, generated = checkerboard_files(tmp_path)
    out = dict(post.checkerboard(run, VDD, generated))
    assert out["errors"] == 0
    assert out["cell_errors"] == 0
    # release at 12 ns, DONE at 310.5 ns: rising edges at 15 to 305 ns
    assert out["cal_cycles"] == 30
    assert [out[f"cal_pass{number}"] for number in range(4)] == [9, 10, 9, 10]
    assert out["cal_pass_spread"] == 1
    assert out["cal_code"] == 10
    # Q0 enters 10 % of its rail 40 ps after the middle of its ramp, 4 ns after each compare's edge
    assert out["compare_slack_ns"] == pytest.approx(5.96, abs=0.01)
    assert out["compare_settle_ns"] == pytest.approx(4.04, abs=0.01)
    assert out["excursion_mv"] == pytest.approx(30.0, abs=1e-3)
    assert out["bl_swing_mv"] == pytest.approx(30.0, abs=1e-3)
    assert out["vcl_drop_mv"] == pytest.approx(8.0, abs=1e-3)
    assert out["dl_offset_mv"] == pytest.approx(2.0, abs=1e-3)
    assert out["vcl_sag_mv"] == pytest.approx(8.0, abs=1e-3)
    assert out["sae_one_mv"] == pytest.approx(-50.0, abs=1e-3)
    assert out["sae_zero_mv"] == pytest.approx(40.0, abs=1e-3)
    assert out["access_ns"] == pytest.approx(2.19, abs=0.005)


def test_checkerboard_pass_spread_in_either_order(tmp_path):
    run, generated = checkerboard_files(tmp_path / "first", targets=(15, 0, 3, 12))
    out = dict(post.checkerboard(run, VDD, generated))
    assert [out[f"cal_pass{number}"] for number in range(4)] == [15, 0, 3, 12]
    assert out["cal_pass_spread"] == 15
    assert out["cal_code"] == 8
    run, generated = checkerboard_files(tmp_path / "second", targets=(0, 3, 15, 12))
    assert dict(post.checkerboard(run, VDD, generated))["cal_pass_spread"] == 15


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


def test_retention_wake_up(tmp_path):
    waves, schedule = macro_waves([0x5, 0xA])
    time = waves["time"]
    waves["rst_n"] = np.full_like(time, VDD)
    waves["pd"] = VDD - ramp(time, 1e-9, 100e-12, 0, VDD)
    waves["done"] = ramp(time, 5.4e-9, 100e-12, 0, VDD)
    (tmp_path / "retention.json").write_text(json.dumps(schedule))
    names = {name: name for name in ("clk", "rst_n", "pd", "done", "q0", "q1", "q2", "q3")}
    write_wrdata(tmp_path / "retention.dat", waves, names)
    assert dict(post.retention(tmp_path, VDD, tmp_path)) == {"wake_errors": 0, "wake_cal_cycles": 1}


# margin

# six cycles: four compares at codes 8, 12, 10 and 8 during calibration, then reads of a 0 and a 1
CODES = [8, 12, 10, 8, 9, 9]
REFERENCES = [5e-6, 30e-6, 25e-6, 18e-6, 20e-6, 21e-6]


def margin_files(tmp_path, currents):
    waves, schedule = macro_waves([0, 0, 0, 0, 0x0, 0xF], swing=0.03, drop=0.003, offset=0.001,
                                  signal_one=-0.03, signal_zero=0.02, points=14001)
    time = waves["time"]
    cycle = np.clip(((time - PERIOD / 2) // PERIOD).astype(int), 0, len(CODES) - 1)
    waves["cal"] = np.where(time < 4 * PERIOD, VDD, 0.0)
    waves["iref"] = np.array(REFERENCES)[cycle]
    for bit in range(4):
        waves[f"code{bit}"] = np.array([VDD if (code >> bit) & 1 else 0.0 for code in CODES])[cycle]
    schedule["reads"] = schedule["reads"][4:]
    schedule["cells"] = [{"row": row, "column": column, "stored": (row + column) % 2}
                         for row in range(2) for column in range(4)]
    (tmp_path / "margin.json").write_text(json.dumps(schedule))
    write_wrdata(tmp_path / "margin.dat", waves, unique_nodes(post.MARGIN_PROBES))
    lines = ["row bl0 bl1 bl2 bl3"] + [f"{row} " + " ".join(f"{value:.6e}" for value in values)
                                       for row, values in enumerate(currents)]
    (tmp_path / "cell_currents.txt").write_text("\n".join(lines) + "\n")


def test_margin_figures_known_answer(tmp_path):
    # ones 40, 38, 42, 44 uA (mean 41), zeros 1, 2, 0.5, 3 uA
    margin_files(tmp_path, [[1e-6, 40e-6, 2e-6, 38e-6], [42e-6, 0.5e-6, 44e-6, 3e-6]])
    out = dict(post.margin(tmp_path, VDD, tmp_path))
    assert out["read_errors"] == 0
    # the last read's reference, 21 uA: 17 uA to the weakest 1, 18 uA to the strongest 0
    assert out["calibrated_pct"] == pytest.approx(100 * 17 / 41)
    # the last compare at code 8, 18 uA: 20 uA to the weakest 1, 15 uA to the strongest 0
    assert out["uncalibrated_pct"] == pytest.approx(100 * 15 / 41)
    assert out["reference_ua"] == pytest.approx(21.0)
    assert out["reference_code8_ua"] == pytest.approx(18.0)
    assert out["reference_first_read_pct"] == pytest.approx(100 * 20 / 21)
    assert out["code"] == 9
    assert out["mean_one_ua"] == pytest.approx(41.0)
    # 21 uA against a mean 1 of 41 uA and a mean 0 of 1.625 uA
    assert out["reference_share"] == pytest.approx(21 / 42.625)
    assert out["weakest_one_ua"] == pytest.approx(38.0)
    assert out["strongest_zero_ua"] == pytest.approx(3.0)
    assert out["sae_one_mv"] == pytest.approx(-30.0, abs=1e-3)
    assert out["sae_zero_mv"] == pytest.approx(20.0, abs=1e-3)
    assert out["vcl_drop_mv"] == pytest.approx(3.0, abs=1e-3)
    assert out["dl_offset_mv"] == pytest.approx(1.0, abs=1e-3)


def test_margin_without_current_points_fails(tmp_path):
    margin_files(tmp_path, [[1e-6, 40e-6, 2e-6, 38e-6]])
    with pytest.raises(WaveError, match="row 1"):
        dict(post.margin(tmp_path, VDD, tmp_path))


def test_margin_reference_probe_is_the_output_leg():
    assert post.MARGIN_PROBES["iref"] == REFERENCE_LEG
    assert REFERENCE_LEG.startswith("@n.xdut.xperiphery.xleg.xleg.")
