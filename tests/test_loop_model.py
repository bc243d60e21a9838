import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from kealdosizer import characterise, coupling
from kealdosizer.devices import TableError, Tables
from kealdosizer.sizing import loop

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "studies" / "loop_model"
WINDOW = 1e-6
START = 20e-9

CORNERS = {"tt_hot": ("tt", 125, 1.8), "ss_cold": ("ss", -40, 1.2)}
STEPS = [("valley", 0.1e-3, 10e-3), ("valley", 1e-3, 2e-3), ("replica", 0.1e-3, 10e-3), ("replica", 1e-3, 2e-3)]


@pytest.fixture(scope="module")
def tables():
    return Tables(ROOT / "tables")


def run_deck(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=STUDY, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?mi)^\s*error", log), log[-3000:]
    found = {}
    for match in re.finditer(r"result law (\S+) low (\S+) high (\S+) droop (\S+) highest (\S+) recovery (\S+)", log):
        law = "valley" if float(match[1]) == 1 else "replica"
        recovery = float(match[6])
        found[(law, round(float(match[2]), 7), round(float(match[3]), 7))] = (
            float(match[4]), float(match[5]), math.inf if recovery >= 1 else recovery)
    assert len(found) == len(STEPS), log[-3000:]
    return found


def model_figures(tables, corner, law, before, after):
    process, temperature, vin = CORNERS[corner]
    control = loop.Control(law=law, alpha=1.0)
    model = loop.Loop(tables, loop.Stage(process, temperature, vin), control)
    figures = loop.step_figures(model.simulate(loop.Load.step(before, after, START), WINDOW), control, START, WINDOW)
    return figures.droop_v, figures.highest_after_valley_v, figures.recovery_s


@pytest.fixture(scope="module")
def agreement(tables, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("loop_model")
    with ThreadPoolExecutor(max_workers=2) as pool:
        decks = {corner: pool.submit(run_deck, folder / corner, f"agreement_{corner}.sp") for corner in CORNERS}
        model = {(corner, *step): model_figures(tables, corner, *step) for corner in CORNERS for step in STEPS}
        simulated = {corner: future.result() for corner, future in decks.items()}
    return model, simulated


def agrees(model, simulated, vref=1.0):
    """Droop, the rise of the highest VOUT after the valley above Vref, and recovery, each within 10%."""
    droop = abs(model[0] / simulated[0] - 1) <= 0.10
    highest = abs((model[1] - vref) - (simulated[1] - vref)) <= max(0.10 * abs(simulated[1] - vref), 1e-3)
    if math.isinf(model[2]) or math.isinf(simulated[2]):
        recovery = math.isinf(model[2]) and math.isinf(simulated[2])
    else:
        recovery = abs(model[2] / simulated[2] - 1) <= 0.10
    return {"droop": droop, "highest": highest, "recovery": recovery}


# The law (b) response to the 1 to 2 mA step at tt_hot is a limit cycle (case S1). Both simulations show
# it, with droops 1% and highest VOUT 3% apart, but at the end of the window VOUT happens to lie inside
# the deadzone in the model and outside it in ngspice, so one recovers and the other never does.
CASES = [
    pytest.param(corner, *step, marks=pytest.mark.xfail(
        strict=True, reason="listed miss plan:case:loop_agreement_valley_tt_hot_1_to_2ma"))
    if (corner, step[0], step[1]) == ("tt_hot", "valley", 1e-3) else (corner, *step)
    for corner in CORNERS for step in STEPS
]


@pytest.mark.parametrize("corner, law, before, after", CASES)
def test_model_agrees_with_ngspice(agreement, corner, law, before, after):
    model, simulated = agreement
    found = model[(corner, law, before, after)]
    expected = simulated[corner][(law, round(before, 7), round(after, 7))]
    assert agrees(found, expected) == {"droop": True, "highest": True, "recovery": True}, (found, expected)


@pytest.mark.parametrize("model, simulated, verdict", [
    ((0.110, 1.05, 1e-7), (0.100, 1.05, 1e-7), {"droop": True, "highest": True, "recovery": True}),
    ((0.111, 1.05, 1e-7), (0.100, 1.05, 1e-7), {"droop": False, "highest": True, "recovery": True}),
    ((0.100, 1.0555, 1e-7), (0.100, 1.05, 1e-7), {"droop": True, "highest": False, "recovery": True}),
    ((0.100, 1.05, 1.11e-7), (0.100, 1.05, 1e-7), {"droop": True, "highest": True, "recovery": False}),
    ((0.100, 1.05, math.inf), (0.100, 1.05, 1e-7), {"droop": True, "highest": True, "recovery": False}),
    ((0.100, 1.05, math.inf), (0.100, 1.05, math.inf), {"droop": True, "highest": True, "recovery": True}),
])
def test_agreement_limits(model, simulated, verdict):
    assert agrees(model, simulated) == verdict


# cases of the design reviews, each a plain model run

def test_s1_valley_stop_crosses_vref_high_on_a_partial_step(tables):
    control = loop.Control(law="valley")
    model = loop.Loop(tables, loop.Stage("tt", 125, 1.8), control)
    trace = model.simulate(loop.Load.step(1e-3, 2e-3, START), 100e-9)
    figures = loop.step_figures(trace, control, START, 40e-9)
    assert figures.valley_v == pytest.approx(0.940, abs=0.005)
    assert trace.vout.max() > control.vref_high_v


def c2_run(tables, rail_stop):
    # slope branches of K 20 pF and small branches of 200 uA, as in case C2, with the bleeder and its clamp
    control = loop.Control(law="slope_branches", slope_capacitance_f=0.4e-12, slope_gain=50, small_current_a=200e-6,
                           rail_stop=rail_stop, bleeder_width_um=5, fine_packet_c=0.1e-12)
    model = loop.Loop(tables, loop.Stage("ss", -40, 1.2), control)
    trace = model.simulate(loop.Load.step(10e-3, 0.1e-3, START), 3e-6)
    return control, trace


def test_c2_without_the_rail_stop_g_winds_to_vin(tables):
    control, trace = c2_run(tables, rail_stop=False)
    assert trace.gate.max() > 1.2 - 0.01
    assert trace.vout[trace.time > 40e-9].min() < control.vref_low_v


@pytest.mark.xfail(strict=True, reason="listed miss plan:case:c2_rail_stop")
def test_c2_with_the_rail_stop_vout_stays_above_vref_low(tables):
    control, trace = c2_run(tables, rail_stop=True)
    assert trace.gate.max() < 1.2 - control.rail_margin_v + 0.005
    assert trace.vout[trace.time > 40e-9].min() >= control.vref_low_v


# hand calculations and a second calculation

def test_fine_packet_conserves_charge(tables):
    control = loop.Control(fine_packet_c=0.1e-12)
    model = loop.Loop(tables, loop.Stage("tt", 27, 1.8), control)
    simulation = loop.Simulation(model, loop.Load.step(1e-3, 1e-3), 1e-6, None, None)
    vout, gate = simulation.state[0], simulation.state[1]
    simulation.state[0] = vout + 1e-3
    simulation.fine_packet(100e-9)
    coupled, rest = model.capacitances(gate, vout + 1e-3)
    moved_out, moved_gate = simulation.state[0] - vout - 1e-3, simulation.state[1] - gate
    assert coupled * (moved_gate - moved_out) + rest * moved_gate == pytest.approx(0.1e-12)
    assert coupled * (moved_out - moved_gate) + 100e-12 * moved_out == pytest.approx(0, abs=1e-18)
    # about 1 mV on 100 pF, less what C_G holds back
    assert moved_out == pytest.approx(0.95e-3, abs=0.02e-3)


def test_model_coupling_matches_the_assertion(tables):
    stage = loop.Stage("ff", 125, 1.8)
    model = loop.Loop(tables, stage, loop.Control())
    gate, _ = model.operating_point(10e-3)
    extracted = coupling.Extracted((coupling.Finger(10, 0.35, 64),), (("G", "VOUT", 25, 25, 16),),
                                   {frozenset(("G", "VOUT")): 0.971e-12, frozenset(("G", "VIN")): 0.041e-12}, "model")
    point = coupling.assertion(tables, extracted, "ff", 125, "nom", 1.8, 10e-3, 1.0)
    assert gate == pytest.approx(point["gate_v"], abs=2e-3)
    assert model.efficiency(gate, 1.0) == pytest.approx(point["efficiency"], abs=1e-3)


def test_operating_point_carries_the_load(tables):
    model = loop.Loop(tables, loop.Stage("ss", -40, 1.2), loop.Control())
    gate, _ = model.operating_point(10e-3)
    assert model.m1_current(gate, 1.0) == pytest.approx(10e-3, rel=1e-4)
    # the first-cut M1 at ss_cold and VIN 1.2 V holds its gate near 0.15 V at 10 mA (design review N3)
    assert gate == pytest.approx(0.15, abs=0.01)


@pytest.mark.parametrize("law", ["reentry", "slope_stop", "slope_branches"])
def test_other_laws_run(tables, law):
    control = loop.Control(law=law)
    model = loop.Loop(tables, loop.Stage("tt", 125, 1.8), control)
    figures = loop.step_figures(model.simulate(loop.Load.step(0.1e-3, 10e-3, START), 300e-9), control, START, 300e-9)
    assert 0.02 < figures.droop_v < 0.5


# worst, least and greatest

@pytest.mark.parametrize("order", [(0.12, 0.19), (0.19, 0.12)])
def test_worst_droop_in_either_order(order):
    entries = [(f"point{index}", loop.StepFigures(value, 0, 0, 0, 0, 0, 0)) for index, value in enumerate(order)]
    assert loop.worst(entries, "droop_v")[1].droop_v == 0.19
    assert loop.worst(entries, "droop_v", largest=False)[1].droop_v == 0.12


def test_worst_of_nothing():
    with pytest.raises(loop.LoopError):
        loop.worst([], "droop_v")


def test_reversals_by_count():
    time = [index * 1e-9 for index in range(7)]
    assert loop.reversals(time, [1.0, 0.99, 0.98, 0.99, 0.98, 0.99, 0.99], 2e-3) == 3
    assert loop.reversals(time, [1.0, 0.99, 0.98, 0.9815, 0.98, 0.97, 0.97], 2e-3) == 0


# garbled inputs

def test_missing_table(tmp_path):
    shutil.copy(ROOT / "tables" / "sweep.yaml", tmp_path)
    with pytest.raises(TableError, match="missing"):
        loop.Loop(Tables(tmp_path), loop.Stage("tt", 27, 1.8), loop.Control())


@pytest.mark.parametrize("stage, control, match", [
    (dict(mim_f=-20e-12), {}, "mim_f"),
    (dict(wiring_output_f=-1e-15), {}, "wiring_output_f"),
    (dict(load_capacitance_f=0.0), {}, "load_capacitance_f"),
    ({}, dict(law="nokit"), "unknown coarse law"),
    ({}, dict(comparator_delay_s=0.0), "comparator_delay_s"),
    ({}, dict(vref_low_v=1.01), "VrefL"),
    ({}, dict(comparator_delays=((20e6, 3e-9), (5e6, 5e-9))), "rising slope"),
    ({}, dict(comparator_delays=((5e6, -1e-9), (20e6, 3e-9))), "both positive"),
    ({}, dict(law="slope_regulated", turn_off_delay_s=0.0), "detector delay"),
    ({}, dict(large_up_current_a=-1e-3), "large_up_current_a"),
])
def test_garbled_settings(tables, stage, control, match):
    with pytest.raises(loop.LoopError, match=match):
        loop.Loop(tables, loop.Stage("tt", 27, 1.8, **stage), loop.Control(**control))


def test_edge_time_of_zero(tables):
    model = loop.Loop(tables, loop.Stage("tt", 27, 1.8), loop.Control())
    with pytest.raises(loop.LoopError, match="positive edge time"):
        model.simulate(loop.Load.step(0.1e-3, 10e-3, START, edge_s=0.0), 100e-9)


def test_window_outside_the_trace(tables):
    control = loop.Control()
    model = loop.Loop(tables, loop.Stage("tt", 27, 1.8), control)
    trace = model.simulate(loop.Load.step(1e-3, 1e-3), 50e-9)
    with pytest.raises(loop.LoopError, match="outside the trace"):
        loop.step_figures(trace, control, START, 100e-9)


def test_two_runs_give_the_same_figures(tables):
    control = loop.Control()
    model = loop.Loop(tables, loop.Stage("ss", -40, 1.2), control)
    runs = [loop.step_figures(model.simulate(loop.Load.step(0.1e-3, 10e-3, START), 150e-9), control, START, 150e-9)
            for _ in range(2)]
    assert runs[0] == runs[1]


# the comparator delay follows the slope at the crossing

def test_delay_from_the_measured_slopes(tables):
    control = loop.measured_control("tt", 125, 1.8, table=ROOT / "tables" / "ct_comparator.yaml")
    slopes = dict(control.comparator_delays)
    assert sorted(slopes) == [5e6, 20e6, 50e6] and control.comparator_delay_s == slopes[20e6]
    simulation = loop.Simulation(loop.Loop(tables, loop.Stage("tt", 125, 1.8), control),
                                 loop.Load.step(1e-3, 1e-3), 1e-6, None, None)
    for slope, expected in [(20e6, slopes[20e6]), (1e6, slopes[5e6]), (100e6, slopes[50e6])]:
        simulation.derivatives = lambda time, state, slope=slope: [-slope, 0.0, 0.0, 0.0, 0.0]
        assert simulation.comparator_delay(0.0) == pytest.approx(expected)
    # halfway in log slope between 5 and 20 mV/ns lies 10 mV/ns
    simulation.derivatives = lambda time, state: [10e6, 0.0, 0.0, 0.0, 0.0]
    assert simulation.comparator_delay(0.0) == pytest.approx((slopes[5e6] + slopes[20e6]) / 2)


def test_start_outside_the_deadzone(tables):
    control = loop.Control(law="valley")
    model = loop.Loop(tables, loop.Stage("tt", 27, 1.8), control)
    trace = model.simulate(loop.Load.step(1e-3, 1e-3), 100e-9, vout_v=0.965)
    events = [(time, text) for time, text in trace.events if "down event" in text]
    assert events and events[0][0] == pytest.approx(control.comparator_delay_s)
    with pytest.raises(loop.LoopError, match="starting VOUT"):
        model.simulate(loop.Load.step(1e-3, 1e-3), 100e-9, vout_v=1.9)


@pytest.mark.parametrize("vout, accepted", [
    (-1e-3, False), (0.0, False), (1e-3, True), (1.799, True), (1.8, False), (1.801, False)])
def test_start_at_the_ends_of_the_input_range(tables, vout, accepted):
    model = loop.Loop(tables, loop.Stage("tt", 27, 1.8), loop.Control(law="valley"))
    if accepted:
        trace = model.simulate(loop.Load.step(1e-3, 1e-3), 10e-9, vout_v=vout)
        assert trace.vout[0] == vout
    else:
        with pytest.raises(loop.LoopError, match="starting VOUT .* must lie above 0 V and below VIN 1.8 V"):
            model.simulate(loop.Load.step(1e-3, 1e-3), 10e-9, vout_v=vout)


def test_rail_flag_from_the_m1_replica(tables):
    control = loop.Control(rail_current_a=10e-6)
    model = loop.Loop(tables, loop.Stage("ss", -40, 1.2), control)
    gate, bleeder = model.operating_point(1e-6)
    assert gate < 1.2 - control.rail_margin_v
    simulation = loop.Simulation(model, loop.Load.step(1e-6, 1e-6), 1e-6, (gate, bleeder), None)
    assert simulation.rail and simulation.rail_current and not simulation.rail_gate
    simulation = loop.Simulation(model, loop.Load.step(1e-6, 1e-6), 1e-6, model.operating_point(100e-6), None)
    assert not simulation.rail


def test_replica_branch_stops_at_the_valley(tables):
    control = loop.Control(law="replica_valley", alpha=0.3, large_current_a=20e-3)
    model = loop.Loop(tables, loop.Stage("tt", 125, 1.8), control)
    trace = model.simulate(loop.Load.step(1e-3, 2e-3, START), 300e-9)
    stops = [time for time, text in trace.events if text == "large down branch stopped"]
    figures = loop.step_figures(trace, control, START, 300e-9)
    assert stops and stops[0] == pytest.approx(figures.valley_s, abs=0.2e-9)


def test_regulated_branch_stops_once_m1_carries_the_load(tables):
    control = loop.Control(law="slope_regulated", large_current_a=10e-3, turn_off_delay_s=0.1e-9,
                           regulation_band_v_per_s=0.5e6)
    model = loop.Loop(tables, loop.Stage("tt", 125, 1.8), control)
    trace = model.simulate(loop.Load.step(1e-3, 2e-3, START), 300e-9)
    stops = [time for time, text in trace.events if text == "slope stop"]
    assert stops
    index = int(np.searchsorted(trace.time, stops[0]))
    # the detector judges M1 against the load within the band and the branch's share error
    assert trace.m1_current[index] == pytest.approx(trace.load[index], abs=0.3e-3)


@pytest.mark.parametrize("low, high", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_each_bound_decides_with_its_own_delay(tables, low, high):
    control = loop.Control(law="valley", comparator_delay_s=low, high_comparator_delay_s=high)
    model = loop.Loop(tables, loop.Stage("tt", 27, 1.8), control)
    below = model.simulate(loop.Load.step(1e-3, 1e-3), 20e-9, vout_v=0.965)
    above = model.simulate(loop.Load.step(1e-3, 1e-3), 20e-9, vout_v=1.035)
    assert next(time for time, text in below.events if "down event" in text) == pytest.approx(low)
    assert next(time for time, text in above.events if "up event" in text) == pytest.approx(high)


@pytest.mark.parametrize("low, high", [(-4e-3, 2e-3), (2e-3, -4e-3)])
def test_each_comparator_decides_at_its_own_threshold(tables, low, high):
    control = loop.Control(law="valley", comparator_delay_s=1e-9, low_trip_v=low, high_trip_v=high)
    model = loop.Loop(tables, loop.Stage("tt", 27, 1.8), control)
    # VOUT starts just inside each bound and a fixed load moves it out at a steady slope
    below = model.simulate(loop.Load.step(1e-3, 3e-3, 0.0, edge_s=1e-12), 200e-9)
    above = model.simulate(loop.Load.step(1e-3, 0.1e-3, 0.0, edge_s=1e-12), 200e-9)
    falling = next(time for time, text in below.events if "down event" in text) - 1e-9
    rising = next(time for time, text in above.events if "up event" in text) - 1e-9
    assert np.interp(falling, below.time, below.vout) == pytest.approx(0.975 + low, abs=0.1e-3)
    assert np.interp(rising, above.time, above.vout) == pytest.approx(1.025 + high, abs=0.1e-3)


@pytest.mark.parametrize("trip", [dict(low_trip_v=0.03), dict(high_trip_v=-0.03), dict(low_trip_v=math.nan)])
def test_thresholds_across_vref_refused(tables, trip):
    with pytest.raises(loop.LoopError, match="thresholds"):
        loop.Loop(tables, loop.Stage("tt", 27, 1.8), loop.Control(**trip))


def test_measured_thresholds_lie_at_the_trip_moved_out_by_the_largest_shift(tables):
    table = ROOT / "tables" / "ct_comparator.yaml"
    control = loop.measured_control("tt", 125, 1.8, table=table, low_bias_a=250e-9, high_bias_a=56.25e-9)
    low = characterise.measured("tt", 125, 1.8, 20e6, table, "low", 250e-9).trip_v
    high = characterise.measured("tt", 125, 1.8, 20e6, table, "high", 56.25e-9).trip_v
    assert control.low_trip_v == low - characterise.threshold_shift(table, "low")
    assert control.high_trip_v == high + characterise.threshold_shift(table, "high")
    shifts = [entry["shift_v"] for entry in characterise.read_table(table)[1]["threshold"]]
    assert max(characterise.threshold_shift(table, bound) for bound in characterise.BOUNDS) == \
        max(abs(shift) for shift in shifts)


def test_a_point_without_a_trip_is_refused(tmp_path):
    table = tmp_path / "ct_comparator.yaml"
    table.write_text(re.sub(r"\n    trip_v: \S+", "", (ROOT / "tables" / "ct_comparator.yaml").read_text()))
    with pytest.raises(loop.LoopError, match="no trip of each bound"):
        loop.measured_control("tt", 125, 1.8, table=table, low_bias_a=250e-9, high_bias_a=56.25e-9)


def test_high_delays_refused_when_garbled(tables):
    with pytest.raises(loop.LoopError, match="high_comparator_delays"):
        loop.Loop(tables, loop.Stage("tt", 27, 1.8), loop.Control(high_comparator_delays=((20e6, -1e-9),)))
    with pytest.raises(loop.LoopError, match="high_comparator_delay_s"):
        loop.Loop(tables, loop.Stage("tt", 27, 1.8), loop.Control(high_comparator_delay_s=0.0))


@pytest.mark.parametrize("back", [2e-9, 5e-9])
def test_coming_back_into_the_deadzone_takes_the_return_delay(tables, back):
    control = loop.Control(law="valley", comparator_delay_s=1e-9, return_delays=((20e6, back),))
    model = loop.Loop(tables, loop.Stage("tt", 27, 1.8), control)
    trace = model.simulate(loop.Load.step(1e-3, 1e-3), 100e-9, vout_v=0.965)
    started = next(time for time, text in trace.events if "down event" in text)
    ended = next(time for time, text in trace.events if text == "down event ended")
    rising = np.nonzero((trace.vout[:-1] < control.vref_low_v) & (trace.vout[1:] >= control.vref_low_v))[0][0]
    crossed = np.interp(control.vref_low_v, trace.vout[rising:rising + 2], trace.time[rising:rising + 2])
    assert started == pytest.approx(1e-9)
    assert ended - crossed == pytest.approx(back, abs=0.05e-9)


# tests that reach zero together

def ramp(slope=2e8):
    """A piece whose last step runs VOUT up a straight ramp from 0.9 V, stopping at 1 ns."""
    times = np.array([0.0, 0.5e-9, 1e-9])
    states = np.zeros((5, 3))
    states[0] = 0.9 + slope * times
    return loop.Piece(times, states, 1, [[1e-9], []])


def rising(level, name):
    def test(time, state):
        return state[0] - level
    test.direction, test.kind = 1, name
    return test


@pytest.mark.parametrize("offset", [-0.5e-12, 0.0, 0.5e-12])
def test_a_test_that_crosses_with_the_stopping_one_acts_whatever_the_sign_of_its_residual(offset):
    piece = ramp()
    level = float(piece.y[0, -1])
    stopping, other = rising(level, "stopping"), rising(level + 2e8 * offset, "other")
    assert [test.kind for test in loop.reached([stopping, other], piece)] == ["stopping", "other"]
    assert [test.kind for test in loop.reached([other, stopping], piece)] == ["other", "stopping"]


@pytest.mark.parametrize("offset", [-1.5 * loop.COINCIDENCE_S, 1.5 * loop.COINCIDENCE_S])
def test_a_test_just_past_the_coincidence_time_does_not_act(offset):
    piece = ramp()
    level = float(piece.y[0, -1])
    later = rising(level - 2e8 * offset, "other")
    found = [test.kind for test in loop.reached([rising(level, "stopping"), later], piece)]
    # one that crossed earlier than the stop within the last step would have stopped the integrator itself
    assert found == (["stopping"] if offset < 0 else ["stopping", "other"])


def test_a_test_already_past_zero_before_the_last_step_does_not_act_again():
    piece = ramp()
    passed = rising(0.85, "passed")
    assert [test.kind for test in loop.reached([rising(float(piece.y[0, -1]), "stopping"), passed], piece)] == \
        ["stopping"]


# The CT comparator at tt_hot, VIN 1.8 V as the fourth review traced it, VrefL at 250 nA and VrefH at 56.25 nA
# before the second stage was auto-zeroed: (slope, delay) of VOUT leaving the deadzone and coming back through
# each bound, and the thresholds moved outward by that table's largest shifts. The trace does not follow the
# table, so that it keeps the coincident events it was chosen for.
FOURTH_REVIEW_COMPARATORS = dict(
    comparator_delay_s=0.978e-9, comparator_delays=((5e6, 1.367e-9), (20e6, 0.978e-9), (50e6, 0.7648e-9)),
    return_delays=((5e6, 1.76e-9), (20e6, 1.542e-9), (50e6, 1.491e-9)),
    high_comparator_delay_s=14.65e-9, high_comparator_delays=((5e6, 15.17e-9), (20e6, 14.65e-9), (50e6, 14.35e-9)),
    high_return_delays=((5e6, 3.171e-9), (20e6, 2.128e-9), (50e6, 1.566e-9)),
    low_trip_v=-0.246e-3, high_trip_v=0.2199e-3)


def traced_fall(tables):
    """The fall of the full step at tt_hot, VIN 1.8 V, on the sizes of the fourth review's trace."""
    from kealdosizer.sizing import solver, study
    point = ("tt", 125, 1.8)
    control = loop.Control(**FOURTH_REVIEW_COMPARATORS, **dict(solver.CHOSEN_LAW, large_current_a=10e-3,
                                                               bleeder_width_um=6.0, bleeder_length_um=0.5,
                                                               fine_packet_c=0.1e-12))
    model = loop.Loop(tables, solver.stage_for(point, 118, 20, 0.35, 100e-12), control)
    back = study.STEP_START_S + study.WINDOW_S
    trace = model.simulate(loop.Load.step(0.1e-3, 10e-3, study.STEP_START_S, back_s=back), back + study.WINDOW_S)
    return trace, study.edge_figures(trace, control, back, 1), control


def test_small_restart_and_clamp_charge_act_at_one_instant(tables):
    trace, figures, control = traced_fall(tables)
    # small_time_s and clamp_time_s are equal, so the two tests are one function of the state
    assert control.small_time_s == control.clamp_time_s
    charges = [time for time, text in trace.events if text == "clamp charging B"]
    restarts = [time - control.turn_off_delay_s for time, text in trace.events if text == "small up branch running"]
    together = [time for time in charges if any(abs(time - restart) < 1e-12 for restart in restarts)]
    assert len(together) >= 2
    assert figures["recovery_s"] == pytest.approx(291.4e-9, abs=1e-9)


@pytest.mark.parametrize("changes", [
    {"RELATIVE_TOLERANCE": loop.RELATIVE_TOLERANCE / 10, "ABSOLUTE_TOLERANCE": loop.ABSOLUTE_TOLERANCE / 10},
    {"SLOPE_TOLERANCE_V_PER_S": 0.0}])
def test_traced_recovery_holds_with_tighter_tolerances(tables, monkeypatch, changes):
    reference = traced_fall(tables)[1]
    for name, value in changes.items():
        monkeypatch.setattr(loop, name, value)
    figures = traced_fall(tables)[1]
    assert figures["recovery_s"] == pytest.approx(reference["recovery_s"], abs=1e-9)
    assert figures["opposite_margin_v"] == pytest.approx(reference["opposite_margin_v"], abs=0.5e-3)
    assert figures["coarse_events"] == reference["coarse_events"] == 1


def test_kernel_integrates_one_piece_as_solve_ivp_does(tables):
    from scipy.integrate import solve_ivp
    from kealdosizer.sizing import solver
    point = ("tt", 125, 1.8)
    control = loop.Control(**dict(solver.CHOSEN_LAW, large_current_a=10e-3, bleeder_width_um=6.0,
                                  bleeder_length_um=0.5))
    model = loop.Loop(tables, solver.stage_for(point, 118, 20, 0.35, 100e-12), control)
    simulation = loop.Simulation(model, loop.Load.step(0.1e-3, 10e-3, START), 1e-6, None, None)
    tests = simulation.event_functions()
    piece = simulation.integrate(0.0, 100e-9, tests)

    # the same piece through scipy, on the kernel's right-hand side and tests
    for test in tests:
        test.terminal = True
    reference = solve_ivp(simulation.derivatives, (0.0, 100e-9), simulation.state, method="RK45", events=tests,
                          rtol=loop.RELATIVE_TOLERANCE, atol=loop.ABSOLUTE_TOLERANCE, max_step=loop.MAX_STEP_S)
    assert reference.status == piece.status == 1
    fired = [index for index, found in enumerate(reference.t_events) if len(found)]
    # G starts within the rail margin at 0.1 mA and leaves it as the step pulls it down
    assert fired == [index for index, found in enumerate(piece.t_events) if len(found)]
    assert [tests[index].kind for index in fired] == [("rail", ("gate", False))]
    assert len(piece.t) == len(reference.t)
    assert piece.t == pytest.approx(reference.t, rel=1e-12, abs=1e-21)
    assert piece.y == pytest.approx(reference.y, rel=1e-9, abs=1e-12)


def test_kernel_runs_a_whole_step_as_solve_ivp_does(tables, monkeypatch):
    from scipy.integrate import solve_ivp
    from kealdosizer.sizing import study
    trace, kernel_fall, control = traced_fall(tables)
    kernel_rise = study.edge_figures(trace, control, study.STEP_START_S, -1)

    def through_scipy(simulation, start, end, functions):
        for test in functions:
            test.terminal = True
        found = solve_ivp(simulation.derivatives, (start, end), simulation.state, method="RK45",
                          events=functions or None, rtol=loop.RELATIVE_TOLERANCE, atol=loop.ABSOLUTE_TOLERANCE,
                          max_step=loop.MAX_STEP_S)
        return loop.Piece(found.t, found.y, found.status, list(found.t_events or []))

    monkeypatch.setattr(loop.Simulation, "integrate", through_scipy)
    trace, scipy_fall, _ = traced_fall(tables)
    scipy_rise = study.edge_figures(trace, control, study.STEP_START_S, -1)
    for ours, theirs in ((kernel_rise, scipy_rise), (kernel_fall, scipy_fall)):
        assert ours["coarse_events"] == theirs["coarse_events"]
        for name in ("droop_v", "extreme_v", "opposite_margin_v"):
            assert ours[name] == pytest.approx(theirs[name], abs=1e-6), name
        assert ours["recovery_s"] == pytest.approx(theirs["recovery_s"], abs=0.01e-9)


def test_a_piece_that_fails_to_integrate_stops_the_run(tables, monkeypatch):
    model = loop.Loop(tables, loop.Stage("tt", 27, 1.8), loop.Control())
    monkeypatch.setattr(loop.Simulation, "integrate",
                        lambda simulation, start, end, functions: loop.Piece(np.array([start]), np.zeros((5, 1)), -1,
                                                                             [[] for _ in functions]))
    with pytest.raises(loop.LoopError, match="integration failed at 0 s"):
        model.simulate(loop.Load.step(1e-3, 1e-3), 10e-9)


def test_device_models_are_kept_for_each_table_and_size(tables):
    table = tables.table(loop.POWER_DEVICE, "tt", 27, 10)
    first = loop.device_model(table, 0.35, 1180.0)
    assert loop.device_model(table, 0.35, 1180.0) is first
    assert loop.device_model(table, 0.35, 1170.0) is not first
    other = tables.table(loop.POWER_DEVICE, "ss", 27, 10)
    assert loop.device_model(other, 0.35, 1180.0) is not first
    assert loop.device_model(table, 0.35, 1180.0).current(1.0, 0.8) == loop.DeviceModel(table, 0.35, 1180.0).current(
        1.0, 0.8)
