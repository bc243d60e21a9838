import ast
import hashlib
import json
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from kealdosizer import characterise, cli, sizes
from kealdosizer.sizing import loop, solver


ROOT = Path(__file__).resolve().parents[1]
FIRST_CUT = {"power_stage": {"m1_length_um": 0.35, "m1_width_um": 640.0, "cc_farad": 20.0e-12}}
# sizes in the layout that kealdosizer size writes, at the biases that the comparator table holds
SIZED = {
    "power_stage": {"m1_length_um": 0.35, "m1_width_um": 1180.0, "cc_farad": 2.53009e-11},
    "m1_fingers": 118,
    "m1_finger_um": 10.0,
    "mim_units": 20,
    "control": dict(solver.CHOSEN_LAW, large_current_a=0.01, fine_packet_c=1e-13, bleeder_width_um=6.0,
                    bleeder_length_um=0.5),
    "comparators": {"low": {"bias_a": 2.5e-07, "cycle_current_a": 8.794e-06, "worst_falling_delay_s": 1.496e-09,
                            "worst_point": "ss_cold VIN 1.2 V"},
                    "high": {"bias_a": 5.625e-08, "cycle_current_a": 2.203e-06}},
}


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def record(project, design, spec_path, table):
    """Sizes of a design as kealdosizer size writes them, recorded from spec_path (relative to the project)."""
    path = project / "build" / design / "sizes.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(dict(table, spec={"path": spec_path, "sha256": sha256(project / spec_path)})))
    return path


@pytest.fixture
def project(tmp_path, root):
    shutil.copytree(root / "specs", tmp_path / "specs")
    (tmp_path / "tables").symlink_to(root / "tables")
    record(tmp_path, "dldo10m", "specs/dldo10m.yaml", FIRST_CUT)
    return tmp_path


@pytest.fixture
def sized(project):
    record(project, "dldo10m", "specs/dldo10m.yaml", SIZED)
    return project


# building

def test_build_writes_netlist_layout_and_report(project, monkeypatch, capsys):
    monkeypatch.chdir(project)
    assert cli.main(["build", "dldo10m", "--spec", "specs/dldo10m.yaml"]) == 0
    out = project / "build" / "dldo10m"
    assert (out / "netlist" / "power_stage.spice").read_text().startswith("* power_stage: written by")
    for bound in ("low", "high"):
        text = (out / "netlist" / f"ct_comparator_{bound}.spice").read_text()
        assert text.startswith(f"* ct_comparator_{bound}: written by")
        assert f".subckt ct_comparator_{bound} " in text
    assert (out / "gds" / "power_stage.gds").stat().st_size > 0
    report = json.loads((out / "power_stage.json").read_text())
    assert report["cc_units"] == 16 and report["fingers"] == 64 and report["strap_current_ma"] == 10.0

    # one line naming what was written
    printed = capsys.readouterr().out
    assert printed == ("build/dldo10m: netlist/power_stage.spice, netlist/ct_comparator_low.spice, "
                       "netlist/ct_comparator_high.spice, gds/power_stage.gds and power_stage.json written; "
                       "M1 64 fingers of 10 um, C_C 16 units in 4 rows of 4\n")


def test_missing_design_fails(project, monkeypatch, capsys):
    monkeypatch.chdir(project)
    assert cli.main(["build", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_spec_without_the_load_current_fails(project, monkeypatch, capsys):
    spec = project / "specs" / "dldo10m.yaml"
    spec.write_text(spec.read_text().replace("  max_a: 10.0e-3\n", ""))
    record(project, "dldo10m", "specs/dldo10m.yaml", FIRST_CUT)
    monkeypatch.chdir(project)
    assert cli.main(["build", "dldo10m"]) == 1
    assert "load.max_a" in capsys.readouterr().err


def test_garbled_sizes_fail(project, monkeypatch, capsys):
    (project / "build" / "dldo10m" / "sizes.json").write_text('{"power_stage": {"m1_length_um": 0.35, "m1_width_um": [\n')
    monkeypatch.chdir(project)
    assert cli.main(["build", "dldo10m"]) == 1
    assert "YAML" in capsys.readouterr().err


def test_build_refuses_a_spec_changed_since_sizing(project, monkeypatch, capsys):
    spec = project / "specs" / "dldo10m.yaml"
    spec.write_text(spec.read_text().replace("  max_a: 10.0e-3\n", "  max_a: 5.0e-3\n"))
    monkeypatch.chdir(project)
    assert cli.main(["build", "dldo10m"]) == 1
    err = capsys.readouterr().err
    assert "specs/dldo10m.yaml has changed since build/dldo10m/sizes.json was sized from it" in err
    assert "`kealdosizer size dldo10m --spec specs/dldo10m.yaml`" in err
    assert not (project / "build" / "dldo10m" / "netlist").exists()


@pytest.mark.parametrize("entry, message", [
    (None, "records no specification (no key 'spec')"),
    ("specs/dldo10m.yaml", "the key 'spec' is garbled"),
    ({"path": "specs/dldo10m.yaml"}, "the key 'spec' is garbled"),
    ({"path": "specs/dldo10m.yaml", "sha256": "0" * 63}, "the key 'spec' is garbled"),
    ({"path": "specs/dldo10m.yaml", "sha256": "G" * 64}, "the key 'spec' is garbled"),
    ({"path": 7, "sha256": "0" * 64}, "the key 'spec' is garbled"),
    ({"path": "specs/nokit.yaml", "sha256": "0" * 64}, "was sized from specs/nokit.yaml, which cannot be read"),
])
def test_build_refuses_a_missing_or_garbled_record(project, monkeypatch, capsys, entry, message):
    table = dict(FIRST_CUT) if entry is None else dict(FIRST_CUT, spec=entry)
    (project / "build" / "dldo10m" / "sizes.json").write_text(json.dumps(table))
    monkeypatch.chdir(project)
    assert cli.main(["build", "dldo10m"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("kealdosizer: build/dldo10m/sizes.json") and message in err
    assert "`kealdosizer size dldo10m --spec PATH`" in err
    assert not (project / "build" / "dldo10m" / "netlist").exists()


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("droop_max_v: 0.180", "droop_max_v: 0.150"),
    lambda text: text,
])
def test_build_with_spec_refuses_sizes_of_another_spec(project, monkeypatch, capsys, edit):
    other = project / "specs" / "other.yaml"
    other.write_text(edit((project / "specs" / "dldo10m.yaml").read_text()))
    record(project, "dldo10m", "specs/other.yaml", FIRST_CUT)
    monkeypatch.chdir(project)
    assert cli.main(["build", "dldo10m", "--spec", "specs/dldo10m.yaml"]) == 1
    err = capsys.readouterr().err
    assert "build/dldo10m/sizes.json was sized from specs/other.yaml" in err
    assert "remove build/dldo10m/sizes.json and rerun `make`" in err
    assert not (project / "build" / "dldo10m" / "netlist").exists()


def test_build_with_spec_refuses_the_spec_changed_since_sizing(project, monkeypatch, capsys):
    spec = project / "specs" / "dldo10m.yaml"
    spec.write_text(spec.read_text() + "\n")
    monkeypatch.chdir(project)
    assert cli.main(["build", "dldo10m", "--spec", "specs/dldo10m.yaml"]) == 1
    err = capsys.readouterr().err
    assert "specs/dldo10m.yaml has changed since" in err and "remove build/dldo10m/sizes.json and rerun `make`" in err


def test_build_refuses_sizes_of_another_block(project, monkeypatch, capsys):
    shutil.copyfile(ROOT / "tests" / "cases" / "dldo5m.yaml", project / "dldo5m.yaml")
    record(project, "dldo10m", "dldo5m.yaml", FIRST_CUT)
    monkeypatch.chdir(project)
    assert cli.main(["build", "dldo10m"]) == 1
    assert "a specification of dldo5m, not of dldo10m" in capsys.readouterr().err


def test_makefile_builds_from_the_locked_spec(root):
    recipes = [line.strip() for line in (root / "Makefile").read_text().split("\n") if " kealdosizer build " in line]
    assert recipes == ["$(BIN)/python -m kealdosizer build $(DESIGN) --spec specs/$(DESIGN).yaml"]


def test_package_build_stays_out_of_the_design_outputs(root):
    # make installs the package before it builds the design, so a clone that has been made shows what pip leaves
    assert (root / ".venv").is_dir(), "run make first"
    assert not (root / "build" / "lib").exists()
    assert not list((root / "build").glob("bdist.*"))


# sizing, with the solver standing in

ROW = solver.Row("droop", 0.15, 0.18, "max", "tt_hot VIN 1.8 V")
PREDICTION = [{"point": "tt_hot VIN 1.8 V", "droop_mv": 150.0}]


class StandIn:
    """Takes the place of solver.Solver, giving the first-cut sizes and keeping the comparator table it was given."""

    tables = []
    refused = []

    def __init__(self, design_spec, tables_folder, comparator_table, workers=None, spec_path="SPEC"):
        StandIn.tables.append(Path(comparator_table))

    def solve(self, accept=()):
        refused = [name for name in StandIn.refused if name not in accept]
        unmet = sorted(set(accept) | set(StandIn.refused))
        return solver.Result(json.loads(json.dumps(SIZED)), [ROW], PREDICTION, 1.0, 1, unmet, refused)


@pytest.fixture
def standing_in(monkeypatch):
    monkeypatch.setattr(solver, "Solver", StandIn)
    monkeypatch.setattr(StandIn, "tables", [])
    monkeypatch.setattr(StandIn, "refused", [])
    return StandIn


def last_build(project, design):
    out = project / "build" / design
    for name in ("netlist", "gds"):
        (out / name).mkdir(parents=True, exist_ok=True)
        (out / name / "stale").write_text("from the last build\n")
    (out / "power_stage.json").write_text("{}\n")
    return out


def test_size_records_the_spec_and_removes_the_last_build(project, standing_in, monkeypatch, capsys):
    other = project / "specs" / "other.yaml"
    other.write_text((project / "specs" / "dldo10m.yaml").read_text().replace("0.180", "0.170"))
    out = last_build(project, "dldo10m")
    (out / "ct_comparator.json").write_text("{}\n")
    monkeypatch.chdir(project)
    assert cli.main(["size", "dldo10m", "--spec", "specs/other.yaml", "--accept-unmet", "leakage_onto_g"]) == 0
    written = json.loads((out / "sizes.json").read_text())
    assert written["spec"] == {"path": "specs/other.yaml", "sha256": sha256(other)}
    assert written["m1_fingers"] == 118 and written["rows"][0]["name"] == "droop"
    assert not any((out / name).exists() for name in ("netlist", "gds", "power_stage.json"))
    assert (out / "ct_comparator.json").is_file() and (out / "prediction.csv").is_file()
    assert "the netlists, layout and report of the last build removed" in capsys.readouterr().out

    # the next build refuses the sizes of the other spec
    assert cli.main(["build", "dldo10m", "--spec", "specs/dldo10m.yaml"]) == 1
    assert "was sized from specs/other.yaml" in capsys.readouterr().err


def test_size_records_a_spec_outside_the_project_by_its_whole_path(project, standing_in, tmp_path_factory,
                                                                    monkeypatch):
    outside = tmp_path_factory.mktemp("elsewhere") / "dldo10m.yaml"
    shutil.copyfile(project / "specs" / "dldo10m.yaml", outside)
    monkeypatch.chdir(project)
    assert cli.main(["size", "dldo10m", "--spec", str(outside), "--accept-unmet", "leakage_onto_g"]) == 0
    written = json.loads((project / "build" / "dldo10m" / "sizes.json").read_text())
    assert written["spec"] == {"path": str(outside.resolve()), "sha256": sha256(outside)}
    assert sizes.sized_spec(written, project / "build" / "dldo10m" / "sizes.json", project) == outside.resolve()


@pytest.mark.parametrize("spec_flag, make", [
    ([], 'make ACCEPT_UNMET="droop opposite_margin leakage_onto_g"'),
    (["--spec", "specs/dldo10m.yaml"], 'make ACCEPT_UNMET="droop opposite_margin leakage_onto_g"'),
    (["--spec", "specs/other.yaml"], None),
])
def test_refused_size_gives_the_best_sizes_and_how_to_accept(project, standing_in, monkeypatch, capsys, spec_flag,
                                                              make):
    shutil.copyfile(project / "specs" / "dldo10m.yaml", project / "specs" / "other.yaml")
    standing_in.refused = ["droop"]
    out = last_build(project, "dldo10m")
    before = (out / "sizes.json").read_bytes()
    monkeypatch.chdir(project)
    assert cli.main(["size", "dldo10m", *spec_flag, "--accept-unmet", "opposite_margin", "leakage_onto_g"]) == 1
    err = capsys.readouterr().err
    assert "unmet rows not accepted: droop;" in err
    assert ("best sizes found: M1 118 fingers of 10 um (1180 um), C_C 20 units, VrefL bias 250 nA, "
            "VrefH bias 56.25 nA") in err
    assert "--accept-unmet droop opposite_margin leakage_onto_g" in err
    assert (make in err) if make else ("ACCEPT_UNMET" not in err)
    # a refusal leaves the last sizes and build as they were
    assert (out / "sizes.json").read_bytes() == before
    assert (out / "netlist" / "stale").is_file() and (out / "power_stage.json").is_file()


def test_row_that_cannot_be_judged_names_make_as_well(project, standing_in, monkeypatch, capsys):
    monkeypatch.chdir(project)
    assert cli.main(["size", "dldo10m", "--accept-unmet", "droop"]) == 1
    err = capsys.readouterr().err
    assert "--accept-unmet droop leakage_onto_g" in err and 'make ACCEPT_UNMET="droop leakage_onto_g"' in err
    assert standing_in.tables == []


def extended(project, block, base_hash):
    path = project / "build" / block / "ct_comparator.yaml"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = (project / characterise.TABLE).read_text().split("\n", 1)[1]
    path.write_text("\n".join([characterise.EXTENDED, "extends:", f"  path: {characterise.TABLE.as_posix()}",
                               f'  sha256: "{base_hash}"', text]))
    return path


def test_size_reads_the_table_of_its_block_where_it_extends_the_committed_one(project, standing_in, monkeypatch):
    monkeypatch.chdir(project)
    assert cli.main(["size", "dldo10m", "--accept-unmet", "leakage_onto_g"]) == 0
    assert standing_in.tables == [Path(characterise.TABLE)]
    path = extended(project, "dldo10m", sha256(project / characterise.TABLE))
    assert cli.main(["size", "dldo10m", "--accept-unmet", "leakage_onto_g"]) == 0
    assert standing_in.tables[-1] == Path("build/dldo10m/ct_comparator.yaml") and path.is_file()


@pytest.mark.parametrize("base_hash, message", [
    ("0" * 64, "extends another version of tables/ct_comparator.yaml"),
    ("0" * 12, "no extends entry with the SHA-256"),
])
def test_size_refuses_a_table_of_its_block_on_another_base(project, standing_in, monkeypatch, capsys, base_hash,
                                                           message):
    extended(project, "dldo10m", base_hash)
    monkeypatch.chdir(project)
    assert cli.main(["size", "dldo10m", "--accept-unmet", "leakage_onto_g"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("kealdosizer: build/dldo10m/ct_comparator.yaml") and message in err
    assert "`kealdosizer characterise --spec specs/dldo10m.yaml`" in err
    assert standing_in.tables == []


# a variant under its own name, sized by the solver

@pytest.fixture(scope="module")
def five(tmp_path_factory):
    project = tmp_path_factory.mktemp("dldo5m")
    shutil.copytree(ROOT / "specs", project / "specs")
    (project / "tables").symlink_to(ROOT / "tables")
    shutil.copyfile(ROOT / "tests" / "cases" / "dldo5m.yaml", project / "dldo5m.yaml")
    out = last_build(project, "dldo5m")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(project)
        sized_status = cli.main(["size", "dldo5m", "--spec", "dldo5m.yaml", "--accept-unmet", *solver.ROWS,
                                 "--jobs", "2"])
        removed = not any((out / name).exists() for name in ("netlist", "gds", "power_stage.json"))
        built_status = cli.main(["build", "dldo5m"])
        loop_status = cli.main(["loop", "--sizes", "build/dldo5m/sizes.json"])
    return {"project": project, "out": out, "status": (sized_status, built_status, loop_status), "removed": removed}


def test_variant_sizes_and_builds_under_its_own_name(five):
    out = five["out"]
    assert five["status"] == (0, 0, 0)
    assert five["removed"]
    written = json.loads((out / "sizes.json").read_text())
    assert written["spec"] == {"path": "dldo5m.yaml", "sha256": sha256(five["project"] / "dldo5m.yaml")}
    assert written["control"]["large_current_a"] == 5e-3
    stage = json.loads((out / "power_stage.json").read_text())
    assert stage["strap_current_ma"] == 5.0
    assert stage["fingers"] == written["m1_fingers"] and stage["cc_units"] == written["mim_units"]
    assert (out / "gds" / "power_stage.gds").stat().st_size > 0
    assert not (five["project"] / "build" / "dldo10m").exists()


def test_variant_loop_runs_on_its_own_spec(five, monkeypatch, capsys):
    monkeypatch.chdir(five["project"])
    assert cli.main(["loop", "--sizes", "build/dldo5m/sizes.json", "--duration", "300n"]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0] == "point = tt 125 C VIN 1.8 V"
    assert lines[1].startswith("design = dldo5m, build/dldo5m/sizes.json sized from dldo5m.yaml, M1 ")
    assert lines[2] == "step = 0.1 mA to 10 mA at 20 ns, a rise in load"


# the loop command

def test_loop_takes_the_sized_design(sized, monkeypatch, capsys):
    monkeypatch.chdir(sized)
    assert cli.main(["loop", "--duration", "100n"]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[:3] == ["point = tt 125 C VIN 1.8 V",
                         "design = dldo10m, build/dldo10m/sizes.json sized from specs/dldo10m.yaml, M1 1180 um, "
                         "C_C 25.30 pF, law slope_regulated (g)",
                         "step = 0.1 mA to 10 mA at 20 ns, a rise in load"]
    assert cli.main(["loop", "--duration", "100n", "--first-cut", "--process", "ss", "--temperature", "-40",
                     "--vin", "1.2"]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[:2] == ["point = ss -40 C VIN 1.2 V",
                         "design = the first-cut stage, M1 640 um, C_C 20.24 pF, law valley (b)"]


def test_loop_refuses_a_spec_changed_since_sizing(sized, monkeypatch, capsys):
    spec = sized / "specs" / "dldo10m.yaml"
    spec.write_text(spec.read_text().replace("100.0e-12", "50.0e-12"))
    monkeypatch.chdir(sized)
    assert cli.main(["loop", "--duration", "100n"]) == 1
    err = capsys.readouterr().err
    assert "specs/dldo10m.yaml has changed since build/dldo10m/sizes.json was sized from it" in err
    assert "`kealdosizer size dldo10m --spec specs/dldo10m.yaml`" in err and "--first-cut" in err


def test_loop_refuses_sizes_that_record_no_spec(sized, monkeypatch, capsys):
    (sized / "build" / "dldo10m" / "sizes.json").write_text(json.dumps(SIZED))
    monkeypatch.chdir(sized)
    assert cli.main(["loop", "--duration", "100n"]) == 1
    assert "records no specification (no key 'spec')" in capsys.readouterr().err


def test_loop_messages_name_the_flags(sized, monkeypatch, capsys):
    monkeypatch.chdir(sized)
    assert cli.main(["loop", "--first-cut", "--law", "slope_regulated"]) == 1
    assert "(--turn-off) above zero" in capsys.readouterr().err
    assert cli.main(["loop", "--large=-1m"]) == 1
    assert "--large must not be negative" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ('{"m1_fingers": 118}\n', "power_stage"),
    (json.dumps(FIRST_CUT), "not written by kealdosizer size"),
    ('{"power_stage": [\n', "YAML"),
])
def test_loop_with_garbled_sizes_fails(tmp_path, root, monkeypatch, capsys, text, message):
    garbled = tmp_path / "dldo10m" / "sizes.json"
    garbled.parent.mkdir()
    garbled.write_text(text)
    monkeypatch.chdir(root)
    assert cli.main(["loop", "--sizes", str(garbled)]) == 1
    assert message in capsys.readouterr().err


def help_entries(text):
    """The help of each option, joined onto one line, by its first flag."""
    entries, current = {}, None
    for line in text.split("options:", 1)[1].split("\n"):
        match = re.match(r"  (-[-\w]+)", line)
        if match:
            current = match[1]
            entries[current] = line
        elif current and line.startswith("      "):
            entries[current] += " " + line.strip()
    return {flag: " ".join(entry.split()) for flag, entry in entries.items()}


def test_loop_help_gives_defaults_units_and_laws(monkeypatch, capsys):
    with pytest.raises(SystemExit) as done:
        cli.main(["loop", "--help"])
    assert done.value.code == 0
    entries = help_entries(capsys.readouterr().out)
    assert set(entries) == {"-h", "--process", "--temperature", "--vin", "--sizes", "--first-cut", "--law", "--alpha",
                            "--large", "--small", "--delay", "--turn-off", "--low", "--high", "--duration", "--csv",
                            "--plot"}
    for flag, entry in entries.items():
        if flag != "-h":
            assert "(default: " in entry, flag
    units = {"--temperature": "(default: 125 C)", "--vin": "(default: 1.8 V)", "--low": "(default: 0.1m A)",
             "--high": "(default: 10m A)", "--duration": "(default: 1u s)", "--process": "(default: tt)",
             "--delay": "in s", "--turn-off": "in s", "--large": "in A", "--small": "in A", "--alpha": "no unit"}
    for flag, unit in units.items():
        assert unit in entries[flag], flag

    letters = {name: re.search(r"\(law (\w)\)$", text)[1] for name, text in loop.LAWS.items()}
    assert len(set(letters.values())) == len(loop.LAWS)
    for name, letter in letters.items():
        assert f"{name} ({letter})" in entries["--law"], name
    assert f"{solver.CHOSEN_LAW['law']} ({letters[solver.CHOSEN_LAW['law']]}) for the sizes of kealdosizer size" \
        in entries["--law"]


@pytest.mark.parametrize("flags, message", [
    (["--process", "TT"], "--process TT: the device tables hold tt, ss and ff"),
    (["--process", "sf"], "--process sf: the device tables hold tt, ss and ff"),
    (["--temperature", "27"], "--temperature 27: tables/ct_comparator.yaml holds comparator delays at tt at -40 "
                              "and 125 C"),
    (["--temperature", "26", "--delay", "1n"], "--temperature 26: the device tables hold -40, 27 and 125 C"),
    (["--temperature", "hot"], "--temperature hot: not a number of degrees Celsius"),
    (["--temperature", "nan"], "--temperature nan: not a number of degrees Celsius"),
    (["--vin", "1.5"], "--vin 1.5: tables/ct_comparator.yaml holds comparator delays at tt 125 C at VIN 1.2 and "
                       "1.8 V"),
    (["--vin", "1.81", "--delay", "1n"], "--vin 1.81: the model needs VIN above VrefH, 1.025 V, and the device "
                                         "tables reach 1.8 V"),
    (["--vin", "1.025", "--delay", "1n"], "--vin 1.025: the model needs VIN above VrefH"),
    (["--vin", "high"], "--vin high: not a number of volts"),
    (["--low", "1m", "--high", "1m"], "--low 1m and --high 1m are the same load"),
])
def test_loop_refuses_a_point_outside_the_tables(root, monkeypatch, capsys, flags, message):
    monkeypatch.chdir(root)
    monkeypatch.setattr(loop.Loop, "simulate", lambda *args: pytest.fail("ran the model"))
    assert cli.main(["loop", "--first-cut", *flags]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith(f"kealdosizer: {message}") and "Traceback" not in captured.err
    assert captured.out == ""


def figures_of(text):
    return dict(line.split(" = ", 1) for line in text.strip().split("\n"))


@pytest.mark.parametrize("low, high, edge, shown, hidden", [
    ("0.1m", "10m", "rise", ("droop_mv", "valley_ns", "highest_after_valley_v"),
     ("rise_mv", "peak_ns", "lowest_after_peak_v")),
    ("10m", "0.1m", "fall", ("rise_mv", "peak_ns", "lowest_after_peak_v"),
     ("droop_mv", "valley_ns", "highest_after_valley_v")),
])
def test_loop_gives_the_figures_of_the_edge_it_ran(sized, monkeypatch, capsys, low, high, edge, shown, hidden):
    monkeypatch.chdir(sized)
    assert cli.main(["loop", "--low", low, "--high", high, "--duration", "600n"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["step"] == f"{float(low[:-1]):g} mA to {float(high[:-1]):g} mA at 20 ns, a {edge} in load"
    for name in (*shown, "opposite_margin_mv", "recovery_ns", "reversals"):
        assert name in figures, name
    for name in hidden:
        assert name not in figures, name
    # VOUT moves the way the edge drives it: down for a rise in load, up for a fall
    assert float(figures[shown[0]]) > 10.0
    extreme = float(figures[shown[2]])
    assert extreme > 0.9 if edge == "rise" else extreme < 1.1


def test_recovery_that_never_ends_prints_never(root, monkeypatch, capsys):
    monkeypatch.chdir(root)
    assert cli.main(["loop", "--first-cut", "--duration", "40n"]) == 0
    out = capsys.readouterr().out
    assert figures_of(out)["recovery_ns"] == "never" and "inf" not in out


def test_loop_writes_the_waveform_and_a_plot(sized, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(sized)
    table, picture = tmp_path / "step.csv", tmp_path / "step.png"
    assert cli.main(["loop", "--duration", "300n", "--csv", str(table), "--plot", str(picture)]) == 0
    out = capsys.readouterr().out
    assert f"waveform = {table}\n" in out and f"plot = {picture}\n" in out

    lines = table.read_text().split("\n")
    assert lines[0] == "time_s,vout_v,g_v,b_v,load_a,m1_current_a" and lines[-1] == ""
    rows = [[float(value) for value in line.split(",")] for line in lines[1:-1]]
    assert len(rows) > 100 and all(len(row) == 6 for row in rows)
    times = [row[0] for row in rows]
    assert times[0] == 0 and times[-1] == pytest.approx(300e-9) and times == sorted(times)
    assert rows[0][4] == pytest.approx(0.1e-3) and rows[-1][4] == pytest.approx(10e-3)
    assert min(row[1] for row in rows) < 0.975 < rows[0][1] == pytest.approx(1.0, abs=1e-3)
    # at rest M1 carries the load
    assert rows[0][5] == pytest.approx(0.1e-3, rel=0.02)

    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_marks_each_coarse_event(tmp_path, monkeypatch):
    import numpy as np

    drawn = []
    from matplotlib.axes import Axes
    original = Axes.axvline

    def keep(axes, x=0, *args, **kwargs):
        drawn.append(x)
        return original(axes, x, *args, **kwargs)

    monkeypatch.setattr(Axes, "axvline", keep)
    time = np.linspace(0, 100e-9, 11)
    trace = loop.Trace(time, np.full(11, 1.0), np.full(11, 0.9), np.full(11, 0.3), np.full(11, 1e-3),
                       np.full(11, 1e-3), [(30e-9, "down event, large enabled"), (40e-9, "clamp armed"),
                                           (60e-9, "up event, large off"), (70e-9, "down event ended")])
    cli.plot_waveform(trace, loop.Control(), tmp_path / "events.png", "events")
    assert drawn == pytest.approx([30.0, 30.0, 60.0, 60.0])
    assert (tmp_path / "events.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_loop_output_that_cannot_be_written_fails(root, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(root)
    assert cli.main(["loop", "--first-cut", "--duration", "40n", "--csv", str(tmp_path / "nokit" / "step.csv")]) == 1
    assert "No such file or directory" in capsys.readouterr().err


# commands in messages

def message_texts(path):
    """The string constants of a module, the literal parts of f-strings among them, without its docstrings."""
    tree = ast.parse(path.read_text())
    docstrings = {id(node.body[0].value) for node in ast.walk(tree)
                  if isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef)) and node.body
                  and isinstance(node.body[0], ast.Expr) and isinstance(node.body[0].value, ast.Constant)}
    return [node.value for node in ast.walk(tree)
            if isinstance(node, ast.Constant) and isinstance(node.value, str) and id(node) not in docstrings]


def test_messages_give_commands_in_the_form_the_readme_sets_up(root):
    project = tomllib.loads((root / "pyproject.toml").read_text())
    assert project["project"]["scripts"]["kealdosizer"] == "kealdosizer.cli:main"
    readme = (root / "README.md").read_text()
    section = readme.split("## Command line", 1)[1].split("\n## ", 1)[0]
    assert "`. .venv/bin/activate` puts `kealdosizer` on PATH" in section
    for module in (cli, characterise, sizes):
        texts = message_texts(Path(module.__file__))
        assert not [text for text in texts if "python -m kealdosizer" in text], module.__name__
        commands = {command for text in texts for command in re.findall(r"`((?:\.venv/bin/)?[\w.]+)[ `]", text)}
        assert commands and commands <= {"kealdosizer", "make"}, (module.__name__, commands)
