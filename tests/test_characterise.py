import hashlib
import io
import math
import os
import re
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
    lines.append("threshold:")
    for bound, shift in (("low", -1e-4), ("high", 2e-4)):
        lines += [f"  - bound: {bound}", "    bench: step", f"    bias_a: {BIASES[bound][0]:g}", "    process: ff",
                  "    temperature_c: 125", "    vin_v: 1.8", f"    shift_v: {shift:g}"]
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
    return job, {"resting_a": -3e-6, "off_a": -4e-7, "trip_v": 1e-3, **figures}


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


# shifts of the stored threshold

def shifted_table(path, entries):
    text = small_table(path).read_text()
    head, points = text.split("threshold:\n", 1)[0], "points:\n" + text.split("\npoints:\n", 1)[1]
    lines = ["threshold:"]
    for bound, bench, shift in entries:
        lines += [f"  - bound: {bound}", f"    bench: {bench}", "    bias_a: 2e-7", "    process: ff",
                  "    temperature_c: 125", "    vin_v: 1.8", f"    shift_v: {shift}"]
    path.write_text(head + "\n".join(lines) + "\n" + points)
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_shift_is_the_largest_magnitude_in_either_order(tmp_path, order):
    entries = [("low", "hold", 2.5e-4), ("low", "step", -3e-4), ("high", "step", 1e-4), ("high", "hold", 0.9e-4)]
    path = shifted_table(tmp_path / "ct_comparator.yaml", entries[::order])
    assert characterise.threshold_shift(path, "low") == 3e-4
    assert characterise.threshold_shift(path, "high") == 1e-4


@pytest.mark.parametrize("entries, match", [
    ([], "no threshold shift of the low bound"),
    ([("high", "step", 1e-4)], "no threshold shift of the low bound"),
    ([("low", "drift", 1e-4)], "threshold entry 1 gives no bound, bench"),
    ([("low", "step", "small")], "threshold entry 1 gives no bound, bench"),
])
def test_threshold_shift_missing_or_garbled_fails(tmp_path, entries, match):
    path = shifted_table(tmp_path / "ct_comparator.yaml", entries)
    with pytest.raises(characterise.CharacteriseError, match=match):
        characterise.threshold_shift(path, "low")


def test_table_without_threshold_shifts_fails(tmp_path):
    path = small_table(tmp_path / "ct_comparator.yaml")
    text = path.read_text()
    path.write_text(text.split("threshold:\n", 1)[0] + "points:\n" + text.split("\npoints:\n", 1)[1])
    with pytest.raises(characterise.CharacteriseError, match="no threshold shifts"):
        characterise.threshold_shift(path, "high")


def test_written_table_gives_each_bench_its_shift(tmp_path):
    report = {"biases": {"low": [2e-7], "high": [1e-7]}, "runs": {
        "hold_low": {"bench": "hold", "bound": "low", "process": "ff", "temperature_c": 125, "vin": 1.8,
                     "bias_a": 2e-7, "trip_v": 1e-3, "threshold_shift_v": 2.46e-4},
        "step_high": {"bench": "step", "bound": "high", "process": "ss", "temperature_c": -40, "vin": 1.2,
                      "bias_a": 1e-7, "threshold_shift_v": -4e-6, "shift_n_v": 1e-6},
        "delay_low": {"bench": "delay", "bound": "low", "process": "ff", "temperature_c": 125, "vin": 1.8,
                      "bias_a": 2e-7, **standing_in(None, None, None, None)[1]},
        "cycle_low": {"bench": "cycle", "bound": "low", "process": "ff", "temperature_c": 125, "vin": 1.8,
                      "bias_a": 2e-7, "average_a": -8e-6},
        "trip_low": {"bench": "trip", "bound": "low", "process": "ff", "temperature_c": 125, "vin": 1.8,
                     "bias_a": 2e-7, "trip_v": -1.5e-3}}}
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    shutil.copyfile(ROOT / "signoff" / "dldo10m.limits.toml", root / "signoff" / "dldo10m.limits.toml")
    path = tmp_path / "ct_comparator.yaml"
    characterise.write_table(path, report, root)
    entries = yamlfile.load(path)["threshold"]
    assert [(entry["bound"], entry["bench"], entry["shift_v"]) for entry in entries] == [
        ("low", "hold", 2.46e-4), ("high", "step", -4e-6)]
    assert characterise.threshold_shift(path, "high") == 4e-6
    assert characterise.measured("ff", 125, 1.8, 20e6, path, "low", 2e-7).trip_v == -1.5e-3


def test_delay_without_its_trip_is_refused(tmp_path):
    report = {"biases": {"low": [2e-7], "high": [1e-7]}, "runs": {
        "delay_low": {"bench": "delay", "bound": "low", "process": "ff", "temperature_c": 125, "vin": 1.8,
                      "bias_a": 2e-7, **standing_in(None, None, None, None)[1]},
        "trip_low": {"bench": "trip", "bound": "low", "process": "ff", "temperature_c": 125, "vin": 1.2,
                     "bias_a": 2e-7, "trip_v": -1.5e-3}}}
    with pytest.raises(characterise.CharacteriseError, match="no trip at the point"):
        characterise.write_table(tmp_path / "ct_comparator.yaml", report, ROOT)


# mismatch samples

def seeded(bench, values, bound="low"):
    name = characterise.MISMATCH_FIGURES[bench][0]
    return {f"{bench}_{seed}": {"bench": bench, "bound": bound, "process": "ss", "temperature_c": -40, "vin": 1.2,
                                "bias_a": 2.5e-7, "seed": seed, name: value}
            for seed, value in enumerate(values, start=1)}


def mismatch_of(runs):
    return yamlfile.loads("mismatch:\n" + "\n".join(characterise.mismatch_lines({"runs": runs})) + "\n",
                          "mismatch")["mismatch"]


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_worst_trip_is_the_largest_magnitude_in_either_order(order):
    values = [1e-3, -4e-3, 3e-3][::order]
    (entry,) = mismatch_of(seeded("trip", values))
    assert (entry["worst"], entry["samples"]) == (-4e-3, 3)
    assert entry["worst_seed"] == values.index(-4e-3) + 1
    assert entry["mean"] == pytest.approx(0.0, abs=1e-12)
    # the sample sigma of 1, -4 and 3 mV, by hand: sqrt((1 + 16 + 9) / 2) mV
    assert entry["sigma"] == pytest.approx(math.sqrt(13) * 1e-3, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_worst_delay_is_the_longest_in_either_order(order):
    (entry,) = mismatch_of(seeded("delay", [1.2e-9, 1.6e-9, 1.4e-9][::order]))
    assert entry["worst"] == 1.6e-9 and entry["bench"] == "delay"


def test_mismatch_of_one_sample_or_without_its_figure_fails():
    with pytest.raises(characterise.CharacteriseError, match="too few for a sigma"):
        characterise.mismatch_lines({"runs": seeded("trip", [1e-3])})
    runs = seeded("trip", [1e-3, 2e-3])
    del runs["trip_2"]["trip_v"]
    with pytest.raises(characterise.CharacteriseError, match="gives no trip_v"):
        characterise.mismatch_lines({"runs": runs})


def test_mismatch_runs_load_the_mismatch_section_with_their_seed():
    job = characterise.trip_run("ss_cold", "ss", -40, 1.2, 2.5e-7, "low", 7)
    deck = job.deck(ROOT, "x.spice")
    assert re.search(r"^\.lib \S+ ss_mm$", deck, re.M) and "setseed 7\nreset\n" in deck
    plain = characterise.trip_run("ss_cold", "ss", -40, 1.2, 2.5e-7, "low").deck(ROOT, "x.spice")
    assert re.search(r"^\.lib \S+ ss$", plain, re.M) and "setseed" not in plain


# hand-overs

@pytest.mark.parametrize("bound, name, lowest, highest, right", [
    ("low", "handover_low_outside_ff_hot_1.8_250n", 1.0, 1.8, True),
    ("low", "handover_low_outside_ff_hot_1.8_250n", 0.85, 1.8, False),
    ("low", "handover_low_inside_ff_hot_1.8_250n", 0.0, 0.85, True),
    ("low", "handover_low_inside_ff_hot_1.8_250n", 0.0, 0.95, False),
    ("high", "handover_high_outside_ff_hot_1.8_56.25n", 0.0, 0.85, True),
    ("high", "handover_high_outside_ff_hot_1.8_56.25n", 0.0, 0.95, False),
    ("high", "handover_high_inside_ff_hot_1.8_56.25n", 0.95, 1.8, True),
    ("high", "handover_high_inside_ff_hot_1.8_56.25n", 0.85, 1.8, False),
])
def test_hand_over_is_right_only_on_its_own_side(bound, name, lowest, highest, right):
    run_ = {"vin": 1.8, "lowest_v": lowest, "highest_v": highest}
    assert characterise.handed_over(bound, name, run_) is right


# adding points

@pytest.fixture
def project(tmp_path):
    """A project with the limits and stand-ins for the built comparator netlists, for runs that are stubbed."""
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    shutil.copyfile(ROOT / "signoff" / "dldo10m.limits.toml", root / "signoff" / "dldo10m.limits.toml")
    for bound in characterise.BOUNDS:
        path = characterise.netlist_path(root, bound)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {characterise.cell(bound)}: stands in for the built netlist\n")
    return root


def out_of(root, block="dldo10m"):
    return root / "build" / block / "ct_comparator.yaml"


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.mark.parametrize("point, match", [
    (("ll", 125, 1.4), "not one of the kit corners"),
    (("nokit", 125, 1.4), "not one of the kit corners"),
    (("tt", "hot", 1.4), "temperature 'hot' at tt is not a number"),
    (("tt", 125, 0), "is not a positive number"),
    (("tt", 125, math.nan), "is not a positive number"),
    (("tt", 125), "is not a point"),
])
def test_characterise_points_refuses(project, monkeypatch, point, match):
    path = small_table(project / "committed.yaml")
    before = path.read_bytes()
    monkeypatch.setattr(characterise, "run", forbidden)
    with pytest.raises(characterise.CharacteriseError, match=match):
        characterise.characterise_points(project, [NEW, point], out_of(project), base=path)
    assert path.read_bytes() == before and not out_of(project).exists()


def test_characterise_points_refuses_a_table_it_did_not_write(project, monkeypatch):
    path = small_table(project / "committed.yaml", generated=False)
    before = path.read_text()
    monkeypatch.setattr(characterise, "run", forbidden)
    with pytest.raises(characterise.CharacteriseError, match="not a table written by make characterise"):
        characterise.characterise_points(project, [NEW], out_of(project), base=path)
    assert path.read_text() == before and not out_of(project).exists()


def test_characterise_points_needs_the_netlist(tmp_path, monkeypatch):
    path = small_table(tmp_path / "committed.yaml")
    (tmp_path / "signoff").symlink_to(ROOT / "signoff")
    monkeypatch.setattr(characterise, "run", forbidden)
    with pytest.raises(characterise.CharacteriseError, match="ct_comparator_low.spice is missing; run make first"):
        characterise.characterise_points(tmp_path, [NEW], out_of(tmp_path), base=path)


def test_failed_run_leaves_the_tables(project, monkeypatch):
    path = small_table(project / "committed.yaml")
    before = path.read_bytes()

    def failing(root, netlist, work, job):
        raise characterise.CharacteriseError(f"{job.name}: ngspice failed")

    monkeypatch.setattr(characterise, "run", failing)
    with pytest.raises(characterise.CharacteriseError, match="ngspice failed"):
        characterise.characterise_points(project, [NEW], out_of(project), base=path, progress=io.StringIO())
    assert path.read_bytes() == before
    assert sorted(item.name for item in out_of(project).parent.iterdir()) == ["netlist"]


def test_points_go_to_the_table_of_the_block_in_the_given_order(project, monkeypatch):
    path = small_table(project / "committed.yaml")
    before = path.read_bytes()
    old = points_of(path)
    out = out_of(project)
    monkeypatch.setattr(characterise, "run", standing_in)
    first = [("ss", 85, 1.4), ("tt", -40, 1.2), ("tt", 125, 1.4), ("tt", 27, 1.8)]
    assert characterise.characterise_points(project, first, out, base=path) == [first[0], first[2], first[3]]
    assert characterise.characterise_points(project, [("ff", -40, 1.55)], out, base=path) == [("ff", -40, 1.55)]

    # the committed table stays as it was, and the new one extends it
    assert path.read_bytes() == before
    lines = out.read_text().split("\n")
    assert lines[:4] == [characterise.EXTENDED, "extends:", "  path: tables/ct_comparator.yaml",
                         f'  sha256: "{sha256(path)}"']
    assert lines[4:4 + len(before.decode().split("\n")) - 2] == before.decode().split("\n")[1:-1]
    assert yamlfile.load(out)["extends"] == {"path": "tables/ct_comparator.yaml", "sha256": sha256(path)}
    assert characterise.extended_base(out) == sha256(path)

    points = points_of(out)
    assert points[:len(old)] == old
    added = [(point["bound"], point["bias_a"], point["corner"], characterise.point_key(point))
             for point in points[len(old):]]
    expected = [(bound, bias, corner, point) for corner, point in
                (("ss 85 C", ("ss", 85, 1.4)), ("tt_hot", ("tt", 125, 1.4)), ("tt 27 C", ("tt", 27, 1.8)),
                 ("ff_cold", ("ff", -40, 1.55))) for bound, levels in BIASES.items() for bias in levels]
    assert added == expected
    assert all(point["added_for_spec"] is True for point in points[len(old):])
    assert characterise.measured("ff", -40, 1.55, 50e6, out, "high", 1e-7).delay_s == 4e-9

    # nothing more to measure
    monkeypatch.setattr(characterise, "run", forbidden)
    kept = out.read_bytes()
    assert characterise.characterise_points(project, first, out, base=path) == []
    assert out.read_bytes() == kept


def test_table_on_another_committed_table_is_measured_afresh(project, monkeypatch):
    path = small_table(project / "committed.yaml")
    out = out_of(project)
    monkeypatch.setattr(characterise, "run", standing_in)
    assert characterise.characterise_points(project, [NEW], out, base=path) == [NEW]

    # make characterise rewrites the committed table, so the old points are dropped and measured again
    small_table(path, points=(("tt", -40, 1.2),))
    assert characterise.characterise_points(project, [("ss", 125, 1.8)], out, base=path) == [("ss", 125, 1.8)]
    assert characterise.extended_base(out) == sha256(path)
    assert [characterise.point_key(point) for point in points_of(out) if point.get("added_for_spec")] == \
        [("ss", 125, 1.8)] * 3

    # once the committed table holds every point, the stale table is removed rather than rewritten
    small_table(path)
    monkeypatch.setattr(characterise, "run", forbidden)
    assert characterise.characterise_points(project, [("ss", 125, 1.8)], out, base=path) == []
    assert not out.exists()


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace("extends:\n", "extended:\n"), "no extends entry"),
    (lambda text: re.sub(r'sha256: "([0-9a-f]+)"', lambda found: f'sha256: "{found[1][:-1]}"', text),
     "no extends entry"),
    (lambda text: text.replace("points:\n", "points:\n  - {bound: low, bias_a: 2e-07, process: tt, "
                                            "temperature_c: 0, vin_v: 1.2}\n", 1), "not tables/ct_comparator.yaml "
                                                                                   "with points added"),
    (lambda text: text + "points: [\n", "not readable as YAML"),
])
def test_garbled_table_of_the_block_is_refused(project, monkeypatch, edit, match):
    path = small_table(project / "committed.yaml")
    out = out_of(project)
    monkeypatch.setattr(characterise, "run", standing_in)
    characterise.characterise_points(project, [NEW], out, base=path)
    out.write_text(edit(out.read_text()))
    garbled = out.read_bytes()
    with pytest.raises(characterise.CharacteriseError, match=match) as refused:
        characterise.characterise_points(project, [("ss", 85, 1.4)], out, base=path)
    assert "remove it" in str(refused.value) and out.read_bytes() == garbled


def test_table_for_a_block(project):
    path = project / characterise.TABLE
    path.parent.mkdir(parents=True)
    small_table(path)
    out = out_of(project)
    assert characterise.table_for(project, "dldo10m") == path
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([characterise.EXTENDED, "extends:", "  path: tables/ct_comparator.yaml",
                              f'  sha256: "{sha256(path)}"', *path.read_text().split("\n")[1:]]))
    assert characterise.table_for(project, "dldo10m") == out
    path.write_text(path.read_text() + "\n")
    with pytest.raises(characterise.CharacteriseError, match="extends another version of tables/ct_comparator.yaml"
                                                             r".*`kealdosizer characterise --spec x.yaml`"):
        characterise.table_for(project, "dldo10m", "x.yaml")


@pytest.mark.parametrize("text, match", [
    ("cycle_note: 1\n", "points is not the last entry"),
])
def test_table_that_cannot_take_points(project, monkeypatch, text, match):
    path = small_table(project / "committed.yaml", tail=text)
    before = path.read_text()
    monkeypatch.setattr(characterise, "run", standing_in)
    with pytest.raises(characterise.CharacteriseError, match=match):
        characterise.characterise_points(project, [NEW], out_of(project), base=path)
    assert path.read_text() == before and not out_of(project).exists()


def test_points_of_the_specification_need_no_runs(project, monkeypatch):
    design = spec.load(ROOT / "specs" / "dldo10m.yaml")
    monkeypatch.setattr(characterise, "run", forbidden)
    points = [(point.process, point.temperature_c, point.vin_v) for point in design.corner_points]
    assert characterise.characterise_points(project, points, out_of(project), base=TABLE) == []
    assert not out_of(project).exists()


# progress

class Stream:
    """Keeps what is written and where each flush falls."""

    def __init__(self):
        self.parts = []

    def write(self, text):
        self.parts.append(text)

    def flush(self):
        self.parts.append(None)

    def lines(self):
        return "".join(part for part in self.parts if part is not None).split("\n")[:-1]


def test_each_run_is_reported_and_flushed_as_it_ends(project, monkeypatch):
    path = small_table(project / "committed.yaml")
    stream = Stream()
    monkeypatch.setattr(characterise, "run", standing_in)
    characterise.characterise_points(project, [("tt", 27, 1.8), NEW], out_of(project), 2, path, stream)
    lines = stream.lines()
    # the delay and trip benches at each of three biases at two points
    assert [line.split(" runs done")[0] for line in lines] == [f"characterise: {count} of 12" for count in range(1, 13)]
    assert sum("tt 27 C VIN 1.8 V" in line for line in lines) == 6
    assert sum("tt 125 C VIN 1.4 V" in line for line in lines) == 6
    # a flush follows each line
    assert [index for index, part in enumerate(stream.parts) if part is None] == \
        [index + 1 for index, part in enumerate(stream.parts) if part is not None and part.endswith("\n")]


def test_make_characterise_reports_each_run(tmp_path, monkeypatch, capsys):
    root = tmp_path / "project"
    (root / "tables").mkdir(parents=True)
    for item in (ROOT / "tables").iterdir():
        if item.name != "ct_comparator.yaml":
            (root / "tables" / item.name).symlink_to(item)
    (root / "signoff").symlink_to(ROOT / "signoff")
    for bound in characterise.BOUNDS:
        path = characterise.netlist_path(root, bound)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* stands in for the built netlist\n")
    whole = characterise.plan
    monkeypatch.setattr(characterise, "plan", lambda root, biases: [job for job in whole(root, biases)
                                                                     if job.bench in ("delay", "trip")][:10])
    monkeypatch.setattr(characterise, "run", standing_in)
    report = characterise.characterise(root, 2)
    assert len(report["runs"]) == 10 and (root / characterise.TABLE).is_file()
    lines = capsys.readouterr().err.split("\n")[:-1]
    assert [line.split(" runs done")[0] for line in lines] == [f"characterise: {count} of 10" for count in range(1, 11)]


def test_characterise_spec_through_the_command_line(project, monkeypatch, capsys):
    from kealdosizer import cli

    (project / "tables").mkdir()
    committed = project / characterise.TABLE
    shutil.copyfile(TABLE, committed)
    before = committed.read_bytes()
    text = (ROOT / "tests" / "cases" / "dldo10m_tt_hot.yaml").read_text()
    (project / "warm.yaml").write_text(text.replace("temperature_c: [125]", "temperature_c: [27]"))
    monkeypatch.setattr(characterise, "run", standing_in)
    monkeypatch.chdir(project)
    assert cli.main(["characterise", "--spec", "warm.yaml", "--jobs", "2"]) == 0
    out, err = capsys.readouterr()
    levels = sum(len(levels) for levels in yamlfile.load(TABLE)["biases"].values())
    assert out == (f"2 points added to build/dldo10m/ct_comparator.yaml, tt 27 C VIN 1.2 V, tt 27 C VIN 1.8 V; "
                   f"kealdosizer size dldo10m reads it, and tables/ct_comparator.yaml is unchanged\n")
    lines = err.split("\n")[:-1]
    # the delay and trip benches at every bias at two points
    assert [line.split(" runs done")[0] for line in lines] == [f"characterise: {count} of {4 * levels}"
                                                               for count in range(1, 4 * levels + 1)]
    assert all(line.endswith(("tt 27 C VIN 1.2 V", "tt 27 C VIN 1.8 V")) for line in lines)
    assert committed.read_bytes() == before
    table = project / "build" / "dldo10m" / "ct_comparator.yaml"
    added = [point for point in points_of(table) if point.get("added_for_spec")]
    assert len(added) == 2 * levels and {point["corner"] for point in added} == {"tt 27 C"}
    assert "tt_cold" not in out + err

    monkeypatch.setattr(characterise, "run", forbidden)
    assert cli.main(["characterise", "--spec", "warm.yaml"]) == 0
    assert capsys.readouterr().out == "build/dldo10m/ct_comparator.yaml already holds every corner point of warm.yaml\n"


# the plan of make characterise

def test_plan_runs_every_bench_at_every_bias():
    tables = Tables(ROOT / "tables")
    biases = characterise.sized_biases(ROOT)
    jobs = characterise.plan(ROOT, biases)
    for bound in characterise.BOUNDS:
        nominal = comparator.size(tables, bound).bias_current_a
        # the table calls this level nominal, and every factor gives its own level
        assert characterise.biases(TABLE, bound)[characterise.BIAS_FACTORS.index(1.0)] == pytest.approx(nominal)
        assert len(set(biases[bound])) == len(characterise.BIAS_FACTORS) and nominal in biases[bound]
        for bench in ("delay", "trip", "handover", "hold", "step"):
            runs = [job for job in jobs if job.bench == bench and job.bound == bound and not job.seed]
            assert {job.bias for job in runs} == set(biases[bound]), (bench, bound)
    # 40 seeds at two points, at the VrefL sized bias and the least VrefH bias
    seeded = [job for job in jobs if job.seed]
    assert {(job.bench, job.bound, job.bias) for job in seeded} == {
        ("trip", "low", biases["low"][2]), ("delay", "low", biases["low"][2]), ("trip", "high", min(biases["high"]))}
    assert len(seeded) == 3 * 2 * len(characterise.MISMATCH_SEEDS) == 240
    assert {(job.process, job.temperature_c, job.vin) for job in seeded} == {("ss", -40, 1.2), ("ss", 125, 1.2)}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """The points added at VIN 1.4 V, one delay run through run(), and the same deck run plainly, all at once."""
    for bound in characterise.BOUNDS:
        assert characterise.netlist_path(ROOT, bound).is_file(), "the comparator netlists are not built; run make"
    path = tmp_path_factory.mktemp("build") / "dldo10m" / "ct_comparator.yaml"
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
        added = characterise.characterise_points(ROOT, [NEW, NEW], path, 4, TABLE)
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
    assert new[:4] == [characterise.EXTENDED, "extends:", "  path: tables/ct_comparator.yaml",
                       f'  sha256: "{sha256(TABLE)}"']
    assert new[4:len(old) + 2] == old[1:-1]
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
    path = tmp_path / "build" / "dldo10m" / "ct_comparator.yaml"
    path.parent.mkdir(parents=True)
    shutil.copyfile(added[0], path)
    monkeypatch.setattr(characterise, "run", forbidden)
    assert characterise.characterise_points(ROOT, [NEW, ("tt", 125, 1.8)], path, base=TABLE) == []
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
                                             "vin": 1.8, "bias_a": 3e-7, "threshold_shift_v": -2e-3}
    trips = [("ss", 125, 1.2, -1.5e-3), ("ff", 125, 1.8, 2.5e-3)][::order]
    for index, (process, temperature, vin, trip) in enumerate(trips):
        report["runs"][f"trip_point_{index}"] = {"bench": "trip", "bound": "low", "process": process,
                                                 "temperature_c": temperature, "vin": vin, "bias_a": 3e-7,
                                                 "trip_v": trip}
    for kind, lowest in (("outside", 1.7), ("inside", 0.0)):
        report["runs"][f"handover_low_{kind}_ff_hot_1.8_300n"] = {
            "bench": "handover", "bound": "low", "process": "ff", "temperature_c": 125, "vin": 1.8, "bias_a": 3e-7,
            "lowest_v": lowest, "highest_v": 1.0 if kind == "inside" else 1.8}
    report["runs"].update(seeded("trip", [1e-3, -2e-3]))
    lines = characterise.summary(report)
    assert lines[0] == ("low 300 nA: falling 1.600 ns at ff -40 C VIN 1.2 V; rising 1.000 ns at "
                        f"{runs[0][0]} {runs[0][1]:g} C VIN 1.2 V; trip -1.50 mV at ss 125 C VIN 1.2 V to +2.50 mV at "
                        "ff 125 C VIN 1.8 V; 1 of 2 hand-overs right (wrong: inside at ff 125 C VIN 1.8 V); largest "
                        "shift -2.000 mV after the step at ff 125 C VIN 1.8 V; interleave period 8.500 uA")
    assert lines[1] == ("mismatch low 250 nA trip at ss -40 C VIN 1.2 V: 2 samples, mean -0.500 mV, sigma 2.121 mV, "
                        "worst -2.000 mV (seed 2)")


def test_summary_counts_a_missed_decision_as_the_worst():
    report = {"biases": {"low": [3e-7]}, "runs": {
        "a": {"bench": "delay", "bound": "low", "process": "ss", "temperature_c": 125, "vin": 1.2, "bias_a": 3e-7,
              "delay_falling_2e+07": 1.4e-9, "delay_rising_2e+07": 1e-9},
        "b": {"bench": "delay", "bound": "low", "process": "tt", "temperature_c": 125, "vin": 1.8, "bias_a": 3e-7,
              "missed_falling_2e+07": 1, "delay_rising_2e+07": 1e-9}}}
    assert "falling inf ns at tt 125 C VIN 1.8 V" in characterise.summary(report)[0]
    assert "interleave period not run" in characterise.summary(report)[0]


# the CT comparator page's tables

@pytest.mark.parametrize("order", [1, -1])
def test_result_tables_pick_the_worst_point_in_either_order(tmp_path, order):
    points = [("tt", -40, 1.2), ("ss", 125, 1.8)][::order]
    path = small_table(tmp_path / "ct_comparator.yaml", points=points)
    data = yamlfile.load(path)
    # the ss_hot point of the low bound at 2e-07 A decides later and trips lower than the tt_cold one
    text = path.read_text()
    blocks = text.split("\n  - bound: ")
    for index, block in enumerate(blocks):
        if block.startswith("low\n    bias_a: 2e-07") and "process: ss" in block:
            blocks[index] = block.replace("falling_s_at_20_mv_per_ns: 4e-09", "falling_s_at_20_mv_per_ns: 5e-09") \
                .replace("trip_v: 0.001", "trip_v: -0.002")
    path.write_text("\n  - bound: ".join(blocks))
    assert data["points"]
    table = characterise.result_tables(path, "low", 2e-7)
    summary = [line for line in table.split("\n") if line.startswith("| 200 nA")][0]
    assert summary.startswith("| 200 nA | 5.000 ns | ss, VIN 1.8 V | 4.000 ns |")
    assert "| -2.00 mV to +1.00 mV |" in summary
