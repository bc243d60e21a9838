import json
import shutil

import pytest

from kealdosizer import cli


FIRST_CUT = {"power_stage": {"m1_length_um": 0.35, "m1_width_um": 640.0, "cc_farad": 20.0e-12}}


@pytest.fixture
def project(tmp_path, root):
    shutil.copytree(root / "specs", tmp_path / "specs")
    (tmp_path / "tables").symlink_to(root / "tables")
    (tmp_path / "build" / "dldo10m").mkdir(parents=True)
    (tmp_path / "build" / "dldo10m" / "sizes.json").write_text(json.dumps(FIRST_CUT))
    return tmp_path


def test_build_writes_netlist_layout_and_report(project):
    report = cli.build("dldo10m", project)
    out = project / "build" / "dldo10m"
    assert (out / "netlist" / "power_stage.spice").read_text().startswith("* power_stage: written by")
    for bound in ("low", "high"):
        text = (out / "netlist" / f"ct_comparator_{bound}.spice").read_text()
        assert text.startswith(f"* ct_comparator_{bound}: written by")
        assert f".subckt ct_comparator_{bound} " in text
    assert (out / "gds" / "power_stage.gds").stat().st_size > 0
    assert json.loads((out / "power_stage.json").read_text()) == json.loads(json.dumps(report))
    assert report["cc_units"] == 16 and report["fingers"] == 64


def test_missing_design_fails(project, monkeypatch, capsys):
    monkeypatch.chdir(project)
    assert cli.main(["build", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_spec_without_the_load_current_fails(project, monkeypatch, capsys):
    spec = project / "specs" / "dldo10m.yaml"
    spec.write_text(spec.read_text().replace("  max_a: 10.0e-3\n", ""))
    monkeypatch.chdir(project)
    assert cli.main(["build", "dldo10m"]) == 1
    assert "load.max_a" in capsys.readouterr().err


def test_garbled_sizes_fail(project, monkeypatch, capsys):
    (project / "build" / "dldo10m" / "sizes.json").write_text('{"power_stage": {"m1_length_um": 0.35, "m1_width_um": [\n')
    monkeypatch.chdir(project)
    assert cli.main(["build", "dldo10m"]) == 1
    assert "YAML" in capsys.readouterr().err


def test_package_build_stays_out_of_the_design_outputs(root):
    # make installs the package before it builds the design, so a clone that has been made shows what pip leaves
    assert (root / ".venv").is_dir(), "run make first"
    assert not (root / "build" / "lib").exists()
    assert not list((root / "build").glob("bdist.*"))


# the loop command

def test_loop_takes_the_sized_design(root, monkeypatch, capsys):
    monkeypatch.chdir(root)
    sized = json.loads((root / "build" / "dldo10m" / "sizes.json").read_text())
    assert cli.main(["loop", "--duration", "100n"]) == 0
    out = capsys.readouterr().out
    assert out.startswith(f"design = build/dldo10m/sizes.json, M1 {sized['power_stage']['m1_width_um']:g} um")
    assert f", {sized['control']['law']}\n" in out.splitlines(keepends=True)[0]
    assert cli.main(["loop", "--duration", "100n", "--first-cut"]) == 0
    assert capsys.readouterr().out.startswith("design = the first-cut stage, M1 640 um, C_C 20.24 pF, valley")


def test_loop_messages_name_the_flags(root, monkeypatch, capsys):
    monkeypatch.chdir(root)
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
