import json
import math
import os
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from kealdosizer import coupling, spec
from kealdosizer.devices import Tables
from kealdosizer.sizing import biases, loop, study

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tables" / "ct_comparator.yaml"
LIMITS = {"droop_max_v": 0.180, "recovery_max_s": 500e-9}
SS_COLD_LOW = ("ss", -40.0, 1.2)
TT_HOT_HIGH = ("tt", 125.0, 1.8)


@pytest.fixture(scope="module")
def tables():
    return Tables(ROOT / "tables")


@pytest.fixture(scope="module")
def chosen():
    # with the comparator biases that the study and the solver choose from the measured tables
    least = 11
    design = spec.load(ROOT / "specs" / "dldo10m.yaml")
    points = [(point.process, point.temperature_c, point.vin_v) for point in design.corner_points]
    found = biases.choose(TABLE, points, design.quiescent.max_a)
    case = next(case for case in study.cases(least) if case.name == study.CHOSEN)
    return study.with_control(case, case.name, low_bias_a=found.low_a, high_bias_a=found.high_a)


# the chosen law on every full and partial step

@pytest.fixture(scope="module")
def margin_runs(chosen):
    runs = study.run([chosen], [SS_COLD_LOW, TT_HOT_HIGH], ROOT / "tables", TABLE, min(8, os.cpu_count() or 1))
    return {(tuple(result["point"]), result["step"]): result for result in runs["results"]}


# The fall from 1 to 0.1 mA at ss_cold, VIN 1.2 V undershoots through VrefL (plan:case:coarse_law_falls).
MARGIN_MISSES = {(SS_COLD_LOW, "0.1_to_1", "fall")}
MARGIN_CASES = [
    pytest.param(point, step, edge, marks=pytest.mark.xfail(
        strict=True, reason="listed miss plan:case:coarse_law_falls")
        if (point, step, edge) in MARGIN_MISSES else ())
    for point in (SS_COLD_LOW, TT_HOT_HIGH) for step, _, _ in study.STEPS for edge in ("rise", "fall")
]


@pytest.mark.parametrize("point,step,edge", MARGIN_CASES)
def test_chosen_law_keeps_the_opposite_bound_margin(margin_runs, point, step, edge):
    result = margin_runs[(point, step)]
    assert "error" not in result, result.get("error")
    assert result[edge]["opposite_margin_v"] > 0


# design review R6 and N2: a disturbed start at 10 uA

@pytest.mark.parametrize("point", [("tt", -40, 1.2), ("tt", 125, 1.8)])
def test_no_limit_cycle_at_the_least_load(tables, chosen, point):
    found = study.disturbed_start(tables, chosen, point, table=TABLE)
    assert found["exits"] == 0, found
    assert found["events"] >= 1 and found["subvt_set_in_every_event"]


def test_m1_leaks_more_than_the_least_load_at_tt_hot(tables, chosen):
    model = loop.Loop(tables, study.stage_for(chosen, TT_HOT_HIGH), study.control_for(chosen, TT_HOT_HIGH, TABLE))
    leakage = model.m1_current(1.8, 1.0)
    assert 25e-6 < leakage < 60e-6
    assert model.operating_point(10e-6)[0] == 1.8


def test_tied_off_detector_cycles_at_the_least_load_at_ss_hot(tables, chosen):
    fault = replace(chosen, control=dict(chosen.control, subvt=False))
    found = study.disturbed_start(tables, fault, ("ss", 125, 1.2), table=TABLE)
    assert found["exits"] >= 2 and not found["subvt_set_in_every_event"]


# design review R9: the bleeder after 10 to 0.1 mA at ff_hot, VIN 1.8 V

def test_bleeder_brings_vout_back_after_the_fall_at_ff_hot(tables, chosen):
    point = ("ff", 125, 1.8)
    control = study.control_for(chosen, point, TABLE)
    model = loop.Loop(tables, study.stage_for(chosen, point), control)
    assert 150e-6 < model.m1_current(1.8, 1.0) < 250e-6
    start = 20e-9
    trace = model.simulate(loop.Load.step(10e-3, 0.1e-3, start), start + study.WINDOW_S)
    figures = loop.step_figures(trace, control, start, start + study.WINDOW_S, direction=1)
    assert figures.droop_v > 0.025
    assert math.isfinite(figures.recovery_s)
    assert trace.bleeder_gate.max() > control.park_v + 0.1


# the study's own measurements

def edge(droop=0.1, margin=0.01, recovery=100e-9, reversals=1):
    return {"droop_v": droop, "extreme_v": 1 - droop, "opposite_margin_v": margin, "recovery_s": recovery,
            "reversals": reversals}


def result(point, step="0.1_to_10", rise=None, fall=None, case="x"):
    return {"case": case, "point": list(point), "step": step, "rise": rise or edge(), "fall": fall or edge(),
            "cpu_s": 1.0}


@pytest.mark.parametrize("first,second", [(0.1801, 0.1799), (0.1799, 0.1801)])
def test_summary_takes_the_worst_droop_in_either_order(first, second):
    results = [result(SS_COLD_LOW, rise=edge(droop=first)), result(TT_HOT_HIGH, rise=edge(droop=second))]
    summary = study.summarise(results, "x", LIMITS)
    assert summary["droop"]["value"] == 0.1801
    assert summary["droop"]["point"] == study.point_name(SS_COLD_LOW if first > second else TT_HOT_HIGH)
    assert not summary["droop_meets"]


def test_droop_just_inside_the_limit_meets():
    summary = study.summarise([result(SS_COLD_LOW, rise=edge(droop=0.1799))], "x", LIMITS)
    assert summary["droop_meets"]


@pytest.mark.parametrize("first,second", [(-1e-4, 1e-4), (1e-4, -1e-4)])
def test_summary_takes_the_least_margin_in_either_order(first, second):
    results = [result(SS_COLD_LOW, step="1_to_2", fall=edge(margin=first)),
               result(TT_HOT_HIGH, step="5_to_10", rise=edge(margin=second))]
    summary = study.summarise(results, "x", LIMITS)
    assert summary["margin"]["value"] == -1e-4
    assert summary["margin"]["edge"] == ("fall" if first < second else "rise")
    assert not summary["margin_meets"]


def test_margin_just_above_zero_meets():
    assert study.summarise([result(SS_COLD_LOW, rise=edge(margin=1e-4), fall=edge(margin=1e-4))], "x",
                           LIMITS)["margin_meets"]


@pytest.mark.parametrize("first,second", [(501e-9, 499e-9), (499e-9, math.inf)])
def test_summary_takes_the_longest_recovery(first, second):
    results = [result(SS_COLD_LOW, rise=edge(recovery=first)), result(TT_HOT_HIGH, rise=edge(recovery=second))]
    summary = study.summarise(results, "x", LIMITS)
    assert summary["recovery"]["value"] == max(first, second)
    assert not summary["recovery_meets"]


def test_a_run_that_failed_fails_every_row():
    failed = {"case": "x", "point": list(TT_HOT_HIGH), "step": "0.1_to_10", "error": "chatters", "cpu_s": 1.0}
    summary = study.summarise([result(SS_COLD_LOW), failed], "x", LIMITS)
    assert summary["errors"] and not summary["droop_meets"] and not summary["margin_meets"]


def test_a_case_without_results_fails():
    with pytest.raises(study.StudyError):
        study.summarise([result(SS_COLD_LOW, case="y")], "x", LIMITS)


def test_a_garbled_or_truncated_report_fails(tmp_path):
    report = tmp_path / "study.json"
    study.write({"results": [result(SS_COLD_LOW, rise=edge(recovery=math.inf))]}, report)
    assert math.isinf(study.read(report)["results"][0]["rise"]["recovery_s"])
    report.write_text(report.read_text()[:40])
    with pytest.raises(study.StudyError):
        study.read(report)
    report.write_text(json.dumps({"runs": []}))
    with pytest.raises(study.StudyError):
        study.read(report)
    with pytest.raises(study.StudyError):
        study.read(tmp_path / "missing.json")


def test_exits_are_counted_once_each():
    low, high = 0.975, 1.025
    assert study.count_exits(np.array([1.0, 0.97, 0.96, 1.0, 1.03, 1.0]), low, high) == 2
    assert study.count_exits(np.array([0.96, 0.97, 1.0]), low, high) == 1
    assert study.count_exits(np.array([1.0, 0.976, 1.024]), low, high) == 0
    with pytest.raises(study.StudyError):
        study.count_exits(np.array([]), low, high)


def test_least_mim_units_by_the_coupling_assertion(tables):
    # the assertion reads the same tables by another path, with the power stage's extracted wiring
    points = [(process, temperature, 1.8) for process in ("tt", "ss", "ff") for temperature in (-40, 125)]
    least = study.least_mim_units(tables, points, 0.9)
    extracted = coupling.Extracted((coupling.Finger(10, 0.35, 64),), (("G", "VOUT", 25, 25, least - 1),),
                                   {frozenset(("G", "VOUT")): 0.971e-12, frozenset(("G", "VIN")): 0.041e-12}, "model")
    below = coupling.assertion(tables, extracted, "ff", 125, "low", 1.8, 10e-3, 1.0)["efficiency"]
    extracted = coupling.Extracted((coupling.Finger(10, 0.35, 64),), (("G", "VOUT", 25, 25, least),),
                                   extracted.wiring, "model")
    at = coupling.assertion(tables, extracted, "ff", 125, "low", 1.8, 10e-3, 1.0)["efficiency"]
    assert below < 0.9 <= at
    with pytest.raises(study.StudyError):
        study.least_mim_units(tables, points, 0.999, most=20)


def test_gate_voltage_at_10ma_rises_with_width(tables):
    narrow = study.gate_voltage(tables, ("ss", 125, 1.2), 640.0)
    wide = study.gate_voltage(tables, ("ss", 125, 1.2), 1000.0)
    assert narrow == pytest.approx(0.18, abs=0.01) and wide > narrow + 0.15


def test_droop_grows_with_the_comparator_delay(tables, chosen):
    # a slope crossing at the boundary of an integration piece was once missed here, at 1 ns
    point = ("ff", -40, 1.2)
    droops = []
    for delay in (0.5e-9, 1e-9, 1.5e-9):
        case = replace(chosen, delay=delay)
        control = study.control_for(case, point, TABLE)
        model = loop.Loop(tables, study.stage_for(case, point), control)
        trace = model.simulate(loop.Load.step(0.1e-3, 10e-3, 20e-9), 300e-9)
        droops.append(loop.step_figures(trace, control, 20e-9, 300e-9).droop_v)
    assert droops[0] < droops[1] < droops[2]
    assert droops[1] == pytest.approx(0.104, abs=0.01)


def test_results_page_from_a_small_report():
    results = [result(SS_COLD_LOW), result(TT_HOT_HIGH, rise=edge(droop=0.25))]
    report = {
        "cases": [{"name": "x", "description": "valley, delay 2 ns"}],
        "summaries": [study.summarise(results, "x", LIMITS)],
        "results": results,
        "steady": [{"case": "x", "point": list(TT_HOT_HIGH), "exits": 0, "lowest_v": 0.99, "highest_v": 1.01,
                    "subvt_set_in_every_event": True, "cpu_s": 1.0},
                   {"case": "x", "point": list(SS_COLD_LOW), "error": "chatters", "cpu_s": 1.0}],
        "least_mim_units": 11, "least_mim_units_wide": 16, "coupling": {"11": 0.905}, "coupling_wide": {"16": 0.903},
        "gate_voltage_10ma": {"640.0": {"ss_cold VIN 1.2 V": 0.15}},
        "workers": 1, "cpu_s": 4.0, "wall_s": 4.0,
    }
    page = study.markdown(report)
    assert page.splitlines()[0].startswith("<!-- Generated by `make study`")
    assert "| x | valley, delay 2 ns | 250.0 mV (tt_hot VIN 1.8 V) |" in page
    assert "failed: chatters" in page


def test_study_refuses_another_design():
    from kealdosizer import cli
    assert cli.main(["study", "nodesign"]) == 1


# the cases carry what their names state

# what each law's names give first, and the settings that a law's cases share without naming them
HEADS = {"reentry": ("large_current_a",), "valley": ("large_current_a",), "slope_stop": ("large_current_a",),
         "replica": ("alpha",), "replica_valley": ("alpha",), "slope_branches": ("slope_gain_f", "slope_idle_a"),
         "slope_regulated": ("large_current_a",)}
UNNAMED = {"replica_valley": {"large_current_a": 20e-3},
           "slope_regulated": {"regulation_band_v_per_s": 0.5e6, "turn_off_delay_s": 0.1e-9}}
PREFIXES = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def figure(name, text, prefixed=True):
    found = re.fullmatch(r"(\d+(?:\.\d+)?)([pnum]?)", text)
    if not found or bool(found.group(2)) != prefixed:
        pytest.fail(f"{name}: cannot read {text!r}")
    return float(found.group(1)) * PREFIXES.get(found.group(2), 1.0)


def named_settings(name, least_units, least_units_wide):
    """The law, control, delay, M1 width and C_C units that a case's name states, over the study's defaults."""
    letters = {}
    for law, description in loop.LAWS.items():
        letter = re.search(r"\(law (\w)\)$", description)
        if not letter:
            pytest.fail(f"loop.LAWS gives {law} no letter")
        letters[letter.group(1)] = law
    letter, *parts = name.split("_")
    if letter not in letters or len(parts) < len(HEADS[letters[letter]]):
        pytest.fail(f"{name}: no law {letter!r} in loop.LAWS, or too few parts for it")
    law = letters[letter]
    head = HEADS[law]
    control = dict(UNNAMED.get(law, {}))
    for key, text in zip(head, parts):
        control[key] = figure(name, text, prefixed=key != "alpha")
    # e names the slope branches by K, the sense capacitance times the mirror gain
    if "slope_gain_f" in control:
        control["slope_capacitance_f"] = control.pop("slope_gain_f") / loop.Control().slope_gain

    settings = {"delay": "measured", "m1_width_um": 640.0, "mim_units": 16}
    rest = parts[len(head):]
    if len(rest) % 2:
        pytest.fail(f"{name}: {rest[-1]!r} has no value")
    for key, text in zip(rest[::2], rest[1::2]):
        if key == "up":
            control["large_up_current_a"] = figure(name, text)
        elif key == "lag":
            control["turn_off_delay_s"] = figure(name, text)
        elif key == "band":
            control["regulation_band_v_per_s"] = figure(name, text, prefixed=False) * 1e6
        elif key == "delay":
            settings["delay"] = figure(name, text)
        elif key == "m1":
            settings["m1_width_um"] = figure(name, text, prefixed=False)
        elif key == "cc" and text == "least":
            settings["mim_units"] = "least"
        elif key == "cc":
            # C_C named by its nominal capacitance
            settings["mim_units"] = round(figure(name, text) / study.mim_farad(1, "tt"))
        else:
            pytest.fail(f"{name}: no setting {key!r}")

    if settings["mim_units"] == "least":
        settings["mim_units"] = {640.0: least_units, 1000.0: least_units_wide}.get(settings["m1_width_um"])
        if settings["mim_units"] is None:
            pytest.fail(f"{name}: the study finds no least C_C for M1 of {settings['m1_width_um']:g} um")
    return law, control, settings


@pytest.mark.parametrize("least_units, least_units_wide", [(11, 13), (13, 11)])
def test_every_case_carries_the_settings_its_name_states(least_units, least_units_wide):
    cases = study.cases(least_units, least_units_wide)
    assert len(cases) >= 2 * len(loop.LAWS)
    for case in cases:
        law, control, settings = named_settings(case.name, least_units, least_units_wide)
        delay = settings["delay"] if settings["delay"] == "measured" else pytest.approx(settings["delay"])
        assert (case.law, case.delay, case.m1_width_um, case.mim_units) == \
            (law, delay, settings["m1_width_um"], settings["mim_units"]), case.name
        assert case.control == pytest.approx(control, rel=1e-9), case.name


def test_cc_24p_is_19_units():
    assert named_settings("g_10m_cc_24p", 11, 13)[2]["mim_units"] == 19


@pytest.mark.parametrize("name", ["h_3m", "g", "g_10m_up", "g_10m_slew_2", "g_10m_delay_1x", "d_0.1m", "a_3",
                                  "g_10m_m1_800_cc_least", "e_60p"])
def test_a_name_with_parts_the_parser_does_not_know_fails(name):
    with pytest.raises(pytest.fail.Exception):
        named_settings(name, 11, 13)


@pytest.mark.parametrize("point, name", [(("tt", 125.0, 1.8), "tt_hot VIN 1.8 V"), (("ss", -40, 1.2), "ss_cold VIN 1.2 V"),
                                         (("tt", 27, 1.8), "tt_27C VIN 1.8 V"), (("ff", 85, 1.4), "ff_85C VIN 1.4 V")])
def test_points_named_by_their_temperature(point, name):
    assert study.point_name(point) == name
