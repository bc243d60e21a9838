import dataclasses
import re
from pathlib import Path

import pytest

from kealdosizer import characterise, hand, netlist
from kealdosizer.devices import TableError, Tables
from kealdosizer.sizing import comparator, loop

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def tables():
    return Tables(ROOT / "tables")


@pytest.fixture(scope="module")
def sizes(tables):
    return comparator.size(tables, "low")


@pytest.fixture(scope="module")
def high(tables):
    return comparator.size(tables, "high")


# sizing from the tables

@pytest.mark.parametrize("bound", comparator.BOUNDS)
def test_sizes_come_from_the_tables(tables, bound):
    sizes = comparator.size(tables, bound)
    # N1 and P1 carry the stage current at their gm/ID targets at the sizing corner
    for device, width, length, target in (
        (comparator.INPUT_DEVICE, sizes.input_width_um, sizes.input_length_um, sizes.input_gm_id),
        (comparator.PULL_UP_DEVICE, sizes.pull_up_width_um, sizes.pull_up_length_um, sizes.pull_up_gm_id),
    ):
        vgs = tables.vgs_for_current(device, "tt", 27, length, sizes.stage_current_a / width, 0.6)
        assert tables.point(device, "tt", 27, length, vgs, 0.6)["gm_id"] == pytest.approx(target, rel=0.03)
    # one unit of P1 is the replica, and the replica's diode sits at N1's gate voltage
    assert sizes.units >= 2 and sizes.pull_up_unit_um >= 0.42
    assert sizes.bias_current_a == pytest.approx(sizes.stage_current_a / sizes.units / sizes.target_ratio)
    level = tables.vgs_for_current(comparator.INPUT_DEVICE, "tt", 27, sizes.input_length_um,
                                   sizes.stage_current_a / sizes.input_width_um, 0.6)
    density = tables.point(comparator.INPUT_DEVICE, "tt", 27, sizes.replica_length_um, level, level)["id_per_um"]
    carried = density * sizes.replica_width_um / sizes.replica_stack
    assert carried == pytest.approx(sizes.stage_current_a / sizes.units, rel=0.15)
    assert 1 <= sizes.replica_stack <= comparator.MAXIMUM_STACK


def test_bounds_are_sized_apart(sizes, high):
    assert (sizes.cell, high.cell) == ("ct_comparator_low", "ct_comparator_high")
    assert high.stage_current_a < sizes.stage_current_a


def test_sampling_capacitor_by_hand(sizes):
    # 200 fF at 2 fF/um2 over (side + 0.15 um) squared
    assert 2e-15 * (sizes.sampling_side_um + 0.15) ** 2 == pytest.approx(200e-15, rel=0.01)


@pytest.mark.parametrize("settings, match", [
    (dict(input_gm_id=40.0), "reaches gm/ID"),
    (dict(stage_current_a=0.3e-6), "fewer than two units"),
    (dict(stage_current_a=-1e-6), "positive"),
    (dict(bound="middle"), "not one of low, high"),
])
def test_sizing_refuses(tables, settings, match):
    with pytest.raises(comparator.ComparatorError, match=match):
        comparator.size(tables, **{"bound": "low", **settings})


# netlist

def test_every_cell_has_a_writer():
    assert list(netlist.CELLS) == ["power_stage", "ct_comparator"]


def half_of(text, cell):
    return text[text.index(f".subckt {cell}_half"):text.index(f".ends {cell}_half")]


@pytest.mark.parametrize("bound", comparator.BOUNDS)
def test_comparator_netlist(tables, bound):
    sizes = comparator.size(tables, bound)
    cell = f"ct_comparator_{bound}"
    text = netlist.ct_comparator(sizes, source="test")
    assert text.startswith(f"* {cell}: written by kealdosizer.netlist from test")
    assert f".subckt {cell} VIN VSS VOUT REF IBIAS ONA AZA ARMA ENA ONB AZB ARMB ENB OUT OUTB" in text
    half = half_of(text, cell)
    for plate in ("XC1 P XN", "XC2 P XP"):
        assert f"{plate} sky130_fd_pr__cap_mim_m3_1 W={sizes.sampling_side_um:g}" in half
    assert text.count(f"{cell}_half") == 4
    assert f"XC3 Y WN sky130_fd_pr__cap_mim_m3_1 W={sizes.coupling_side_um:g}" in half
    # no lvt device has a terminal on a sampling node or on N2's gate
    for line in half.split("\n"):
        if "lvt" in line:
            assert not {"XN", "XP", "WN"} & set(line.split()[1:5]), line


@pytest.mark.parametrize("bound", comparator.BOUNDS)
def test_reset_switches_are_stacked(tables, bound):
    sizes = comparator.size(tables, bound)
    half = half_of(netlist.ct_comparator(sizes), f"ct_comparator_{bound}")
    devices = [line.split() for line in half.split("\n") if line.startswith("X")]
    # Each device whose drain or source is a sampling node switches to a middle node, never straight to Y or
    # VBP, and the middle node of XN's T-switch rests on R while the switch is open.
    for node, middle, far in (("XN", "M", "Y"), ("XP", "MP", "VBP"), ("WN", "UN", "Z")):
        touching = [words for words in devices if node in (words[1], words[3])]
        assert touching and all({words[1], words[3]} == {node, middle} for words in touching)
        assert any({words[1], words[3]} == {middle, far} for words in devices)
    for middle in ("M", "UN"):
        assert any({words[1], words[3]} == {middle, "R"} and words[2] == "AZN" for words in devices)
    # the second stage is auto-zeroed too, N2 from gate to Z through long devices next to its gate
    assert all(f"L={sizes.hold_switch_length_um:g}" in " ".join(words) for words in devices if "WN" in words[1::2])
    assert any(words[1:4] == ["Z", "WN", "FS"] for words in devices)


def test_bounds_have_distinct_cells(sizes, high):
    low_text, high_text = netlist.ct_comparator(sizes), netlist.ct_comparator(high)
    low_cells = set(re.findall(r"^\.subckt (\S+)", low_text, re.M))
    high_cells = set(re.findall(r"^\.subckt (\S+)", high_text, re.M))
    assert low_cells == {"ct_comparator_low", "ct_comparator_low_half"}
    assert high_cells == {"ct_comparator_high", "ct_comparator_high_half"}


# the characterisation's own parts

def test_figures_are_read():
    found = characterise.parse_figures("noise\nfigure delay_falling_5e+06 3.2e-09\nfigure off_a -5e-07\n", "run")
    assert found == {"delay_falling_5e+06": 3.2e-09, "off_a": -5e-07}


@pytest.mark.parametrize("text, match", [
    ("figure delay 3.2n\n", "cannot read figure"),
    ("figure delay\n", "cannot read"),
    ("figure delay nan\n", "not finite"),
    ("nothing here\n", "no figures"),
])
def test_garbled_figures(text, match):
    with pytest.raises(characterise.CharacteriseError, match=match):
        characterise.parse_figures(text, "run")


# the measured table

def sized_bias(bound="low"):
    """The bias of a bound that make characterise takes as the sized one, from the committed table."""
    return characterise.biases(ROOT / characterise.TABLE, bound)[characterise.BIAS_FACTORS.index(1.0)]


def test_measured_table_is_committed(tables, sizes):
    text = (ROOT / characterise.TABLE).read_text()
    assert text.startswith("# Generated by `make characterise`")
    bias = sized_bias()
    assert bias == pytest.approx(sizes.bias_current_a, rel=1e-6)
    found = characterise.measured("ss", 125, 1.2, path=ROOT / characterise.TABLE, bias_a=bias)
    hand.check(found.falling_s, comparator.hand_delay_s(tables, sizes, "ss", 125, 1.2, 20e6, bias), "delay")
    hand.check(found.resting_current_a, comparator.hand_resting_current_a(tables, sizes, "ss", 125, 1.2, bias),
               "resting current")


def test_loop_model_reads_the_measured_delay():
    # each bound leaves the deadzone on its own edge, falling through VrefL and rising through VrefH
    table = ROOT / characterise.TABLE
    control = loop.measured_control("tt", 125, 1.8, table=table, law="valley")
    low = characterise.measured("tt", 125, 1.8, path=table)
    high = characterise.measured("tt", 125, 1.8, path=table, bound="high")
    assert control.comparator_delay_s == low.falling_s and control.high_comparator_delay_s == high.rising_s
    assert dict(control.return_delays)[20e6] == low.rising_s and dict(control.high_return_delays)[20e6] == high.falling_s
    assert control.law == "valley"


TABLE_HEAD = "biases:\n  low: [2e-7]\n  high: [1e-7]\ncycle: []\n"


@pytest.mark.parametrize("text, match", [
    ("points: []\n", "no biases"),
    ("biases: {low: [2e-7], high: [1e-7]}\n", "no points"),
    (TABLE_HEAD + "points: []\n", "no point of the low bound"),
    (TABLE_HEAD + "points:\n  - {bound: low, bias_a: 2e-7, process: ss, temperature_c: -40, vin_v: 1.2, "
                  "resting_current_a: 4e-6}\n", "no delay"),
])
def test_measured_table_refuses(tmp_path, text, match):
    path = tmp_path / "ct_comparator.yaml"
    path.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=match):
        characterise.measured("ss", -40, 1.2, path=path, bias_a=2e-7)


# against hand calculations and the limits of design review T2 and the budget

T2_SHIFT_V = 3e-3
# each bound's trip within 3 mV of its reference (design review F3)
TRIP_V = 3e-3
LOW_BUDGET_A = 9e-6


@pytest.fixture(scope="module")
def benches(sizes):
    work = ROOT / "build" / "characterise" / "tests"
    work.mkdir(parents=True, exist_ok=True)
    built = work / "ct_comparator_low.spice"
    built.write_text(netlist.ct_comparator(sizes, source="tests/test_ct_comparator.py"))
    bias = sizes.bias_current_a
    cell = ("cell", sizes.cell)
    jobs = [characterise.Run("hand_delay", "delay", "ss", 125, 1.2, bias, (cell, ("slopes", "2e+07"))),
            characterise.Run("hand_current", "current", "ff", 125, 1.8, bias, (cell,)),
            dataclasses.replace(characterise.trip_run("ss_cold", "ss", -40, 1.2, bias), name="hand_trip"),
            dataclasses.replace(characterise.shift_run("step", "ff_hot", "ff", 125, 1.8, bias), name="step_t2"),
            dataclasses.replace(characterise.shift_run("hold", "ff_hot", "ff", 125, 1.8, bias), name="hold_t2"),
            characterise.Run("cycle_t4", "cycle", "ff", 125, 1.8, bias,
                             (cell, ("period", f"{characterise.INTERLEAVE_S:g}")))]
    return bias, dict((job.name, figures) for job, figures in characterise.run_all(ROOT, built.resolve(), work, jobs, 3))


def test_resting_current_at_ff_hot_by_hand(tables, sizes, benches):
    bias, found = benches
    figure = comparator.hand_resting_current_a(tables, sizes, "ff", 125, 1.8, bias)
    hand.check(-found["hand_current"]["resting_a"], figure, "resting current at ff_hot, VIN 1.8 V")


def test_delay_at_ss_hot_by_hand(tables, sizes, benches):
    bias, found = benches
    figure = comparator.hand_delay_s(tables, sizes, "ss", 125, 1.2, 20e6, bias)
    hand.check(found["hand_delay"]["delay_falling_2e+07"], figure, "falling delay at ss_hot, VIN 1.2 V, 20 mV/ns")


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_halved_or_doubled_figures_fail_at_the_real_point(tables, sizes, benches, factor):
    bias, found = benches
    current = comparator.hand_resting_current_a(tables, sizes, "ff", 125, 1.8, bias)
    delay = comparator.hand_delay_s(tables, sizes, "ss", 125, 1.2, 20e6, bias)
    assert hand.agrees(-found["hand_current"]["resting_a"], current)
    assert hand.agrees(found["hand_delay"]["delay_falling_2e+07"], delay)
    assert not hand.agrees(-factor * found["hand_current"]["resting_a"], current)
    assert not hand.agrees(factor * found["hand_delay"]["delay_falling_2e+07"], delay)


def test_threshold_holds_through_a_droop(benches):
    _, found = benches
    assert abs(found["step_t2"]["threshold_shift_v"]) <= T2_SHIFT_V


def test_threshold_holds_over_an_interleave_period(benches):
    _, found = benches
    assert abs(found["hold_t2"]["threshold_shift_v"]) <= T2_SHIFT_V


def test_trip_lies_within_its_limit(benches):
    _, found = benches
    for name in ("hand_trip", "step_t2", "hold_t2"):
        assert abs(found[name]["trip_v"]) <= TRIP_V, name


@pytest.mark.xfail(strict=True, reason="listed miss plan:case:ct_comparator_trip_by_hand")
def test_trip_at_ss_cold_by_hand(tables, sizes, benches):
    bias, found = benches
    figure = comparator.hand_trip_v(tables, sizes, "ss", -40, 1.2, bias)
    hand.check(found["hand_trip"]["trip_v"], figure, "trip at ss_cold, VIN 1.2 V")


def test_low_pair_fits_its_budget_over_a_period(benches):
    _, found = benches
    assert 0 < -found["cycle_t4"]["average_a"] <= LOW_BUDGET_A
    # VOUT stays inside the bound, so OUT stays low through both hand-overs
    assert found["cycle_t4"]["highest_v"] < 0.1


@pytest.mark.xfail(strict=True, reason="listed miss plan:case:ct_comparator_hand_over_the_table")
def test_hand_figures_follow_the_measured_table(tables, sizes):
    # The hand delay is the falling edge's, the VrefL comparator's event, at every point and bias of its table.
    table = ROOT / characterise.TABLE
    points = [point for point in characterise.read_table(table)[1]["points"] if point["bound"] == "low"]
    assert len(points) >= 12
    misses = []
    for point in points:
        corner = (point["process"], point["temperature_c"], point["vin_v"])
        bias = point["bias_a"]
        current = comparator.hand_resting_current_a(tables, sizes, *corner, bias)
        if not hand.agrees(point["resting_current_a"], current):
            misses.append((*corner, bias, "current", point["resting_current_a"], current))
        for slope in characterise.SLOPES:
            measured = point[f"falling_s_at_{slope / 1e6:g}_mv_per_ns"]
            delay = comparator.hand_delay_s(tables, sizes, *corner, slope, bias)
            if not hand.agrees(measured, delay):
                misses.append((*corner, bias, slope, measured, delay))
    assert not misses, misses


# the hand calculations' own parts

def test_junction_from_the_kit():
    capacitance, potential, grading = comparator.junction(comparator.INPUT_DEVICE, "ss")
    # the kit scales the NMOS gate-edge sidewall of 2.38232788e-10 F/m by sw_nsd_pw_cj over its tt value
    assert capacitance == pytest.approx(2.38232788e-16 * 0.00155 / 0.00135, rel=1e-9)
    assert (potential, grading) == pytest.approx((0.95578, 0.8))
    typical = comparator.junction(comparator.INPUT_DEVICE, "tt")[0]
    fast = comparator.junction(comparator.INPUT_DEVICE, "ff")[0]
    assert fast < typical < capacitance


@pytest.mark.parametrize("low, high", [(0.2, 1.0), (1.0, 0.2)])
def test_junction_capacitance_over_a_swing(low, high):
    capacitance, potential, grading = comparator.junction(comparator.INPUT_DEVICE, "ss")

    def at(volts):
        return 2 * capacitance * (1 + volts / potential) ** -grading

    mean = comparator.junction_capacitance(comparator.INPUT_DEVICE, "ss", 2, low, high)
    assert at(1.0) < mean < at(0.2)
    assert comparator.junction_capacitance(comparator.INPUT_DEVICE, "ss", 2, 0.5, 0.5) == pytest.approx(at(0.5))


MODELS = """.subckt sky130_fd_pr__nfet_01v8 d g s b
.model one nmos cjswgs = {2e-10*sw_func} pbswgs = 0.9 mjswgs = 0.5
.model two nmos cjswgs = {2e-10*sw_func} pbswgs = 0.9 mjswgs = 0.5
.ends
"""


def model_folder(tmp_path, models=MODELS, parameters=".param sw_cj = {0.001+corner_factor*0.001}\n"):
    (tmp_path / "models_fet.spice").write_text(models)
    (tmp_path / "models_global.spice").write_text("+ sw_func = {sw_cj/1e-3}\n")
    if parameters is not None:
        (tmp_path / "parameters_fet_ss.spice").write_text(parameters)
    return tmp_path


def test_junction_reads_a_model_folder(tmp_path):
    found = comparator.junction(comparator.INPUT_DEVICE, "ss", model_folder(tmp_path))
    assert found == pytest.approx((4e-16, 0.9, 0.5))


@pytest.mark.parametrize("models, parameters, device, match", [
    (MODELS, None, comparator.INPUT_DEVICE, "is missing"),
    (MODELS, ".param other = {1}\n", comparator.INPUT_DEVICE, "no value for sw_cj"),
    (MODELS, ".param sw_cj = {1e-3 +* 2}\n", comparator.INPUT_DEVICE, "cannot read"),
    (MODELS, ".param sw_cj = {1u}\n", comparator.INPUT_DEVICE, "cannot read"),
    (MODELS, ".param sw_cj = {agauss(0, 1, 1)}\n", comparator.INPUT_DEVICE, "cannot read"),
    (MODELS.replace("mjswgs = 0.5\n.ends", "mjswgs = 0.6\n.ends"), ".param sw_cj = {1e-3}\n",
     comparator.INPUT_DEVICE, "2 values of mjswgd"),
    (MODELS.replace("pbswgs = 0.9 ", "").replace("pbswgs = 0.9", ""), ".param sw_cj = {1e-3}\n",
     comparator.INPUT_DEVICE, "0 values of pbswgd"),
    (MODELS.replace("mjswgs = 0.5", "mjswgs = 1.5"), ".param sw_cj = {1e-3}\n", comparator.INPUT_DEVICE,
     "not usable"),
    (MODELS, ".param sw_cj = {1e-3}\n", "nokit_nfet", "no nokit_nfet"),
])
def test_junction_refuses_garbled_models(tmp_path, models, parameters, device, match):
    with pytest.raises(comparator.ComparatorError, match=match):
        comparator.junction(device, "ss", model_folder(tmp_path, models, parameters))


def test_junction_refuses_an_unknown_process():
    with pytest.raises(comparator.ComparatorError, match="parameters_fet_nokit.spice is missing"):
        comparator.junction(comparator.INPUT_DEVICE, "nokit")


def test_stage_runs_at_the_reference_current(tables, sizes):
    # the matched reference sets the stage at the target current, and N1 then holds Y at its own gate voltage
    point = comparator.operating_point(tables, sizes, ("ss", 125), 1.2, sizes.bias_current_a)
    assert point.current_a == pytest.approx(sizes.stage_current_a)
    density = tables.point(comparator.INPUT_DEVICE, "ss", 125, sizes.input_length_um, point.level_v,
                           point.level_v)["id_per_um"]
    assert density * sizes.input_width_um == pytest.approx(point.current_a, rel=0.02)
    assert 0.9 < point.input_coupling < 1 and 0.9 < point.pull_up_coupling < 1
    doubled = comparator.operating_point(tables, sizes, ("ss", 125), 1.2, 2 * sizes.bias_current_a)
    assert doubled.current_a == pytest.approx(2 * point.current_a) and doubled.level_v > point.level_v


def test_resting_current_at_ss_hot_is_pinned(tables, sizes):
    # The bench check allows 0.7 to 1.4 of the measured current, wide enough to pass a changed hand figure, so
    # the figure of the low bound at its sized bias of 250 nA and VOUT 25 mV inside VrefL is held to 0.2 %.
    assert sizes.bias_current_a == pytest.approx(250e-9)
    figure = comparator.hand_resting_current_a(tables, sizes, "ss", 125, 1.2)
    assert figure == pytest.approx(7.4211e-6, rel=2e-3)
    assert figure == comparator.hand_resting_current_a(tables, sizes, "ss", 125, 1.2, 250e-9, inside_v=0.025)
    assert figure != pytest.approx(comparator.hand_resting_current_a(tables, sizes, "ss", 125, 1.2,
                                                                      inside_v=0.0125), rel=2e-3)


def test_delay_falls_with_slope_and_current(tables, sizes):
    slow = comparator.hand_delay_s(tables, sizes, "ss", 125, 1.2, 5e6)
    fast = comparator.hand_delay_s(tables, sizes, "ss", 125, 1.2, 50e6)
    assert fast < comparator.hand_delay_s(tables, sizes, "ss", 125, 1.2, 20e6) < slow
    assert comparator.hand_delay_s(tables, sizes, "ss", 125, 1.2, 20e6, 0.5 * sizes.bias_current_a) > \
        comparator.hand_delay_s(tables, sizes, "ss", 125, 1.2, 20e6, 2 * sizes.bias_current_a)


@pytest.mark.parametrize("call", [
    lambda tables, sizes: comparator.hand_delay_s(tables, sizes, "ss", -40, 1.2, 20e6, 0.0),
    lambda tables, sizes: comparator.hand_delay_s(tables, sizes, "ss", -40, 1.2, -20e6, 3e-7),
    lambda tables, sizes: comparator.hand_delay_s(tables, sizes, "ss", -40, 1.2, 20e6, 3e-7, start_v=0.0),
    lambda tables, sizes: comparator.hand_resting_current_a(tables, sizes, "ff", 125, 1.8, -3e-7),
    lambda tables, sizes: comparator.hand_resting_current_a(tables, sizes, "ff", 125, 0.0, 3e-7),
    lambda tables, sizes: comparator.hand_trip_v(tables, sizes, "ff", 125, 0.0, 3e-7),
])
def test_hand_figures_refuse_nonsense(tables, sizes, call):
    with pytest.raises(comparator.ComparatorError, match="positive"):
        call(tables, sizes)


@pytest.mark.parametrize("call", [
    lambda tables, sizes: comparator.hand_delay_s(tables, sizes, "nokit", -40, 1.2, 20e6),
    lambda tables, sizes: comparator.hand_resting_current_a(tables, sizes, "ff", 85, 1.8),
    lambda tables, sizes: comparator.hand_trip_v(tables, sizes, "ff", 85, 1.8),
])
def test_hand_figures_refuse_a_corner_without_tables(tables, sizes, call):
    with pytest.raises(TableError):
        call(tables, sizes)
