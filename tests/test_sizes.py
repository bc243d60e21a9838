import pytest

from kealdosizer import sizes

HAND = {"m1_length_um": 0.35, "m1_width_um": 640.0, "cc_farad": 20.0e-12}


def test_first_cut_plan():
    stage = sizes.plan_power_stage(HAND)
    assert (stage.fingers, stage.finger_width_um, stage.m1_length_um) == (64, 10.0, 0.35)
    assert (stage.units, stage.rows, stage.columns) == (16, 4, 4)
    assert stage.cc_farad() == pytest.approx(20e-12, rel=0.02)


def test_unit_capacitance_by_hand():
    stage = sizes.plan_power_stage(HAND)
    assert stage.unit_capacitance("nom") == pytest.approx(2.0e-15 * 25.15 ** 2, rel=1e-9)
    assert stage.unit_capacitance("low") == pytest.approx(1.78e-15 * 25.055 ** 2, rel=1e-9)
    assert stage.cc_farad("low") < stage.cc_farad("nom") < stage.cc_farad("high")


@pytest.mark.parametrize("key", sorted(HAND))
def test_missing_key_is_named(key):
    table = {name: value for name, value in HAND.items() if name != key}
    with pytest.raises(sizes.SizesError, match=key):
        sizes.plan_power_stage(table)


@pytest.mark.parametrize("value", ["640 um", True, None, -640.0, 0.0, float("nan")])
def test_bad_width_is_refused(value):
    with pytest.raises(sizes.SizesError, match="m1_width_um"):
        sizes.plan_power_stage({**HAND, "m1_width_um": value})


def test_length_just_below_the_minimum():
    sizes.plan_power_stage({**HAND, "m1_length_um": 0.35})
    with pytest.raises(sizes.SizesError, match="0.35 um minimum"):
        sizes.plan_power_stage({**HAND, "m1_length_um": 0.345})


def test_width_that_is_no_whole_number_of_fingers():
    # 0.1% of 640 um is 0.64 um
    assert sizes.plan_power_stage({**HAND, "m1_width_um": 640.6}).fingers == 64
    with pytest.raises(sizes.SizesError, match="whole number"):
        sizes.plan_power_stage({**HAND, "m1_width_um": 640.7})
    with pytest.raises(sizes.SizesError, match="whole number"):
        sizes.plan_power_stage({**HAND, "m1_width_um": 639.3})


def test_unit_side_limits():
    sizes.plan_power_stage(HAND, unit_side_um=30.0)
    with pytest.raises(sizes.SizesError, match="MIM unit side"):
        sizes.plan_power_stage(HAND, unit_side_um=30.5)


def test_garbled_and_incomplete_files(tmp_path):
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("power_stage: [m1_length_um: 0.35\n")
    with pytest.raises(sizes.SizesError, match="YAML"):
        sizes.load(garbled)
    empty = tmp_path / "empty.yaml"
    empty.write_text("other: {}\n")
    with pytest.raises(sizes.SizesError, match="power_stage"):
        sizes.load(empty)


def test_sizes_written_as_json_are_read(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"power_stage": {"m1_length_um": 0.35, "m1_width_um": 1180.0, "cc_farad": 2.53009e-11}}')
    assert sizes.plan_power_stage(sizes.load(path)["power_stage"]).fingers == 118


def test_exponent_without_a_point_is_a_number(tmp_path):
    path = tmp_path / "sizes.yaml"
    path.write_text("power_stage:\n  m1_length_um: 0.35\n  m1_width_um: 640.0\n  cc_farad: 20e-12\n")
    assert sizes.load(path)["power_stage"]["cc_farad"] == 20.0e-12


@pytest.mark.parametrize("units, shape", [(16, (4, 4)), (15.8, (4, 4)), (6, (2, 3)), (12, (3, 4)), (20, (4, 5))])
def test_array_shape(units, shape):
    assert sizes.array_shape(units) == shape


def test_array_shape_prefers_the_nearer_count_in_either_order():
    assert sizes.array_shape(8.4) == (2, 4)
    assert sizes.array_shape(8.6) == (3, 3)


@pytest.mark.parametrize("units", [0, -3, float("inf")])
def test_array_shape_refuses_nonsense(units):
    with pytest.raises(sizes.SizesError):
        sizes.array_shape(units)
