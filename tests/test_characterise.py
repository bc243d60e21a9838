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
NETLIST = ROOT / "build" / "dldo10m" / "netlist" / "ct_comparator.spice"
NEW = ("tt", 125, 1.4)
SLOPES = (5, 20, 50)

SMALL = """bias_a: 3e-7
points:
  - {process: tt, temperature_c: -40, vin_v: 1.2, resting_current_a: 3e-6}
  - {process: ss, temperature_c: 125, vin_v: 1.8, resting_current_a: 3e-6}
"""


def forbidden(*args, **kwargs):
    raise AssertionError("no bench may run here")


def points_of(path):
    return yamlfile.load(path)["points"]


# points that the table lacks

@pytest.mark.parametrize("order", [1, -1])
def test_missing_points_in_either_order(tmp_path, order):
    path = tmp_path / "ct_comparator.yaml"
    path.write_text(SMALL)
    given = [("tt", -40, 1.2), ("tt", -40, 1.4), ("ss", 125, 1.8), ("tt", -40, 1.2 + 1e-9), ("ff", -40, 1.2)]
    lacking = [("tt", -40, 1.4), ("tt", -40, 1.2 + 1e-9), ("ff", -40, 1.2)]
    assert characterise.missing_points(given[::order], path) == lacking[::order]


def test_missing_points_of_the_specifications():
    design = spec.load(ROOT / "specs" / "dldo10m.yaml")
    points = [(point.process, point.temperature_c, point.vin_v) for point in design.corner_points]
    assert characterise.missing_points(points, TABLE) == []
    raised = [(process, temperature, 1.4 if vin == 1.2 else vin) for process, temperature, vin in points]
    assert characterise.missing_points(raised, TABLE) == [point for point in raised if point[2] == 1.4]
    assert len(characterise.missing_points(raised, TABLE)) == 6


@pytest.mark.parametrize("text, match", [
    (None, "No such file"),
    ("points: [\n", "not readable as YAML"),
    ("bias_a: 3e-7\n", "no points"),
    ("- tt\n", "no points"),
    ("points:\n  - {process: tt, vin_v: 1.2}\n", "point 1 gives no process"),
    ("points:\n  - {process: tt, temperature_c: 27, vin_v: 1.2}\n  - {process: tt, temperature_c: hot, vin_v: 1.2}\n",
     "point 2 gives no process"),
    ("points:\n  - {temperature_c: 27, vin_v: 1.2}\n", "point 1 gives no process"),
])
def test_missing_points_refuses_a_garbled_table(tmp_path, text, match):
    path = tmp_path / "ct_comparator.yaml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=match):
        characterise.missing_points([NEW], path)


# the worse edge

@pytest.mark.parametrize("falling, rising", [(3.1e-9, 3.4e-9), (3.4e-9, 3.1e-9)])
def test_table_takes_the_worse_edge(falling, rising):
    run = {"process": "tt", "temperature_c": 125, "vin": 1.4, "resting_a": -3.3e-6,
           "delay_falling_5e+06": falling, "delay_rising_5e+06": rising,
           "delay_falling_2e+07": falling, "missed_rising_2e+07": 1,
           "delay_falling_5e+07": falling, "delay_rising_5e+07": rising}
    point = yamlfile.loads("\n".join(characterise.point_lines("tt_hot", run)))[0]
    assert point["delay_s_at_5_mv_per_ns"] == point["delay_s_at_50_mv_per_ns"] == 3.4e-9
    assert point["delay_s_at_20_mv_per_ns"] == math.inf and point["missed"] == ["missed_rising_2e+07"]
    assert point["vin_v"] == 1.4 and point["resting_current_a"] == 3.3e-6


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
    path = tmp_path / "ct_comparator.yaml"
    shutil.copyfile(TABLE, path)
    monkeypatch.setattr(characterise, "run", forbidden)
    with pytest.raises(characterise.CharacteriseError, match=match):
        characterise.characterise_points(ROOT, [NEW, point], path=path)
    assert path.read_bytes() == TABLE.read_bytes()


def test_characterise_points_refuses_a_table_it_did_not_write(tmp_path, monkeypatch):
    path = tmp_path / "ct_comparator.yaml"
    path.write_text(SMALL)
    monkeypatch.setattr(characterise, "run", forbidden)
    with pytest.raises(characterise.CharacteriseError, match="not a table written by make characterise"):
        characterise.characterise_points(ROOT, [NEW], path=path)
    assert path.read_text() == SMALL


def test_characterise_points_needs_the_netlist(tmp_path, monkeypatch):
    path = tmp_path / "ct_comparator.yaml"
    shutil.copyfile(TABLE, path)
    monkeypatch.setattr(characterise, "run", forbidden)
    with pytest.raises(characterise.CharacteriseError, match="ct_comparator.spice is missing; run make first"):
        characterise.characterise_points(tmp_path, [NEW], path=path)


def test_failed_run_leaves_the_table(tmp_path, monkeypatch):
    path = tmp_path / "ct_comparator.yaml"
    shutil.copyfile(TABLE, path)

    def failing(root, netlist, work, job):
        raise characterise.CharacteriseError(f"{job.name}: ngspice failed")

    monkeypatch.setattr(characterise, "run", failing)
    with pytest.raises(characterise.CharacteriseError, match="ngspice failed"):
        characterise.characterise_points(ROOT, [NEW], path=path)
    assert path.read_bytes() == TABLE.read_bytes()
    assert sorted(item.name for item in tmp_path.iterdir()) == ["ct_comparator.yaml"]


def standing_in(root, netlist, work, job):
    figures = {f"delay_{edge}_{slope:g}": 4e-9 for edge in ("falling", "rising") for slope in characterise.SLOPES}
    return job, {"resting_a": -3e-6, "off_a": -4e-7, **figures}


def test_points_merge_in_the_given_order(tmp_path, monkeypatch):
    path = tmp_path / "ct_comparator.yaml"
    shutil.copyfile(TABLE, path)
    monkeypatch.setattr(characterise, "run", standing_in)
    first = [("ss", 85, 1.4), ("tt", 125, 1.2), ("tt", 125, 1.4)]
    assert characterise.characterise_points(ROOT, first, path=path) == [first[0], first[2]]
    assert characterise.characterise_points(ROOT, [("ff", -40, 1.55)], path=path) == [("ff", -40, 1.55)]
    text = path.read_text()
    assert text.count(characterise.ADDED) == 1 and text.startswith(characterise.GENERATED + "\n" + characterise.ADDED)
    points = points_of(path)
    assert points[:-3] == points_of(TABLE)
    assert [(point["corner"], characterise.point_key(point)) for point in points[-3:]] == [
        ("ss_85C", ("ss", 85, 1.4)), ("tt_hot", ("tt", 125, 1.4)), ("ff_cold", ("ff", -40, 1.55))]
    assert characterise.measured("ff", -40, 1.55, 50e6, path=path).delay_s == 4e-9


@pytest.mark.parametrize("text, match", [
    (f"{characterise.GENERATED}\npoints:\n  - {{process: tt, temperature_c: 125, vin_v: 1.2}}\nbias_a: 3.195e-07\n",
     "points is not the last entry"),
    (f"{characterise.GENERATED}\nbias_a: 3.195e-07\npoints: [{{process: tt, temperature_c: 125, vin_v: 1.2}}]\n",
     "do not merge into the table"),
])
def test_table_that_cannot_take_points(tmp_path, monkeypatch, text, match):
    path = tmp_path / "ct_comparator.yaml"
    path.write_text(text)
    monkeypatch.setattr(characterise, "run", standing_in)
    with pytest.raises(characterise.CharacteriseError, match=match):
        characterise.characterise_points(ROOT, [NEW], path=path)
    assert path.read_text() == text
    assert sorted(item.name for item in tmp_path.iterdir()) == ["ct_comparator.yaml"]


def test_points_of_the_specification_need_no_runs(monkeypatch):
    design = spec.load(ROOT / "specs" / "dldo10m.yaml")
    monkeypatch.setattr(characterise, "run", forbidden)
    points = [(point.process, point.temperature_c, point.vin_v) for point in design.corner_points]
    assert characterise.characterise_points(ROOT, points, path=TABLE) == []


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """The added point at VIN 1.4 V, one delay run through run(), and the same deck run plainly, all at once."""
    assert NETLIST.is_file(), "the comparator netlist is not built; run make first"
    path = tmp_path_factory.mktemp("table") / "ct_comparator.yaml"
    shutil.copyfile(TABLE, path)
    job = next(job for job in characterise.plan(ROOT, characterise.measured_bias(TABLE)) if job.name == "delay_tt_hot_1.8")
    folder = characterise.prepare(ROOT, NETLIST.resolve(), tmp_path_factory.mktemp("plain"), job)
    environment = {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"]}
    with ThreadPoolExecutor(max_workers=3) as pool:
        added = pool.submit(characterise.characterise_points, ROOT, [NEW, NEW], 1, path)
        through = pool.submit(characterise.run, ROOT, NETLIST.resolve(), tmp_path_factory.mktemp("run"), job)
        plain = pool.submit(subprocess.run, ["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
        return {"added": (path, added.result()), "job": job, "run": through.result()[1], "folder": folder,
                "plain": plain.result()}


@pytest.fixture(scope="module")
def added(benches):
    return benches["added"]


def test_added_point_is_merged(added):
    path, points = added
    assert points == [NEW]
    old = TABLE.read_text().split("\n")
    new = path.read_text().split("\n")
    assert new[:2] == [characterise.GENERATED, characterise.ADDED]
    assert new[2:len(old)] == old[1:-1]
    assert yamlfile.load(path)["bias_a"] == yamlfile.load(TABLE)["bias_a"]
    assert points_of(path)[:-1] == points_of(TABLE)

    point = points_of(path)[-1]
    assert (point["corner"], point["process"], point["temperature_c"], point["vin_v"]) == ("tt_hot", *NEW)
    assert point["added_for_spec"] is True and "missed" not in point
    tables = Tables(ROOT / "tables")
    sizes = comparator.size(tables)
    bias = characterise.measured_bias(path)
    hand.check(point["resting_current_a"], comparator.hand_resting_current_a(tables, sizes, *NEW, bias))
    for slope in SLOPES:
        delay = point[f"delay_s_at_{slope}_mv_per_ns"]
        hand.check(delay, comparator.hand_delay_s(tables, sizes, *NEW, slope * 1e6, bias))
        found = characterise.measured(*NEW, slope * 1e6, path=path)
        assert found.delay_s == delay and found.resting_current_a == point["resting_current_a"]


# At tt_hot the worse edge changes from falling to rising between 1.4 V and 1.8 V, so the worse-edge delay at
# 1.4 V lies below both ends although each edge alone moves steadily with VIN.
@pytest.mark.xfail(strict=True, reason="listed miss plan:case:comparator_delay_between_vin_ends")
def test_added_delay_lies_between_the_supplies(added):
    path, _ = added
    outside = []
    for slope in SLOPES:
        low, middle, high = (characterise.measured("tt", 125, vin, slope * 1e6, path=path).delay_s
                             for vin in (1.2, 1.4, 1.8))
        if not min(low, high) <= middle <= max(low, high):
            outside.append((slope, low, middle, high))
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
