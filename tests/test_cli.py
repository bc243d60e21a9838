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
    assert (out / "netlist" / "ct_comparator.spice").read_text().startswith("* ct_comparator: written by")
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
