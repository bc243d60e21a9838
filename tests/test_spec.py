import dataclasses
import re
from pathlib import Path

import pytest

from kealdosizer import spec

EDITED = Path("specs") / "dldo10m.yaml"
VIN_1V4 = Path(__file__).resolve().parent / "cases" / "dldo10m_vin_1v4.yaml"


@pytest.fixture
def edited(tmp_path, root, monkeypatch):
    """Write the locked spec with edits into tmp_path and return its path, relative as in a project."""
    text = (root / "specs" / "dldo10m.yaml").read_text()
    monkeypatch.chdir(tmp_path)
    EDITED.parent.mkdir()

    def edit(*changes):
        result = text
        for old, new in changes:
            assert result.count(old) == 1, f"{old!r} is not in the locked spec exactly once"
            result = result.replace(old, new)
        EDITED.write_text(result)
        return EDITED

    return edit


def refused(key):
    return pytest.raises(spec.SpecError, match=rf"^specs/dldo10m\.yaml: {re.escape(key)}: ")


def test_locked_spec(root):
    locked = spec.load(root / "specs" / "dldo10m.yaml")
    assert locked.load_step.droop_max_v == 0.18
    assert locked.output.load_capacitance_f == pytest.approx(100e-12)
    assert locked.ripple.at_load_a == (50e-6, 10e-3)
    assert locked.corners.process == ("tt", "ss", "ff")
    assert locked.mismatch.samples == 40
    assert len(locked.corner_points) == 12
    assert locked.corner_points[0] == spec.CornerPoint("tt", -40.0, 1.2)
    assert {point.vin_v for point in locked.corner_points} == {1.2, 1.8}
    with pytest.raises(dataclasses.FrozenInstanceError):
        locked.load.max_a = 1.0


@pytest.mark.parametrize("written", ["10e-3", "10.0e-3", "1e-2", "0.01"])
def test_exponent_forms_load_equally(edited, written):
    assert spec.load(edited(("  max_a: 10.0e-3\n", f"  max_a: {written}\n"))).load.max_a == 0.01


def test_every_process_corner_loads(edited):
    loaded = spec.load(edited(("process: [tt, ss, ff]", "process: [tt, ss, ff, sf, fs]")))
    assert len(loaded.corner_points) == 20


def test_one_input_voltage_is_one_point(edited):
    loaded = spec.load(edited(("vin_min_v: 1.2", "vin_min_v: 1.8"), ("  vin_v: 1.2", "  vin_v: 1.8")))
    assert len(loaded.corner_points) == 6


@pytest.mark.parametrize("old, key", [
    ("  droop_max_v: 0.180\n", "load_step.droop_max_v"),
    ("  max_a: 10.0e-3\n", "load.max_a"),
    ("kit: sky130\n", "kit"),
    ("prediction:\n  agreement_max: 0.30\n", "prediction"),
])
def test_missing_key(edited, old, key):
    with refused(key):
        spec.load(edited((old, "")))


@pytest.mark.parametrize("old, new, key", [
    ("droop_max_v:", "drop_max_v:", "load_step.drop_max_v"),
    ("droop_max_v: 0.180\n", "droop_max_v: 0.180\n  droop_typ_v: 0.1\n", "load_step.droop_typ_v"),
    ("stretch:", "strech:", "strech"),
])
def test_unknown_key(edited, old, new, key):
    with refused(key):
        spec.load(edited((old, new)))


@pytest.mark.parametrize("old, new, key", [
    ("droop_max_v: 0.180", "droop_max_v: 180 mV", "load_step.droop_max_v"),
    ("droop_max_v: 0.180", "droop_max_v: '0.180'", "load_step.droop_max_v"),
    ("droop_max_v: 0.180", "droop_max_v: true", "load_step.droop_max_v"),
    ("droop_max_v: 0.180", "droop_max_v: [0.180]", "load_step.droop_max_v"),
    ("droop_max_v: 0.180", "droop_max_v:", "load_step.droop_max_v"),
    ("at_load_a: [50.0e-6, 10.0e-3]", "at_load_a: 50.0e-6", "ripple.at_load_a"),
    ("at_load_a: [50.0e-6, 10.0e-3]", "at_load_a: [50.0e-6, 10 mA]", "ripple.at_load_a[1]"),
    ("process: [tt, ss, ff]", "process: tt", "corners.process"),
    ("temperature_c: [-40, 125]", "temperature_c: [-40, hot]", "corners.temperature_c[1]"),
    ("samples: 40", "samples: 40.0", "mismatch.samples"),
    ("samples: 40", "samples: forty", "mismatch.samples"),
    ("passing_min: 38", "passing_min: 37.5", "mismatch.passing_min"),
    ("passing_min: 38", "passing_min: 0", "mismatch.passing_min"),
    ("model: sky130_fd_pr__pfet_01v8_lvt", "model: 3", "power_device.model"),
    ("supply:\n  vin_min_v: 1.2\n  vin_max_v: 1.8\n", "supply: 1.2\n", "supply"),
])
def test_wrong_type(edited, old, new, key):
    with refused(key):
        spec.load(edited((old, new)))


@pytest.mark.parametrize("written", [".inf", "-.inf", ".nan"])
def test_number_that_is_not_finite(edited, written):
    with refused("supply.vin_max_v") as refusal:
        spec.load(edited(("vin_max_v: 1.8", f"vin_max_v: {written}")))
    assert "finite" in str(refusal.value)


def test_garbled_yaml(edited):
    with pytest.raises(spec.SpecError, match=r"^specs/dldo10m\.yaml: not readable as YAML"):
        spec.load(edited(("process: [tt, ss, ff]", "process: [tt, ss, ff")))


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="absent.yaml"):
        spec.load(tmp_path / "absent.yaml")


def test_file_that_is_not_a_table(tmp_path):
    path = tmp_path / "list.yaml"
    path.write_text("- supply\n- output\n")
    with pytest.raises(spec.SpecError, match="table of sections"):
        spec.load(path)


@pytest.mark.parametrize("old, limit, past, key", [
    ("vin_max_v: 1.8", "vin_max_v: 5", "vin_max_v: 5.01", "supply.vin_max_v"),
    ("droop_max_v: 0.180", "droop_max_v: 0.999", "droop_max_v: 180", "load_step.droop_max_v"),
    ("droop_max_v: 0.180", "droop_max_v: 1.0e-9", "droop_max_v: 0", "load_step.droop_max_v"),
    ("  max_a: 10.0e-3", "  max_a: 1", "  max_a: 1.01", "load.max_a"),
    ("  max_a: 10.0e-3", "  max_a: 1", "  max_a: 10", "load.max_a"),
    ("load_capacitance_f: 100.0e-12", "load_capacitance_f: 1.0e-6", "load_capacitance_f: 1.1e-6",
     "output.load_capacitance_f"),
    ("load_capacitance_f: 100.0e-12", "load_capacitance_f: 1.0e-6", "load_capacitance_f: 100",
     "output.load_capacitance_f"),
    ("recovery_max_s: 500.0e-9", "recovery_max_s: 1.0e-3", "recovery_max_s: 1.1e-3", "load_step.recovery_max_s"),
    ("recovery_max_s: 500.0e-9", "recovery_max_s: 1.0e-3", "recovery_max_s: 500", "load_step.recovery_max_s"),
    ("temperature_c: [-40, 125]", "temperature_c: [-55, 175]", "temperature_c: [-40, 176]",
     "corners.temperature_c[1]"),
    ("temperature_c: [-40, 125]", "temperature_c: [-55, 175]", "temperature_c: [-56, 125]",
     "corners.temperature_c[0]"),
    ("temperature_c: [-40, 125]", "temperature_c: [-55, 175]", "temperature_c: [233.15, 398.15]",
     "corners.temperature_c[0]"),
    ("length_min_um: 0.35", "length_min_um: 1.0e-3", "length_min_um: 0.35e-6", "power_device.length_min_um"),
    ("area_max_um2: 80000", "area_max_um2: 1.0e+8", "area_max_um2: 1.1e+8", "stretch.area_max_um2"),
    ("efficiency_min: 0.9\n", "efficiency_min: 1\n", "efficiency_min: 90\n", "coupling.efficiency_min"),
    ("agreement_max: 0.30", "agreement_max: 1", "agreement_max: 30", "prediction.agreement_max"),
])
def test_value_in_another_unit(edited, old, limit, past, key):
    spec.load(edited((old, limit)))
    with refused(key) as refusal:
        spec.load(edited((old, past)))
    assert "another unit" in str(refusal.value)


@pytest.mark.parametrize("old, equal, past, key", [
    ("vin_max_v: 1.8", "vin_max_v: 1.2", "vin_max_v: 1.19", "supply.vin_min_v"),
    ("  min_a: 10.0e-6", None, "  min_a: 10.1e-3", "load.min_a"),
    ("deadzone_high_v: 1.025", None, "deadzone_high_v: 0.97", "output.deadzone_low_v"),
    ("high_a: 10.0e-3", "high_a: 0.1e-3", "high_a: 0.09e-3", "load_step.low_a"),
    ("free_from_a: 10.0e-6", "free_from_a: 10.0e-3", "free_from_a: 10.1e-3", "limit_cycle.free_from_a"),
    ("passing_min: 38", "passing_min: 40", "passing_min: 41", "mismatch.passing_min"),
])
def test_range_with_its_minimum_above_its_maximum(edited, old, equal, past, key):
    if equal:
        spec.load(edited((old, equal)))
    with refused(key):
        spec.load(edited((old, past)))


# Each point at a limit of the load range loads and just past it is refused. The lower limit of free_to_a and the
# upper limit of free_from_a are met first by their order, in test_range_with_its_minimum_above_its_maximum.
@pytest.mark.parametrize("old, inside, outside, key", [
    ("low_a: 0.1e-3", "low_a: 10.0e-6", "low_a: 9.9e-6", "load_step.low_a"),
    ("high_a: 10.0e-3", "high_a: 10.0e-3", "high_a: 10.1e-3", "load_step.high_a"),
    ("at_load_a: 1.0e-3", "at_load_a: 10.0e-3", "at_load_a: 10.1e-3", "quiescent.at_load_a"),
    ("at_load_a: 1.0e-3", "at_load_a: 10.0e-6", "at_load_a: 9.9e-6", "quiescent.at_load_a"),
    ("at_load_a: [50.0e-6", "at_load_a: [10.0e-6", "at_load_a: [9.9e-6", "ripple.at_load_a[0]"),
    ("10.0e-3]", "10.0e-3]", "10.1e-3]", "ripple.at_load_a[1]"),
    ("free_from_a: 10.0e-6", "free_from_a: 10.0e-6", "free_from_a: 9.9e-6", "limit_cycle.free_from_a"),
    ("free_to_a: 10.0e-3", "free_to_a: 10.0e-3", "free_to_a: 10.1e-3", "limit_cycle.free_to_a"),
    ("efficiency_from_load_a: 100.0e-6", "efficiency_from_load_a: 10.0e-6", "efficiency_from_load_a: 9.9e-6",
     "stretch.efficiency_from_load_a"),
    ("efficiency_from_load_a: 100.0e-6", "efficiency_from_load_a: 10.0e-3", "efficiency_from_load_a: 10.1e-3",
     "stretch.efficiency_from_load_a"),
])
def test_load_point_outside_the_load_range(edited, old, inside, outside, key):
    spec.load(edited((old, inside)))
    with refused(key) as refusal:
        spec.load(edited((old, outside)))
    assert "A is outside load.min_a to load.max_a, 1e-05 to 0.01 A" in str(refusal.value)


@pytest.mark.parametrize("old, inside, outside", [
    ("  vin_v: 1.2", "  vin_v: 1.2", "  vin_v: 1.19"),
    ("  vin_v: 1.2", "  vin_v: 1.8", "  vin_v: 1.81"),
])
def test_input_point_outside_the_input_range(edited, old, inside, outside):
    spec.load(edited((old, inside)))
    with refused("mismatch.vin_v") as refusal:
        spec.load(edited((old, outside)))
    assert "V is outside supply.vin_min_v to supply.vin_max_v, 1.2 to 1.8 V" in str(refusal.value)


def test_case_with_a_higher_lowest_input(tmp_path, root):
    locked = (root / "specs" / "dldo10m.yaml").read_text()
    text = VIN_1V4.read_text()
    assert text == locked.replace("  vin_min_v: 1.2\n", "  vin_min_v: 1.4\n").replace("  vin_v: 1.2\n", "  vin_v: 1.4\n")

    loaded = spec.load(VIN_1V4)
    assert loaded.block == "dldo10m"
    assert (loaded.supply.vin_min_v, loaded.mismatch.vin_v) == (1.4, 1.4)
    assert {point.vin_v for point in loaded.corner_points} == {1.4, 1.8}

    below = tmp_path / VIN_1V4.name
    below.write_text(text.replace("  vin_v: 1.4\n", "  vin_v: 1.2\n"))
    with pytest.raises(spec.SpecError, match=rf"^{re.escape(str(below))}: mismatch\.vin_v: ") as refusal:
        spec.load(below)
    assert "1.2 V is outside supply.vin_min_v to supply.vin_max_v, 1.4 to 1.8 V" in str(refusal.value)


@pytest.mark.parametrize("old, inside, edge, key", [
    ("deadzone_low_v: 0.975", "deadzone_low_v: 0.999", "deadzone_low_v: 1.0", "output.deadzone_low_v"),
    ("deadzone_high_v: 1.025", "deadzone_high_v: 1.001", "deadzone_high_v: 1.0", "output.deadzone_high_v"),
])
def test_deadzone_must_contain_the_output(edited, old, inside, edge, key):
    spec.load(edited((old, inside)))
    with refused(key):
        spec.load(edited((old, edge)))


def test_output_at_the_lowest_input(edited):
    # the upper deadzone bound must lie below the input as well
    spec.load(edited(("vin_min_v: 1.2", "vin_min_v: 1.001"), ("deadzone_high_v: 1.025", "deadzone_high_v: 1.0005")))
    with refused("output.vout_v"):
        spec.load(edited(("vin_min_v: 1.2", "vin_min_v: 1.0")))


@pytest.mark.parametrize("old, inside, edge, key, limit_key", [
    ("deadzone_high_v: 1.025", "deadzone_high_v: 1.199", "deadzone_high_v: 1.2",
     "output.deadzone_high_v", "supply.vin_min_v"),
    ("deadzone_high_v: 1.025", "deadzone_high_v: 1.199", "deadzone_high_v: 1.201",
     "output.deadzone_high_v", "supply.vin_min_v"),
    ("vin_min_v: 1.2", "vin_min_v: 1.026", "vin_min_v: 1.025", "output.deadzone_high_v", "supply.vin_min_v"),
    ("droop_max_v: 0.180", "droop_max_v: 0.999", "droop_max_v: 1.0", "load_step.droop_max_v", "output.vout_v"),
    ("droop_max_v: 0.180", "droop_max_v: 0.999", "droop_max_v: 1.001", "load_step.droop_max_v", "output.vout_v"),
])
def test_voltage_not_below_its_limit(edited, old, inside, edge, key, limit_key):
    spec.load(edited((old, inside)))
    with refused(key) as refusal:
        spec.load(edited((old, edge)))
    assert f"is not below {limit_key} " in str(refusal.value)


def test_other_kit(edited):
    with refused("kit"):
        spec.load(edited(("kit: sky130", "kit: nokit")))


@pytest.mark.parametrize("old, new, key", [
    ("process: [tt, ss, ff]", "process: [tt, ss, fff]", "corners.process[2]"),
    ("process: [tt, ss, ff]", "process: [tt, ss, TT]", "corners.process[2]"),
    ("process: [tt, ss, ff]", "process: [tt, ss, tt]", "corners.process[2]"),
    ("process: [tt, ss, ff]", "process: []", "corners.process"),
    ("temperature_c: [-40, 125]", "temperature_c: [-40, 125, -40]", "corners.temperature_c[2]"),
    ("temperature_c: [-40, 125]", "temperature_c: []", "corners.temperature_c"),
    ("process: ss", "process: sss", "mismatch.process"),
])
def test_corner_list(edited, old, new, key):
    with refused(key):
        spec.load(edited((old, new)))
