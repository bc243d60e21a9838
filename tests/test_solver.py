import dataclasses
import json
import math
import os
import shutil
from pathlib import Path

import pytest

from kealdosizer import characterise, cli, spec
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


def test_quiescent_row_takes_both_pairs_at_their_chosen_biases(one_corner, first):
    from kealdosizer.sizing import biases
    row = next(row for row in first.rows if row.name == "quiescent")
    chosen = first.sizes["comparators"]
    pairs = chosen["low"]["cycle_current_a"] + chosen["high"]["cycle_current_a"]
    assert pairs == characterise.cycle_current(TABLE, "low", chosen["low"]["bias_a"]) + \
        characterise.cycle_current(TABLE, "high", chosen["high"]["bias_a"])
    assert row.limit == one_corner.quiescent.max_a
    # judged at the spec's own worst point, tt_hot VIN 1.8 V, and not at ff_hot where the period is measured
    at = {vin: sum(biases.pair_current(TABLE, bound, chosen[bound]["bias_a"], ("tt", 125, vin))
                   for bound in ("low", "high")) for vin in (1.2, 1.8)}
    assert at[1.8] > at[1.2] and row.point == "tt_hot VIN 1.8 V, over an interleave period"
    assert row.value == pytest.approx(at[1.8] + biases.UNDRAWN_QUIESCENT_A)
    low, high = (characterise.measured(*biases.PERIOD_POINT, 20e6, TABLE, bound, chosen[bound]["bias_a"])
                 for bound in ("low", "high"))
    assert row.value < pairs + biases.UNDRAWN_QUIESCENT_A
    assert row.value == pytest.approx(pairs + biases.UNDRAWN_QUIESCENT_A - low.resting_current_a
                                      - high.resting_current_a + sum(
        characterise.measured("tt", 125, 1.8, 20e6, TABLE, bound, chosen[bound]["bias_a"]).resting_current_a
        for bound in ("low", "high")))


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
    assert cli.main(["size", "dldo10m", "--jobs", str(WORKERS), "--accept-unmet", "opposite_margin", "recovery",
                     "event_count", "leakage_onto_g"]) == 1
    out, err = capsys.readouterr()
    assert "unmet" in out and "droop:" in out
    assert "unmet rows not accepted: droop;" in err
    assert "--accept-unmet droop opposite_margin recovery event_count leakage_onto_g" in err
    assert not (project / "build" / "dldo10m" / "sizes.json").exists()


def test_row_that_cannot_be_judged_is_refused_before_solving(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(solver.Solver, "solve", lambda *args: pytest.fail("solved before refusing"))
    assert cli.main(["size", "dldo10m", "--spec", str(CASES / "dldo10m_tt_hot.yaml"), "--accept-unmet", "droop"]) == 1
    err = capsys.readouterr().err
    assert "leakage_onto_g cannot be judged yet" in err and "--accept-unmet droop leakage_onto_g" in err
    monkeypatch.undo()
    with pytest.raises(solver.SolverError, match="leakage_onto_g cannot be judged yet"):
        solver.Solver(spec.load(CASES / "dldo10m_tt_hot.yaml"), ROOT / "tables", TABLE, 1).solve(accept=("droop",))


# the tool is not tied to 10 mA

def test_two_milliamp_variant_is_smaller():
    ten = json.loads((ROOT / "build" / "dldo10m" / "sizes.json").read_text())
    two = solve(spec.load(CASES / "dldo2m.yaml")).sizes
    assert two["m1_fingers"] < ten["m1_fingers"]
    assert two["mim_units"] < ten["mim_units"]


# rows from model results

def comparator_figures(point):
    return {"low_delay_ns": 1.2, "low_current_ua": 7.0, "high_delay_ns": 4.0, "high_current_ua": 3.0,
            "quiescent_ua": 28.0}


def model_result(point, droop, margin=0.01, recovery=100e-9, scales=(1.0, 1.0), events=1):
    edge = {"droop_v": droop, "opposite_margin_v": margin, "recovery_s": recovery, "coarse_events": events}
    figures = {name: {"rise": dict(edge), "fall": dict(edge, droop_v=0.1)} for name in ("full", "partial")}
    return {"point": list(point), "scales": list(scales), "figures": figures, "cpu_s": 1.0}


@pytest.mark.parametrize("first_droop,second_droop", [(0.1801, 0.1799), (0.1799, 0.1801)])
def test_worst_droop_in_either_order(one_corner, first_droop, second_droop):
    results = [model_result(("tt", 125, 1.2), first_droop), model_result(("tt", 125, 1.8), second_droop)]
    rows, prediction = solver.model_rows(results, one_corner, comparator_figures)
    droop = rows[0]
    assert droop.value == 0.1801 and not droop.met
    assert droop.point == ("tt_hot VIN 1.2 V" if first_droop > second_droop else "tt_hot VIN 1.8 V") + \
        ", measured delays"
    assert [row["droop_mv"] for row in prediction] == pytest.approx([first_droop * 1e3, second_droop * 1e3])
    assert {key: prediction[0][key] for key in comparator_figures(None)} == comparator_figures(None)
    # each line names the rows that miss at its own point
    assert [row["unmet_rows"] for row in prediction] == ["droop" if droop > 0.18 else "" for droop in
                                                         (first_droop, second_droop)]


def test_prediction_lines_name_their_own_rows(one_corner, tmp_path):
    results = [model_result(("tt", 125, 1.2), 0.1, -1e-4, 501e-9), model_result(("tt", 125, 1.8), 0.1)]
    rows, prediction = solver.model_rows(results, one_corner, comparator_figures)
    assert [row["unmet_rows"] for row in prediction] == ["opposite_margin recovery", ""]
    sizes = {"power_stage": {"m1_length_um": 0.35, "m1_width_um": 1180.0, "cc_farad": 25.3e-12}, "m1_fingers": 118,
             "m1_finger_um": 10.0, "mim_units": 20,
             "control": {"large_current_a": 10e-3, "fine_packet_c": 0.1e-12, "bleeder_width_um": 6.0,
                         "bleeder_length_um": 0.5},
             "comparators": {"low": {"bias_a": 250e-9, "cycle_current_a": 8.79e-6, "worst_falling_delay_s": 1.5e-9,
                                     "worst_point": "ss_cold VIN 1.2 V"},
                             "high": {"bias_a": 56.25e-9, "cycle_current_a": 2.2e-6}}}
    solver.write(solver.Result(sizes, rows, prediction, unmet=["opposite_margin", "recovery"]), tmp_path)
    lines = (tmp_path / "prediction.csv").read_text().splitlines()
    assert lines[0].endswith(",unmet_rows") and lines[1].endswith(",opposite_margin recovery")
    assert lines[2].endswith(",")
    page = (tmp_path / "sizing_results.md").read_text()
    assert page.startswith("<!-- Generated by `kealdosizer size ") and "--accept-unmet opposite_margin recovery" in page
    assert "| opposite_margin recovery |" in page and "| 118 fingers of 10 um, 1,180 um at L 0.35 um |" in page


@pytest.mark.parametrize("first_margin,second_margin", [(-1e-4, 1e-4), (1e-4, -1e-4)])
def test_least_margin_in_either_order(one_corner, first_margin, second_margin):
    results = [model_result(("tt", 125, 1.2), 0.1, first_margin), model_result(("tt", 125, 1.8), 0.1, second_margin)]
    margin = solver.model_rows(results, one_corner, comparator_figures)[0][1]
    assert margin.value == -1e-4 and not margin.met


def test_recovery_never_is_the_worst(one_corner):
    results = [model_result(("tt", 125, 1.2), 0.1, recovery=math.inf), model_result(("tt", 125, 1.8), 0.1)]
    recovery = solver.model_rows(results, one_corner, comparator_figures)[0][2]
    assert math.isinf(recovery.value) and recovery.point.startswith("tt_hot VIN 1.2 V")


def test_a_failed_model_run_leaves_the_rows_unmet(one_corner):
    failed = {"point": ["tt", 125, 1.2], "scales": [1.25, 1.0], "error": "chatters", "cpu_s": 1.0}
    rows, _ = solver.model_rows([failed, model_result(("tt", 125, 1.8), 0.1)], one_corner, comparator_figures)
    assert all(not row.met and not row.evaluated for row in rows)
    with pytest.raises(solver.SolverError):
        solver.model_rows([], one_corner, comparator_figures)


# the delay sweep

def sweep(point, nominal, slower, **changes):
    """The measured delays and the VrefL delays at 1.25 times them, with the second run's figures changed."""
    first = model_result(point, nominal)
    second = model_result(point, slower, scales=(1.25, 1.0))
    for edges in second["figures"].values():
        for edge in edges.values():
            edge.update(changes)
    return [first, second]


@pytest.mark.parametrize("reverse", [False, True])
def test_droop_row_takes_the_worst_of_the_sweep_in_either_order(one_corner, reverse):
    results = sweep(("tt", 125, 1.8), 0.150, 0.170)
    rows, prediction = solver.model_rows(results[::-1] if reverse else results, one_corner, comparator_figures)
    assert rows[0].value == 0.170 and rows[0].point == "tt_hot VIN 1.8 V, VrefL delays x1.25"
    assert prediction[0]["droop_mv"] == 150.0 and prediction[0]["sweep_droop_mv"] == 170.0


@pytest.mark.parametrize("reverse", [False, True])
def test_margin_and_recovery_rows_take_the_worst_of_the_sweep_in_either_order(one_corner, reverse):
    results = sweep(("tt", 125, 1.8), 0.15, 0.15, opposite_margin_v=-2e-3, recovery_s=510e-9)
    rows, prediction = solver.model_rows(results[::-1] if reverse else results, one_corner, comparator_figures)
    margin, recovery = rows[1], rows[2]
    assert margin.value == -2e-3 and margin.point.endswith("VrefL delays x1.25") and not margin.met
    assert recovery.value == 510e-9 and not recovery.met
    assert prediction[0]["least_opposite_margin_mv"] == 10.0 and prediction[0]["sweep_least_opposite_margin_mv"] == -2.0
    assert prediction[0]["unmet_rows"] == "opposite_margin recovery"


@pytest.mark.parametrize("counts", [(1, 2), (2, 1)])
def test_an_edge_whose_event_count_changes_inside_the_sweep_is_unmet(one_corner, counts):
    results = [model_result(("tt", 125, 1.8), 0.15, events=counts[0]),
               model_result(("tt", 125, 1.8), 0.15, scales=(1.0, 0.8), events=counts[1])]
    row = solver.model_rows(results, one_corner, comparator_figures)[0][3]
    assert row.name == "event_count" and row.value == 4 and not row.met
    assert row.point == "tt_hot VIN 1.8 V, full rise, 1 to 2 coarse events"


def test_an_event_count_kept_over_the_sweep_is_met(one_corner):
    results = [model_result(("tt", 125, 1.8), 0.15, events=3),
               model_result(("tt", 125, 1.8), 0.16, scales=(0.8, 1.0), events=3)]
    row = solver.model_rows(results, one_corner, comparator_figures)[0][3]
    assert row.value == 0 and row.met


def test_results_without_the_measured_delays_or_their_scales_fail(one_corner):
    with pytest.raises(solver.SolverError, match="measured delays"):
        solver.model_rows([model_result(("tt", 125, 1.8), 0.15, scales=(1.1, 1.0))], one_corner, comparator_figures)
    garbled = model_result(("tt", 125, 1.8), 0.15)
    del garbled["scales"]
    with pytest.raises(solver.SolverError, match="delay scales"):
        solver.model_rows([garbled], one_corner, comparator_figures)


def test_sweep_scales_each_bound_apart_from_0_8_to_1_25():
    settings = solver.delay_settings()
    assert settings[0] == (1.0, 1.0) and len(set(settings)) == len(settings)
    assert all(low == 1.0 or high == 1.0 for low, high in settings)
    for bound in (0, 1):
        scales = sorted(setting[bound] for setting in settings)
        assert scales[0] == 0.8 and scales[-1] == 1.25 and len(set(scales)) >= 5


@pytest.mark.parametrize("low, high", [(0.8, 1.25), (1.25, 0.8)])
def test_scaled_delays_move_only_their_own_bound(low, high):
    control = {"comparator_delay_s": 1e-9, "comparator_delays": ((5e6, 2e-9), (20e6, 1e-9)),
               "return_delays": ((20e6, 3e-9),), "high_comparator_delay_s": 10e-9,
               "high_comparator_delays": ((20e6, 10e-9),), "high_return_delays": ((20e6, 4e-9),), "law": "x"}
    found = solver.scaled(control, low, high)

    def flat(name):
        return [figure for pair in found[name] for figure in pair]
    assert found["comparator_delay_s"] == pytest.approx(low * 1e-9)
    assert flat("comparator_delays") == pytest.approx([5e6, low * 2e-9, 20e6, low * 1e-9])
    assert flat("return_delays") == pytest.approx([20e6, low * 3e-9])
    assert found["high_comparator_delay_s"] == pytest.approx(high * 10e-9)
    assert flat("high_comparator_delays") == pytest.approx([20e6, high * 10e-9])
    assert flat("high_return_delays") == pytest.approx([20e6, high * 4e-9])
    assert found["law"] == "x"


def test_a_point_whose_event_count_changes_inside_the_sweep_is_refused(one_corner):
    # at ff, 125 C the fall from a fifth to a tenth of the load at VIN 1.2 V takes from one to four coarse events
    # over the delay sweep
    hot = dataclasses.replace(one_corner, corners=dataclasses.replace(one_corner.corners, process=("ff",)))
    accept = tuple(name for name in solver.ROWS if name != "event_count")
    result = solve(hot, accept=accept)
    row = next(row for row in result.rows if row.name == "event_count")
    assert not row.met and row.point.startswith("ff_hot VIN 1.2 V, tenth_to_fifth fall, 1 to 4 coarse events")
    assert result.refused == ["event_count"]
    assert solve(hot).refused == []


def test_sizes_do_not_depend_on_how_the_work_is_split(tmp_path):
    design = spec.load(ROOT / "specs" / "dldo10m.yaml")
    for workers in (1, 3):
        found = solver.Solver(design, ROOT / "tables", TABLE, workers).solve(solver.ROWS)
        solver.write(found, tmp_path / f"jobs{workers}")
    for name in ("sizes.json", "prediction.csv"):
        assert (tmp_path / "jobs1" / name).read_bytes() == (tmp_path / "jobs3" / name).read_bytes()



# the sized design at room temperature (design review F5)

@pytest.fixture(scope="module")
def room():
    # the table is the committed one with the tt, 27 C points that
    # `kealdosizer characterise --spec tests/cases/dldo10m_tt_room.yaml` measured and added
    sizes = json.loads((ROOT / "build" / "dldo10m" / "sizes.json").read_text())
    rows, prediction = solver.judge(spec.load(CASES / "dldo10m_tt_room.yaml"), sizes, ROOT / "tables",
                                    CASES / "ct_comparator_tt_27c.yaml", WORKERS)
    return {row.name: row for row in rows}, prediction


def test_sized_design_at_room_temperature_meets_droop_and_recovery(room):
    rows, prediction = room
    assert [entry["point"] for entry in prediction] == ["tt_27C VIN 1.2 V", "tt_27C VIN 1.8 V"]
    assert rows["droop"].met and rows["recovery"].met


@pytest.mark.xfail(strict=True, reason="listed miss plan:case:room_temperature")
@pytest.mark.parametrize("name", ["opposite_margin", "event_count"])
def test_sized_design_at_room_temperature_keeps_the_margin_and_its_events(room, name):
    assert room[0][name].met

# the droop search's margin

class Search(solver.Solver):
    """The width search alone, on a droop that falls with the width at one point."""

    def __init__(self, droop_at_least, least=10):
        self.spec = spec.load(CASES / "dldo10m_tt_hot.yaml")
        self.droops, self.evaluations, self.least = {}, 0, least
        self.droop_at_least = droop_at_least
        self.points = [("ss", 125, 1.2)]
        self.asked = []

    def droop_at(self, fingers, point):
        return self.droop_at_least - 1e-3 * (fingers - self.least)

    def droop(self, fingers, points=None):
        points = tuple(points or self.points)
        self.asked.append((fingers, points))
        return max((self.droop_at(fingers, point), solver.point_name(point)) for point in points)


class TwoPoints(Search):
    """ss_hot droops most at the least width, and tt_hot, whose droop falls half as fast, binds from 14 fingers."""

    def __init__(self, droop_at_least, least=10):
        super().__init__(droop_at_least, least)
        self.points = [("ss", 125, 1.2), ("tt", 125, 1.8)]

    def droop_at(self, fingers, point):
        if point[0] == "tt":
            return self.droop_at_least - 2e-3 - 0.5e-3 * (fingers - self.least)
        return self.droop_at_least - 1e-3 * (fingers - self.least)


@pytest.mark.parametrize("step, moves", [(-1e-6, False), (1e-6, True)])
def test_width_search_keeps_the_least_width_just_inside_its_margin(step, moves):
    # the solver's 10% margin on the 180 mV droop row (Sizing, section "What it sizes")
    goal = 0.162
    search = Search(goal + step)
    fingers = search.choose_fingers(search.least)
    assert (fingers > search.least) == moves
    if moves:
        assert search.droop(fingers)[0] <= goal < search.droop(fingers - 1)[0]


def test_width_search_screens_at_the_binding_point_and_confirms_at_every_point():
    goal = 0.162
    search = Search(goal + 5.5e-3)
    fingers = search.choose_fingers(search.least)
    assert fingers == search.least + 6
    assert search.droop(fingers)[0] <= goal < search.droop(fingers - 1)[0]


def test_width_search_falls_back_to_every_point_where_another_one_binds():
    goal = 0.162
    search = TwoPoints(goal + 5.25e-3)
    # at ss_hot alone 16 fingers would do; tt_hot needs 17
    assert search.droop_at(16, ("ss", 125, 1.2)) <= goal < search.droop_at(16, ("tt", 125, 1.8))
    fingers = search.choose_fingers(search.least)
    assert fingers == 17
    assert search.droop(fingers)[0] <= goal < search.droop(fingers - 1)[0]
    assert any(len(points) == 1 for _, points in search.asked) and any(len(points) == 2 for _, points in search.asked)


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


def test_solver_judges_a_step_as_the_study_does(one_corner):
    from kealdosizer.sizing import study
    point = ("tt", 125, 1.8)
    control = solver.Solver(one_corner, ROOT / "tables", TABLE, 1).control(
        point, bleeder_width_um=4.0, bleeder_length_um=0.5, fine_packet_c=0.1e-12)
    job = (str(ROOT / "tables"), point, 64, 16, 0.35, 100e-12, control, (("full", 0.1e-3, 10e-3),), (1.0, 1.0))
    found = solver._run(job)["figures"]["full"]

    # the same sizes and control as a case of the coarse-law study
    chosen = solver.Solver(one_corner, ROOT / "tables", TABLE, 1).biases
    settings = {key: value for key, value in control.items()
                if key not in ("law", "comparator_delay_s", "comparator_delays", "high_comparator_delay_s",
                               "high_comparator_delays", "return_delays", "high_return_delays", "low_trip_v",
                               "high_trip_v")}
    settings.update(low_bias_a=chosen.low_a, high_bias_a=chosen.high_a)
    case = study.Case("solver", control["law"], settings, "measured", 640.0, 16)
    expected = study.run_one((case, point, study.STEPS[0], str(ROOT / "tables"), TABLE))
    for edge in ("rise", "fall"):
        assert found[edge] == pytest.approx(expected[edge], rel=1e-9), edge
    assert 0 < found["rise"]["recovery_s"] < 0.5 * 1e-6


def test_cc_units_of_the_sized_stage_by_hand(one_corner):
    from kealdosizer import kit
    from kealdosizer.devices import Tables
    from kealdosizer.sizing import loop
    tables = Tables(ROOT / "tables")
    locked = spec.load(ROOT / "specs" / "dldo10m.yaml")
    points = [(point.process, point.temperature_c, point.vin_v) for point in locked.corner_points]
    fingers, width = 118, 1180.0
    # the specification's 0.9 and the solver's allowance of 0.002 for the coupling bench
    goal = 0.902

    # C_C / (C_C + C_G) >= goal needs C_C >= goal / (1 - goal) C_G, with C_C = MIM + C_gd W + 971 fF of wiring
    needed = 0.0
    for process, temperature, vin in points:
        for load in (0.1e-3, 10e-3):
            vds = vin - 1.0
            leakage = tables.off_current_per_um(loop.POWER_DEVICE, process, temperature, 0.35, vds, width_um=10)
            vgs = 0.0 if leakage * width >= load else tables.vgs_for_current(
                loop.POWER_DEVICE, process, temperature, 0.35, load / width, vds, width_um=10)
            device = tables.point(loop.POWER_DEVICE, process, temperature, 0.35, vgs, vds, width_um=10)
            gate = (device["cgg_per_um"] - device["cgd_per_um"]) * width + 0.041e-12 * fingers / 64
            fixed = device["cgd_per_um"] * width + 0.971e-12
            area, offset = kit.mim_parameters({"tt": "nom", "ss": "high", "ff": "low"}[process])
            unit = area * (25 + offset) ** 2
            needed = max(needed, (goal / (1 - goal) * gate - fixed) / unit)
    # arrays of two columns or more, at most 2:1, give 18 and 20 units near the need, and not 19
    arrays = {rows * columns for columns in range(2, 9) for rows in range(1, 17) if columns <= 2 * rows <= 4 * columns}
    hand = min(count for count in arrays if count >= needed)
    assert 18 < needed <= 20 and hand == 20
    assert solver.least_units(tables, fingers, 0.35, points, [0.1e-3, 10e-3], 1.0, goal) == hand
    assert solver.Solver(locked, ROOT / "tables", TABLE, 1).units_for(fingers) == hand


# corner points that the tables must hold

VIN_1V4 = CASES / "dldo10m_vin_1v4.yaml"


def test_spec_beyond_the_comparator_table_names_its_key_and_the_command(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["size", "dldo10m", "--spec", str(VIN_1V4), "--accept-unmet", *solver.ROWS]) == 1
    err = capsys.readouterr().err
    assert err.startswith("kealdosizer: supply.vin_min_v: ") and "6 of the spec's corner points" in err
    assert "VIN 1.4 V at tt -40 C, tt 125 C, ss -40 C, ss 125 C, ff -40 C, ff 125 C" in err
    assert f"`kealdosizer characterise --spec {VIN_1V4}`" in err


def test_spec_served_once_its_points_are_in_the_table(tmp_path):
    # the 1.2 V points copied to 1.4 V stand in for a characterisation at 1.4 V
    text = TABLE.read_text()
    points = text.split("\npoints:\n  - ", 1)[1].split("\n  - ")
    copies = [point.replace("vin_v: 1.2\n", "vin_v: 1.4\n") for point in points if "vin_v: 1.2\n" in point]
    table = tmp_path / "ct_comparator.yaml"
    table.write_text(text.rstrip("\n") + "".join("\n  - " + copy.rstrip("\n") for copy in copies) + "\n")
    sized = solver.Solver(spec.load(VIN_1V4), ROOT / "tables", table, 1)
    control = sized.control(("ss", 125, 1.4))
    # the delays of VOUT leaving the deadzone, falling through VrefL and rising through VrefH
    assert control["comparator_delay_s"] == characterise.measured("ss", 125, 1.2, 20e6, TABLE, "low",
                                                                   sized.biases.low_a).falling_s
    assert control["high_comparator_delay_s"] == characterise.measured("ss", 125, 1.2, 20e6, TABLE, "high",
                                                                        sized.biases.high_a).rising_s


@pytest.mark.parametrize("old, new, key", [
    ("vin_max_v: 1.8", "vin_max_v: 1.81", "supply.vin_max_v"),
    ("process: [tt, ss, ff]", "process: [tt, ss, ff, sf]", r"corners.process\[3\]"),
    ("temperature_c: [-40, 125]", "temperature_c: [-40, 85]", r"corners.temperature_c\[1\]"),
    ("temperature_c: [-40, 125]", "temperature_c: [-40, 27]", "corners.temperature_c"),
])
def test_spec_beyond_the_device_tables_names_its_key(tmp_path, old, new, key):
    text = (ROOT / "specs" / "dldo10m.yaml").read_text()
    assert text.count(old) == 1
    edited = tmp_path / "dldo10m.yaml"
    edited.write_text(text.replace(old, new))
    with pytest.raises(solver.SolverError, match=f"^{key}: "):
        solver.Solver(spec.load(edited), ROOT / "tables", TABLE, 1)


@pytest.mark.parametrize("value, text", [(math.inf, "recovery: never at x (at most 500 ns); unmet"),
                                         (501e-9, "recovery: 501 ns at x (at most 500 ns, margin -0.2%); unmet"),
                                         (499e-9, "recovery: 499 ns at x (at most 500 ns, margin +0.2%); met")])
def test_row_lines_of_a_recovery(value, text):
    assert solver.row_line(solver.Row("recovery", value, 500e-9, "max", "x")) == text
