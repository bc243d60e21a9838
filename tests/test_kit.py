import pytest

from kealdosizer import kit


def test_layer_map_reads_the_kit():
    layers = kit.layer_map()
    assert layers["met1.drawing"] == (68, 20)
    assert layers["capm.drawing"] == (89, 44)
    assert layers["lvtn.drawing"] == (125, 44)
    assert layers["met4.label"] == (71, 5)


def test_layer_map_missing_file(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.layer_map(tmp_path / "nokit.lyp")


def test_layer_map_garbled_file(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text("<layer-properties><name>met1 sixty-eight</name></layer-properties>")
    with pytest.raises(kit.KitError, match="no layers"):
        kit.layer_map(path)


def test_mim_parameters_at_each_corner():
    assert kit.mim_parameters("nom") == pytest.approx((2.0e-15, 0.15))
    assert kit.mim_parameters("low") == pytest.approx((1.78e-15, 0.055))
    assert kit.mim_parameters("high") == pytest.approx((2.23e-15, 0.245))


def test_mim_parameters_unknown_corner():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.mim_parameters("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.model_library()


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.layer_map()
