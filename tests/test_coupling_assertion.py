import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kealdosizer import cli, coupling
from kealdosizer.devices import Tables

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "power_stage_extracted.spice"
LIMITS = ROOT / "signoff" / "dldo10m.limits.toml"


class HandTables:
    """Fixed figures per micrometre, so that the assertion can be worked by hand."""

    def __init__(self, leakage_per_um=1e-9, cgg_per_um=2e-15, cgd_per_um=0.5e-15):
        self.leakage_per_um, self.cgg_per_um, self.cgd_per_um = leakage_per_um, cgg_per_um, cgd_per_um

    def off_current_per_um(self, *args, **kwargs):
        return self.leakage_per_um

    def vgs_for_current(self, *args, **kwargs):
        return 0.6

    def point(self, *args, **kwargs):
        return {"cgg_per_um": self.cgg_per_um, "cgd_per_um": self.cgd_per_um}


def hand_stage():
    return coupling.Extracted(
        fingers=(coupling.Finger(10, 0.35, 2),),
        capacitors=(("G", "VOUT", 25, 25, 1), ("VOUT", "VOUT", 25, 5, 1)),
        wiring={frozenset(("G", "VOUT")): 1e-12, frozenset(("G", "VIN")): 0.1e-12, frozenset(("G", "VSS")): 0.05e-12,
                frozenset(("VIN", "VOUT")): 5e-12},
        path="hand",
    )


def test_assertion_by_hand():
    point = coupling.assertion(HandTables(), hand_stage(), "tt", 27, "nom", 1.8, 10e-3, 1.0)

    # 20 um of M1 gives Cgg 40 fF and Cgd 10 fF. One nominal unit is 2 fF/um2 over (25 + 0.15) um squared.
    mim = 2e-15 * 25.15 ** 2
    coupled = mim + 10e-15 + 1e-12
    rest = 30e-15 + 0.1e-12 + 0.05e-12
    assert point["mim_f"] == pytest.approx(1.2650450e-12)
    assert point["cc_f"] == pytest.approx(coupled)
    assert point["cg_f"] == pytest.approx(rest)
    assert point["efficiency"] == pytest.approx(coupled / (coupled + rest))
    assert point["efficiency"] == pytest.approx(0.92668, abs=1e-5)
    assert point["mim_only"] == pytest.approx(mim / (mim + 40e-15 + 1.15e-12))
    assert point["gate_v"] == pytest.approx(1.2)


def test_gate_parks_at_vin_where_m1_leaks_more_than_the_load():
    tables = HandTables(leakage_per_um=5e-6)
    assert coupling.assertion(tables, hand_stage(), "ff", 125, "low", 1.8, 100e-6, 1.0)["gate_v"] == 1.8
    assert coupling.assertion(tables, hand_stage(), "ff", 125, "low", 1.8, 101e-6, 1.0)["gate_v"] == pytest.approx(1.2)


def test_assertion_refuses_vin_below_vout():
    with pytest.raises(coupling.CouplingError, match="does not lie above"):
        coupling.assertion(HandTables(), hand_stage(), "tt", 27, "nom", 1.0, 1e-3, 1.0)


def test_assertion_refuses_a_negative_capacitance():
    with pytest.raises(coupling.CouplingError, match="make no sense"):
        coupling.assertion(HandTables(cgg_per_um=-2e-15), hand_stage(), "tt", 27, "nom", 1.8, 1e-3, 1.0)


@pytest.mark.parametrize("order", [(0.95, 0.93), (0.93, 0.95)])
def test_worst_is_the_least_in_either_order(order):
    points = [{"corner": f"c{index}", "efficiency": value} for index, value in enumerate(order)]
    assert coupling.worst(points)["efficiency"] == 0.93


def test_worst_of_nothing():
    with pytest.raises(coupling.CouplingError):
        coupling.worst([])


@pytest.mark.parametrize("text, value", [("10m", 10e-3), ("100u", 100e-6), ("2.5p", 2.5e-12), ("1meg", 1e6),
                                         ("3.85412e-14", 3.85412e-14), ("25", 25.0)])
def test_spice_numbers(text, value):
    assert coupling.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "10 m", "ten", "1e-3x"])
def test_spice_numbers_refused(text):
    with pytest.raises(coupling.CouplingError):
        coupling.spice_number(text)


def test_read_the_case():
    stage = coupling.read_extracted(CASE)
    assert stage.m1_width_um == 640
    assert stage.wiring[frozenset(("G", "VOUT"))] == pytest.approx(971.2e-15)
    assert len(stage.capacitors) == 2


@pytest.mark.parametrize("old, new, match", [
    ("X1 VOUT G VIN VIN", "X1 VOUT VOUT VIN VIN", "not wired"),
    ("X1 VOUT G VIN VIN", "X1 VOUT G VSS VIN", "not wired"),
    ("X0 G VOUT", "X0 G VIN", "no sky130_fd_pr__cap_mim_m3_1 unit from G to VOUT"),
    ("w=10 l=0.35 m=32\nX2", "w=10 l=0.5 m=32\nX2", "differ in size"),
    ("Cw0 G VIN 3.85412e-14", "Cw0 G VIN 3.85412e-14 extra", "cannot read"),
    ("Cw0 G VIN 3.85412e-14", "Cw0 G VIN ten", "not a SPICE number"),
    ("Cw0 G VIN 3.85412e-14", "R0 G VIN 10", "cannot read"),
    ("X3 VOUT VOUT sky130_fd_pr__cap_mim_m3_1", "X3 VOUT VOUT sky130_fd_pr__nfet_01v8", "does not hold"),
    (".ends power_stage", ".ends power_stage\nCw9 G VOUT 1e-12", "outside the subcircuit"),
    ("l=25 w=25 m=16", "l=25 m=16", "without w and l"),
])
def test_read_refuses(tmp_path, old, new, match):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "power_stage.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(coupling.CouplingError, match=match):
        coupling.read_extracted(path)


def test_read_refuses_missing_and_cut_short(tmp_path):
    with pytest.raises(coupling.CouplingError, match="no extracted netlist"):
        coupling.read_extracted(tmp_path / "power_stage.spice")
    path = tmp_path / "cut.spice"
    path.write_text("\n".join(CASE.read_text().split("\n")[:3]))
    with pytest.raises(coupling.CouplingError, match="no sky130_fd_pr__pfet_01v8_lvt finger"):
        coupling.read_extracted(path)


def test_corners_of_the_locked_table():
    corners, supplies, loads, minimum = coupling.read_corners(LIMITS)
    assert [corner[0] for corner in corners] == ["tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert ("ff_hot", "ff", 125.0, "low") in corners and ("ss_cold", "ss", -40.0, "high") in corners
    assert ("tt_cold", "tt", -40.0, "nom") in corners
    assert supplies == [1.2, 1.8] and loads == pytest.approx([100e-6, 10e-3]) and minimum == 0.9


def test_corners_refused(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(coupling.CouplingError):
        coupling.read_corners(garbled)
    other = tmp_path / "other.toml"
    other.write_text(LIMITS.read_text().replace('name = "coupling_efficiency"', 'name = "other"'))
    with pytest.raises(coupling.CouplingError, match="no single coupling_efficiency row"):
        coupling.read_corners(other)


@pytest.fixture
def project(tmp_path):
    for folder in ("specs", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "tables").symlink_to(ROOT / "tables")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    return tmp_path


def test_command_on_the_case(project, monkeypatch, capsys):
    shutil.copy(CASE, project / "build" / "extracted" / "power_stage.spice")
    monkeypatch.chdir(project)
    assert cli.main(["coupling", "dldo10m"]) == 0
    assert re.search(r"worst 0\.93\d\d at ff_(hot|cold), VIN 1\.8 V, 10 mA", capsys.readouterr().out)
    assert (project / "build" / "dldo10m" / "coupling.json").is_file()


def test_command_fails_a_quarter_of_the_coupling(project, monkeypatch, capsys):
    text = CASE.read_text().replace("l=25 w=25 m=16", "l=25 w=25 m=4")
    (project / "build" / "extracted" / "power_stage.spice").write_text(text)
    monkeypatch.chdir(project)
    assert cli.main(["coupling", "dldo10m"]) == 1
    assert "the limit of 0.9 fails" in capsys.readouterr().out


def test_command_without_an_extraction(project, monkeypatch, capsys):
    monkeypatch.chdir(project)
    assert cli.main(["coupling", "dldo10m"]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


# against the coupling bench on the extracted power stage

def signoff(*words):
    assert shutil.which("signoff"), "signoff is not on PATH"
    done = subprocess.run(["signoff", *words], cwd=ROOT, capture_output=True, text=True, env=os.environ)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_assertion_matches_the_coupling_bench():
    gds = ROOT / "build" / "dldo10m" / "gds" / "power_stage.gds"
    assert gds.is_file(), "the power stage is not built; run make first"
    signoff("extract", "signoff/dldo10m.toml", "power_stage")
    printed = signoff("sim", "signoff/dldo10m.toml", "coupling", "--corner", "ff_hot", "--at", "vdd=1.8", "--at", "iload=10m")
    match = re.search(r"coupling ff_hot .*gate_bias=(\S+),.*efficiency=(\S+)", printed)
    assert match, printed
    bench_gate, bench = float(match[1]), float(match[2])

    stage = coupling.read_extracted(ROOT / "build" / "extracted" / "power_stage.spice")
    point = coupling.assertion(Tables(ROOT / "tables"), stage, "ff", 125, "low", 1.8, 10e-3, 1.0)

    # C_G/C_C within 10%: a factor of 2 in either moves it by 100% or 50%
    assert point["gate_v"] == pytest.approx(bench_gate, abs=5e-3)
    assert (1 - point["efficiency"]) == pytest.approx(1 - bench, rel=0.10)
    assert point["mim_only"] < point["efficiency"]


@pytest.mark.parametrize("target, status", [(0.8995, 1), (0.9005, 0)])
def test_command_just_past_the_limit(project, monkeypatch, target, status):
    stage = coupling.read_extracted(CASE)
    point = coupling.assertion(Tables(ROOT / "tables"), stage, "ff", 125, "low", 1.8, 10e-3, 1.0)
    extra = point["cc_f"] / target - point["cc_f"] - point["cg_f"]
    text = CASE.read_text().replace("Cw0 G VIN 3.85412e-14", f"Cw0 G VIN {3.85412e-14 + extra:.6e}")
    (project / "build" / "extracted" / "power_stage.spice").write_text(text)
    monkeypatch.chdir(project)
    assert cli.main(["coupling", "dldo10m"]) == status
