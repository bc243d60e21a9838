import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kealdosizer import characterise, hand, spec, yamlfile
from kealdosizer.devices import Tables
from kealdosizer.sizing import comparator

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / characterise.TABLE
NETLIST = characterise.netlist_path(ROOT, "low")
NEW = ("tt", 125, 1.4)
SLOPES = (5, 20, 50)

BIASES = {"low": (2e-7, 4e-7), "high": (1e-7,)}


def small_table(path, points=(("tt", -40, 1.2), ("ss", 125, 1.8)), generated=True, tail=""):
    """A table in the layout that make characterise writes, with a delay of 4 ns at every point and bias."""
    lines = ([characterise.GENERATED] if generated else []) + ["biases:"]
    lines += [f"  {bound}: [{', '.join(f'{bias:g}' for bias in levels)}]" for bound, levels in BIASES.items()]
    lines.append("cycle:")
    for bound, levels in BIASES.items():
        for bias in levels:
            lines += [f"  - bound: {bound}", f"    bias_a: {bias:g}", "    process: ff", "    temperature_c: 125",
                      "    vin_v: 1.8", f"    average_current_a: {bias * 10:g}"]
    lines.append("points:")
    for process, temperature, vin in points:
        for bound, levels in BIASES.items():
            for bias in levels:
                run = {"bound": bound, "bias_a": bias, "process": process, "temperature_c": temperature, "vin": vin,
                       **standing_in(None, None, None, None)[1]}
                lines += characterise.point_lines(process, run)
    path.write_text("\n".join(lines) + "\n" + tail)
    return path


def standing_in(root, netlist, work, job):
    figures = {f"delay_{edge}_{slope:g}": 4e-9 for edge in ("falling", "rising") for slope in characterise.SLOPES}
    return job, {"resting_a": -3e-6, "off_a": -4e-7, **figures}


def forbidden(*args, **kwargs):
    raise AssertionError("no bench may run here")


def points_of(path):
    return yamlfile.load(path)["points"]


# points that the table lacks

@pytest.mark.parametrize("order", [1, -1])
def test_missing_points_in_either_order(tmp_path, order):
    path = small_table(tmp_path / "ct_comparator.yaml")
    given = [("tt", -40, 1.2), ("tt", -40, 1.4), ("ss", 125, 1.8), ("tt", -40, 1.2 + 1e-9), ("ff", -40, 1.2)]
    lacking = [("tt", -40, 1.4), ("tt", -40, 1.2 + 1e-9), ("ff", -40, 1.2)]
    assert characterise.missing_points(given[::order], path) == lacking[::order]


def test_point_without_every_bias_is_missing(tmp_path):
    path = small_table(tmp_path / "ct_comparator.yaml")
    text = path.read_text()
    # drop the VrefL point at 4e-07 A at ss_hot: its block is the fifth of the ten in the table
    blocks = text.split("\n  - bound: ")
    kept = [block for block in blocks if not (block.startswith("low\n    bias_a: 4e-07") and "process: ss" in block)]
    assert len(kept) == len(blocks) - 1
    path.write_text("\n  - bound: ".join(kept))
    assert characterise.missing_points([("tt", -40, 1.2), ("ss", 125, 1.8)], path) == [("ss", 125, 1.8)]


@pytest.mark.parametrize("text, match", [
    (None, "No such file"),
    ("points: [\n", "not readable as YAML"),
    ("bias_a: 3e-7\n", "no points"),
    ("- tt\n", "no points"),
    ("biases: {low: [1e-7]}\ncycle: []\npoints: []\n", "no biases for low and high"),
    ("biases: {low: [1e-7], high: [0]}\ncycle: []\npoints: []\n", "no biases for low and high"),
    ("biases: {low: [1e-7], high: [1e-7]}\npoints: []\n", "no cycle currents"),
    ("biases: {low: [1e-7], high: [1e-7]}\ncycle: []\npoints:\n  - {bound: low, bias_a: 1e-7, process: tt, vin_v: 1.2}\n",
     "point 1 gives no bound"),
    ("biases: {low: [1e-7], high: [1e-7]}\ncycle: []\npoints:\n"
     "  - {bound: middle, bias_a: 1e-7, process: tt, temperature_c: 27, vin_v: 1.2}\n", "point 1 gives no bound"),
    ("biases: {low: [1e-7], high: [1e-7]}\ncycle: [{bound: low, bias_a: 1e-7}]\npoints: []\n",
     "cycle entry 1 gives no bound"),
])
def test_garbled_table_fails(tmp_path, text, match):
    path = tmp_path / "ct_comparator.yaml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=match):
        characterise.missing_points([NEW], path)


# each edge and the worse of the two

@pytest.mark.parametrize("falling, rising", [(3.1e-9, 3.4e-9), (3.4e-9, 3.1e-9)])
def test_table_keeps_both_edges_and_reads_the_worse(tmp_path, falling, rising):
    path = small_table(tmp_path / "ct_comparator.yaml", points=())
    run = {"bound": "low", "bias_a": 2e-7, "process": "tt", "temperature_c": 125, "vin": 1.4, "resting_a": -3.3e-6,
           "delay_falling_5e+06": falling, "delay_rising_5e+06": rising,
           "delay_falling_2e+07": falling, "missed_rising_2e+07": 1,
           "delay_falling_5e+07": falling, "delay_rising_5e+07": rising}
    path.write_text(path.read_text() + "\n".join(characterise.point_lines("tt_hot", run)) + "\n")
    found = characterise.measured("tt", 125, 1.4, 5e6, path, "low", 2e-7)
    assert (found.falling_s, found.rising_s, found.delay_s) == (falling, rising, 3.4e-9)
    assert characterise.measured("tt", 125, 1.4, 20e6, path, "low", 2e-7).delay_s == math.inf
    assert found.resting_current_a == 3.3e-6 and points_of(path)[0]["missed"] == ["missed_rising_2e+07"]


def test_measured_names_the_bound_and_bias(tmp_path):
    path = small_table(tmp_path / "ct_comparator.yaml")
    assert characterise.measured("ss", 125, 1.8, 20e6, path, "high", 1e-7).delay_s == 4e-9
    with pytest.raises(characterise.CharacteriseError, match="no point of the low bound .* bias 3e-07 A"):
        characterise.measured("ss", 125, 1.8, 20e6, path, "low", 3e-7)
    with pytest.raises(characterise.CharacteriseError, match="name a bias of the low bound"):
        characterise.measured("ss", 125, 1.8, 20e6, path, "low")
    with pytest.raises(characterise.CharacteriseError, match="no bound 'middle'"):
        characterise.measured("ss", 125, 1.8, 20e6, path, "middle", 1e-7)
    assert characterise.cycle_current(path, "low", 4e-7) == pytest.approx(4e-6)
    with pytest.raises(characterise.CharacteriseError, match="no interleave-period current"):
        characterise.cycle_current(path, "high", 2e-7)


# adding points

@pytest.mark.parametrize("point, match", [
    (("ll", 125, 1.4), "not one of the kit corners"),
    (("nokit", 125, 1.4), "not one of the kit corners"),
    (("tt", "hot", 1.4), "temperature 'hot' at tt is not a number"),
    (("tt", 125, 0), "is not a positive number"),
    (("tt", 125, math.nan), "is not a positive number"),
    (("tt", 125), "is not a point"),
])
def test_characterise_points_refuses(tmp_path, monkeypatch, point, match):
    path = small_table(tmp_path / "ct_comparator.yaml")
    before = path.read_bytes()
    monkeypatch.setattr(characterise, "run", forbidden)
    with pytest.raises(characterise.CharacteriseError, match=match):
        characterise.characterise_points(ROOT, [NEW, point], path=path)
    assert path.read_bytes() == before


def test_characterise_points_refuses_a_table_it_did_not_write(tmp_path, monkeypatch):
    path = small_table(tmp_path / "ct_comparator.yaml", generated=False)
    before = path.read_text()
    monkeypatch.setattr(characterise, "run", forbidden)
    with pytest.raises(characterise.CharacteriseError, match="not a table written by make characterise"):
        characterise.characterise_points(ROOT, [NEW], path=path)
    assert path.read_text() == before


def test_characterise_points_needs_the_netlist(tmp_path, monkeypatch):
    path = small_table(tmp_path / "ct_comparator.yaml")
    monkeypatch.setattr(characterise, "run", forbidden)
    with pytest.raises(characterise.CharacteriseError, match="ct_comparator_low.spice is missing; run make first"):
        characterise.characterise_points(tmp_path, [NEW], path=path)


def test_failed_run_leaves_the_table(tmp_path, monkeypatch):
    path = small_table(tmp_path / "ct_comparator.yaml")
    before = path.read_bytes()

    def failing(root, netlist, work, job):
        raise characterise.CharacteriseError(f"{job.name}: ngspice failed")

    monkeypatch.setattr(characterise, "run", failing)
    with pytest.raises(characterise.CharacteriseError, match="ngspice failed"):
        characterise.characterise_points(ROOT, [NEW], path=path)
    assert path.read_bytes() == before
    assert sorted(item.name for item in tmp_path.iterdir()) == ["ct_comparator.yaml"]


def test_points_merge_in_the_given_order(tmp_path, monkeypatch):
    path = small_table(tmp_path / "ct_comparator.yaml")
    old = points_of(path)
    monkeypatch.setattr(characterise, "run", standing_in)
    first = [("ss", 85, 1.4), ("tt", -40, 1.2), ("tt", 125, 1.4)]
    assert characterise.characterise_points(ROOT, first, path=path) == [first[0], first[2]]
    assert characterise.characterise_points(ROOT, [("ff", -40, 1.55)], path=path) == [("ff", -40, 1.55)]
    text = path.read_text()
    assert text.count(characterise.ADDED) == 1 and text.startswith(characterise.GENERATED + "\n" + characterise.ADDED)
    points = points_of(path)
    assert points[:len(old)] == old
    added = [(point["bound"], point["bias_a"], point["corner"], characterise.point_key(point))
             for point in points[len(old):]]
    expected = [(bound, bias, corner, point) for corner, point in
                (("ss_85C", ("ss", 85, 1.4)), ("tt_hot", ("tt", 125, 1.4)), ("ff_cold", ("ff", -40, 1.55)))
                for bound, levels in BIASES.items() for bias in levels]
    assert added == expected
    assert characterise.measured("ff", -40, 1.55, 50e6, path, "high", 1e-7).delay_s == 4e-9


@pytest.mark.parametrize("text, match", [
    ("cycle_note: 1\n", "points is not the last entry"),
])
def test_table_that_cannot_take_points(tmp_path, monkeypatch, text, match):
    path = small_table(tmp_path / "ct_comparator.yaml", tail=text)
    before = path.read_text()
    monkeypatch.setattr(characterise, "run", standing_in)
    with pytest.raises(characterise.CharacteriseError, match=match):
        characterise.characterise_points(ROOT, [NEW], path=path)
    assert path.read_text() == before
    assert sorted(item.name for item in tmp_path.iterdir()) == ["ct_comparator.yaml"]


def test_points_of_the_specification_need_no_runs(monkeypatch):
    design = spec.load(ROOT / "specs" / "dldo10m.yaml")
    monkeypatch.setattr(characterise, "run", forbidden)
    points = [(point.process, point.temperature_c, point.vin_v) for point in design.corner_points]
    assert characterise.characterise_points(ROOT, points, path=TABLE) == []


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """The points added at VIN 1.4 V, one delay run through run(), and the same deck run plainly, all at once."""
    for bound in characterise.BOUNDS:
        assert characterise.netlist_path(ROOT, bound).is_file(), "the comparator netlists are not built; run make"
    path = tmp_path_factory.mktemp("table") / "ct_comparator.yaml"
    shutil.copyfile(TABLE, path)
    biases = {bound: characterise.biases(TABLE, bound) for bound in characterise.BOUNDS}
    job = next(job for job in characterise.plan(ROOT, biases) if job.bench == "delay" and job.bound == "low"
               and (job.process, job.temperature_c, job.vin) == ("tt", 125, 1.8)
               and job.bias == biases["low"][characterise.BIAS_FACTORS.index(1.0)])
    folder = characterise.prepare(ROOT, NETLIST, tmp_path_factory.mktemp("plain"), job)
    environment = {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"]}
    with ThreadPoolExecutor(max_workers=2) as pool:
        through = pool.submit(characterise.run, ROOT, None, tmp_path_factory.mktemp("run"), job)
        plain = pool.submit(subprocess.run, ["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
        added = characterise.characterise_points(ROOT, [NEW, NEW], 4, path)
        return {"added": (path, added), "job": job, "run": through.result()[1], "folder": folder,
                "plain": plain.result(), "biases": biases}


@pytest.fixture(scope="module")
def added(benches):
    return benches["added"]


def test_added_point_is_merged(benches, added):
    path, points = added
    assert points == [NEW]
    old = TABLE.read_text().split("\n")
    new = path.read_text().split("\n")
    assert new[:2] == [characterise.GENERATED, characterise.ADDED]
    assert new[2:len(old)] == old[1:-1]
    assert points_of(path)[:len(points_of(TABLE))] == points_of(TABLE)

    fresh = points_of(path)[len(points_of(TABLE)):]
    assert [(point["bound"], point["bias_a"]) for point in fresh] == [
        (bound, bias) for bound, levels in benches["biases"].items() for bias in levels]
    for point in fresh:
        assert (point["corner"], point["process"], point["temperature_c"], point["vin_v"]) == ("tt_hot", *NEW)
        assert point["added_for_spec"] is True and "missed" not in point
        for slope in SLOPES:
            found = characterise.measured(*NEW, slope * 1e6, path, point["bound"], point["bias_a"])
            assert found.falling_s == point[f"falling_s_at_{slope}_mv_per_ns"]
            assert found.rising_s == point[f"rising_s_at_{slope}_mv_per_ns"]
            assert math.isfinite(found.delay_s) and found.resting_current_a == point["resting_current_a"]

    # the new VrefL point against the hand figures
    tables = Tables(ROOT / "tables")
    sizes = comparator.size(tables, "low")
    bias = benches["biases"]["low"][characterise.BIAS_FACTORS.index(1.0)]
    found = characterise.measured(*NEW, 20e6, path, "low", bias)
    hand.check(found.resting_current_a, comparator.hand_resting_current_a(tables, sizes, *NEW, bias))
    hand.check(found.falling_s, comparator.hand_delay_s(tables, sizes, *NEW, 20e6, bias))


# At tt_hot the VrefL cell's worse-edge delay at 250 nA and 5 mV/ns lies below both VIN ends at 1.4 V.
@pytest.mark.xfail(strict=True, reason="listed miss plan:case:comparator_delay_between_vin_ends")
def test_added_delay_lies_between_the_supplies(benches, added):
    path, _ = added
    outside = []
    for bound, levels in benches["biases"].items():
        for bias in levels:
            for slope in SLOPES:
                low, middle, high = (characterise.measured("tt", 125, vin, slope * 1e6, path, bound, bias).delay_s
                                     for vin in (1.2, 1.4, 1.8))
                if not min(low, high) <= middle <= max(low, high):
                    outside.append((bound, bias, slope, low, middle, high))
    assert not outside


def test_second_call_runs_nothing(added, tmp_path, monkeypatch):
    path = tmp_path / "ct_comparator.yaml"
    shutil.copyfile(added[0], path)
    monkeypatch.setattr(characterise, "run", forbidden)
    assert characterise.characterise_points(ROOT, [NEW, ("tt", 125, 1.8)], path=path) == []
    assert path.read_bytes() == added[0].read_bytes()


# the rendered deck on its own

def test_rendered_deck_runs_on_its_own(benches):
    job, folder, done = benches["job"], benches["folder"], benches["plain"]
    assert (job.bench, job.process, job.temperature_c, job.vin) == ("delay", "tt", 125, 1.8)
    named = [line.split()[1] for line in (folder / "bench.sp").read_text().split("\n")
             if line.lower().startswith((".lib", ".include"))]
    assert len(named) == 2 and all(Path(name).is_absolute() and Path(name).is_file() for name in named)

    assert done.returncode == 0 and "bench done" in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    assert "Compatibility modes selected: hs a" in done.stdout + done.stderr
    alone = characterise.parse_figures(done.stdout, folder)
    figures = benches["run"]
    assert alone.keys() == figures.keys()
    for name, value in figures.items():
        assert alone[name] == pytest.approx(value, rel=1e-12, abs=0), name


# the summary of a characterisation

@pytest.mark.parametrize("order", [1, -1])
def test_summary_gives_the_worst_delay_in_either_order(order):
    runs = [("ss", 125, 1.2, 1.4e-9), ("ff", -40, 1.2, 1.6e-9)][::order]
    report = {"biases": {"low": [3e-7]}, "runs": {
        f"delay_{index}": {"bench": "delay", "bound": "low", "process": process, "temperature_c": temperature,
                           "vin": vin, "bias_a": 3e-7, "delay_falling_2e+07": delay, "delay_rising_2e+07": 1e-9}
        for index, (process, temperature, vin, delay) in enumerate(runs)}}
    report["runs"]["cycle"] = {"bench": "cycle", "bound": "low", "process": "ff", "temperature_c": 125, "vin": 1.8,
                               "bias_a": 3e-7, "average_a": -8.5e-6}
    report["runs"]["step_low_ff_hot_1.8"] = {"bench": "step", "bound": "low", "process": "ff", "temperature_c": 125,
                                             "vin": 1.8, "bias_a": 3e-7, "shift_v": 2e-3}
    lines = characterise.summary(report)
    assert lines[0] == ("low 300 nA: worst falling 1.600 ns at ff -40 C VIN 1.2 V, rising 1.000 ns at "
                        f"{runs[0][0]} {runs[0][1]:g} C VIN 1.2 V; interleave period 8.500 uA")
    assert lines[1] == "step_low_ff_hot_1.8: shift_v 0.002"


def test_summary_counts_a_missed_decision_as_the_worst():
    report = {"biases": {"low": [3e-7]}, "runs": {
        "a": {"bench": "delay", "bound": "low", "process": "ss", "temperature_c": 125, "vin": 1.2, "bias_a": 3e-7,
              "delay_falling_2e+07": 1.4e-9, "delay_rising_2e+07": 1e-9},
        "b": {"bench": "delay", "bound": "low", "process": "tt", "temperature_c": 125, "vin": 1.8, "bias_a": 3e-7,
              "missed_falling_2e+07": 1, "delay_rising_2e+07": 1e-9}}}
    assert "falling inf ns at tt 125 C VIN 1.8 V" in characterise.summary(report)[0]
    assert "interleave period not run" in characterise.summary(report)[0]
