import dataclasses
import json
import math
import os
import shutil
from pathlib import Path

import pytest

from kealdosizer import cli, spec
from kealdosizer.devices import TableError
from kealdosizer.sizing import solver

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLE = ROOT / "tables" / "ct_comparator.yaml"
WORKERS = min(8, os.cpu_count() or 1)


def solve(design_spec, tables=ROOT / "tables", accept=solver.ROWS):
    return solver.Solver(design_spec, tables, TABLE, WORKERS).solve(accept)


def with_droop_limit(design_spec, limit):
    return dataclasses.replace(design_spec, load_step=dataclasses.replace(design_spec.load_step, droop_max_v=limit))


@pytest.fixture(scope="module")
def one_corner():
    return spec.load(CASES / "dldo10m_tt_hot.yaml")


@pytest.fixture(scope="module")
def first(one_corner):
    return solve(one_corner)


# two runs, and the droop row at the edge of the model's reach

def test_two_runs_give_the_same_sizes(one_corner, first):
    assert solve(one_corner).sizes == first.sizes


def best_droop(result):
    return next(row for row in result.rows if row.name == "droop")


def test_droop_limit_just_past_the_reach_fails(one_corner, first):
    best = best_droop(first).value
    result = solve(with_droop_limit(one_corner, best * 0.98), accept=("leakage_onto_g", "opposite_margin"))
    assert "droop" in result.refused
    assert best_droop(result).value == pytest.approx(best, rel=0.02)


def test_droop_limit_just_inside_the_reach_passes(one_corner, first):
    best = best_droop(first).value
    result = solve(with_droop_limit(one_corner, best * 1.02), accept=("leakage_onto_g", "opposite_margin"))
    assert "droop" not in result.unmet and "droop" not in result.refused


def test_unmet_row_not_named_writes_no_sizes(tmp_path, monkeypatch, capsys):
    project = tmp_path / "project"
    (project / "specs").mkdir(parents=True)
    (project / "tables").symlink_to(ROOT / "tables")
    text = (CASES / "dldo10m_tt_hot.yaml").read_text().replace("droop_max_v: 0.180", "droop_max_v: 0.050")
    (project / "specs" / "dldo10m.yaml").write_text(text)
    monkeypatch.chdir(project)
    assert cli.main(["size", "dldo10m", "--jobs", str(WORKERS), "--accept-unmet", "opposite_margin",
                     "leakage_onto_g"]) == 1
    out, err = capsys.readouterr()
    assert "droop" in err and "unmet" in out and "droop:" in out
    assert not (project / "build" / "dldo10m" / "sizes.json").exists()


# the tool is not tied to 10 mA

def test_two_milliamp_variant_is_smaller():
    ten = json.loads((ROOT / "build" / "dldo10m" / "sizes.json").read_text())
    two = solve(spec.load(CASES / "dldo2m.yaml")).sizes
    assert two["m1_fingers"] < ten["m1_fingers"]
    assert two["mim_units"] < ten["mim_units"]


# rows from model results

def model_result(point, droop, margin=0.01, recovery=100e-9):
    edge = {"droop_v": droop, "opposite_margin_v": margin, "recovery_s": recovery}
    figures = {name: {"rise": dict(edge), "fall": dict(edge, droop_v=0.1)} for name in ("full", "partial")}
    return {"point": list(point), "figures": figures, "cpu_s": 1.0}


@pytest.mark.parametrize("first_droop,second_droop", [(0.1801, 0.1799), (0.1799, 0.1801)])
def test_worst_droop_in_either_order(one_corner, first_droop, second_droop):
    results = [model_result(("tt", 125, 1.2), first_droop), model_result(("tt", 125, 1.8), second_droop)]
    rows, prediction = solver.model_rows(results, one_corner, lambda point: 3e-6)
    droop = rows[0]
    assert droop.value == 0.1801 and not droop.met
    assert droop.point == ("tt_hot VIN 1.2 V" if first_droop > second_droop else "tt_hot VIN 1.8 V")
    assert [row["droop_mv"] for row in prediction] == pytest.approx([first_droop * 1e3, second_droop * 1e3])
    assert prediction[0]["quiescent_ua"] == pytest.approx(26.0)


@pytest.mark.parametrize("first_margin,second_margin", [(-1e-4, 1e-4), (1e-4, -1e-4)])
def test_least_margin_in_either_order(one_corner, first_margin, second_margin):
    results = [model_result(("tt", 125, 1.2), 0.1, first_margin), model_result(("tt", 125, 1.8), 0.1, second_margin)]
    margin = solver.model_rows(results, one_corner, lambda point: 3e-6)[0][1]
    assert margin.value == -1e-4 and not margin.met


def test_recovery_never_is_the_worst(one_corner):
    results = [model_result(("tt", 125, 1.2), 0.1, recovery=math.inf), model_result(("tt", 125, 1.8), 0.1)]
    recovery = solver.model_rows(results, one_corner, lambda point: 3e-6)[0][2]
    assert math.isinf(recovery.value) and recovery.point.startswith("tt_hot VIN 1.2 V")


def test_a_failed_model_run_leaves_the_rows_unmet(one_corner):
    failed = {"point": [ "tt", 125, 1.2], "error": "chatters", "cpu_s": 1.0}
    rows, _ = solver.model_rows([failed, model_result(("tt", 125, 1.8), 0.1)], one_corner, lambda point: 3e-6)
    assert all(not row.met and not row.evaluated for row in rows)
    with pytest.raises(solver.SolverError):
        solver.model_rows([], one_corner, lambda point: 3e-6)


def test_row_margins_just_past_each_limit():
    assert solver.Row("droop", 0.1801, 0.18, "max", "x").margin < 0
    assert solver.Row("droop", 0.1799, 0.18, "max", "x").met
    assert not solver.Row("coupling", 0.8999, 0.9, "min", "x").met
    assert solver.Row("coupling", 0.9001, 0.9, "min", "x").met
    assert not solver.Row("leakage_onto_g", math.nan, 1e-6, "max", "x", False).met


# garbled inputs

def test_truncated_table_fails(tmp_path, one_corner):
    tables = tmp_path / "tables"
    shutil.copytree(ROOT / "tables", tables)
    victim = tables / "sky130_fd_pr__pfet_01v8_lvt__w10__tt_125C.mat"
    victim.write_bytes(victim.read_bytes()[:200])
    with pytest.raises((TableError, solver.SolverError)):
        solve(one_corner, tables=tables)


def test_missing_key_in_the_spec_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "dldo10m.yaml"
    broken.write_text((CASES / "dldo10m_tt_hot.yaml").read_text().replace("  droop_max_v: 0.180\n", ""))
    monkeypatch.chdir(ROOT)
    assert cli.main(["size", "dldo10m", "--spec", str(broken)]) == 1
    assert "droop_max_v" in capsys.readouterr().err


def test_infeasible_coupling_bound_fails(one_corner):
    bound = dataclasses.replace(one_corner, coupling=dataclasses.replace(one_corner.coupling, efficiency_min=0.995))
    with pytest.raises(solver.SolverError, match="coupling efficiency"):
        solve(bound)


def test_unknown_row_to_accept_fails(one_corner):
    with pytest.raises(solver.SolverError, match="no row named"):
        solver.Solver(one_corner, ROOT / "tables", TABLE, 1).solve(accept=("nokit",))


def test_spec_of_another_block_fails(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["size", "dldo10m", "--spec", str(CASES / "dldo2m.yaml")]) == 1
    assert "dldo2m" in capsys.readouterr().err


# second calculations

def test_gate_voltage_by_the_loop_model(one_corner):
    from kealdosizer.devices import Tables
    from kealdosizer.sizing import study
    tables = Tables(ROOT / "tables")
    direct = solver.gate_voltage(tables, ("ss", -40, 1.2), 64, 0.35, 10e-3, 1.0)
    assert direct == pytest.approx(study.gate_voltage(tables, ("ss", -40, 1.2), 640.0), abs=2e-3)
    assert direct == pytest.approx(0.150, abs=0.01)


def test_packet_step_by_hand():
    from kealdosizer.devices import Tables
    from kealdosizer.sizing import loop
    tables = Tables(ROOT / "tables")
    model = loop.Loop(tables, solver.stage_for(("tt", 27, 1.8), 64, 16, 0.35, 100e-12), loop.Control())
    gate, _ = model.operating_point(1e-3)
    coupled, rest = model.capacitances(gate, 1.0)
    # charge onto G splits between C_G and C_C in series with C_L: 1 / (C_L + C_G (1 + C_L / C_C)) per coulomb
    hand = 1 / (100e-12 + rest * (1 + 100e-12 / coupled))
    assert solver.packet_step(model, 1e-3) == pytest.approx(hand, rel=1e-6)
    assert 1 / 130e-12 < hand < 1 / 100e-12
