import klayout.db as kdb
import laygo2
import pytest

from kealdosizer import kit, sizes
from kealdosizer.layout import checks, export, templates
from kealdosizer.layout import power_stage as generator
from kealdosizer.layout.technology import SHEET_OHMS

LAYERS = kit.layer_map()
HAND = {"m1_length_um": 0.35, "m1_width_um": 640.0, "cc_farad": 20.0e-12}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "power_stage.gds"
    stage = sizes.plan_power_stage(HAND)
    drawn = generator.build(stage, 10e-3, path)
    layout = kdb.Layout()
    layout.read(str(path))
    return path, layout, layout.cell("power_stage"), drawn.report


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return {} if index is None else {shape.text_string: shape.text for shape in cell.shapes(index).each()
                                      if shape.is_text()}


@pytest.mark.parametrize("port, metal", [("VIN", "met3"), ("VOUT", "met3"), ("G", "met4"), ("VSS", "met1")])
def test_ports_are_labelled_on_drawn_metal(built, port, metal):
    _, layout, cell, _ = built
    text = labels(layout, cell, f"{metal}.label").get(port)
    assert text is not None, f"no {port} label on {metal}"
    point = kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
    assert not region(layout, cell, f"{metal}.drawing").interacting(kdb.Region(point)).is_empty()
    assert not region(layout, cell, f"{metal}.pin").interacting(kdb.Region(point)).is_empty()


def test_m1_gates(built):
    _, layout, cell, _ = built
    gates = (region(layout, cell, "poly.drawing") & region(layout, cell, "diff.drawing")).merged()
    boxes = [polygon.bbox() for polygon in gates.each()]
    assert len(boxes) == 64
    assert {(box.width(), box.height()) for box in boxes} == {(350, 10000)}
    assert (gates - region(layout, cell, "lvtn.drawing")).is_empty()
    assert (gates - region(layout, cell, "nwell.drawing")).is_empty()


def test_cc_units_and_edge_dummies(built):
    _, layout, cell, _ = built
    plates = [polygon.bbox() for polygon in region(layout, cell, "capm.drawing").merged().each()]
    units = [box for box in plates if (box.width(), box.height()) == (25000, 25000)]
    assert len(units) == 16
    active = kdb.Box()
    for box in units:
        active += box
    dummies = [box for box in plates if box not in units]
    assert dummies
    assert min(box.left for box in dummies) < active.left
    assert max(box.right for box in dummies) > active.right
    assert min(box.bottom for box in dummies) < active.bottom
    assert max(box.top for box in dummies) > active.top


def test_everything_on_the_manufacturing_grid(built):
    _, layout, cell, _ = built
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_box():
                box = shape.box
                assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top)), box


def test_straps_are_sized_for_the_load(built):
    *_, report = built
    assert report["vin_bus_um"][1] >= 10.0
    assert report["met3_strap_um"] * report["met3_straps"] / 2 >= 10.0
    assert report["vin_strap_drop_mv"] <= 3.0
    assert report["vout_strap_drop_mv"] <= 3.0


def test_guard_ring_of_the_built_cell(built):
    path, *_ = built
    assert checks.guard_ring_closed(path, "power_stage") > 100 * 100


def test_strap_width_against_a_hand_calculation():
    # 50 um of met3, 10 mA, 3 mV: 0.047 * 50 * 0.01 / 0.006 = 3.917 um by drop, 10 um by density
    assert generator.strap_width(50000, 10e-3, 3e-3, SHEET_OHMS["met3"], 1e-3) == 10000
    assert generator.strap_width(50000, 10e-3, 3e-3, SHEET_OHMS["met3"], 1e-2) == 3920
    assert generator.strap_width(500000, 10e-3, 3e-3, SHEET_OHMS["met3"], 1e-3) == 39170


def test_comb_drop_against_a_hand_calculation():
    layout = generator.PowerStageLayout(sizes.plan_power_stage(HAND), generator.StrapRules(10e-3))
    layout.met3_strap = 2000
    straps = [(0, "S"), (1, "D"), (2, "S"), (3, "D")]
    # two straps share 10 mA; each is 10 um / 2 um = 5 squares of 0.047 ohm, fed from one end
    assert layout._comb_drop(straps, 10000, 0.047) == pytest.approx(0.047 * 5 * 5e-3 / 2)


def test_export_refuses_unknown_layers_and_empty_shapes(tmp_path):
    design = laygo2.object.database.Design(name="bad", libname="kealdosizer")
    design.append(laygo2.object.Rect(xy=[[0, 0], [100, 100]], layer=["nokit", "drawing"]))
    with pytest.raises(export.ExportError, match="nokit"):
        export.GdsExporter(LAYERS).write(design, tmp_path / "bad.gds")
    design = laygo2.object.database.Design(name="flat", libname="kealdosizer")
    design.append(laygo2.object.Rect(xy=[[0, 0], [100, 0]], layer=["met1", "drawing"]))
    with pytest.raises(export.ExportError, match="no area"):
        export.GdsExporter(LAYERS).write(design, tmp_path / "flat.gds")


def ring_cell(path, gap=0, plate=(2000, 2000, 8000, 8000)):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring")
    tap = layout.layer(*LAYERS["tap.drawing"])
    capm = layout.layer(*LAYERS["capm.drawing"])
    outer = kdb.Region(kdb.Box(0, 0, 10000, 10000)) - kdb.Region(kdb.Box(410, 410, 9590, 9590))
    if gap:
        outer -= kdb.Region(kdb.Box(5000, 0, 5000 + gap, 410))
    cell.shapes(tap).insert(outer)
    cell.shapes(capm).insert(kdb.Box(*plate))
    layout.write(str(path))
    return path


def test_guard_ring_closed(tmp_path):
    assert checks.guard_ring_closed(ring_cell(tmp_path / "closed.gds"), "ring") == pytest.approx(9.18 ** 2)


def test_guard_ring_with_the_smallest_gap(tmp_path):
    with pytest.raises(checks.CheckError, match="no closed"):
        checks.guard_ring_closed(ring_cell(tmp_path / "open.gds", gap=5), "ring")


def test_guard_ring_with_a_plate_outside(tmp_path):
    path = ring_cell(tmp_path / "outside.gds", plate=(2000, 2000, 9600, 8000))
    with pytest.raises(checks.CheckError, match="no closed"):
        checks.guard_ring_closed(path, "ring")


def test_guard_ring_bad_inputs(tmp_path):
    with pytest.raises(checks.CheckError, match="does not exist"):
        checks.guard_ring_closed(tmp_path / "missing.gds", "ring")
    path = ring_cell(tmp_path / "ring.gds")
    with pytest.raises(checks.CheckError, match="no cell"):
        checks.guard_ring_closed(path, "power_stage")
    with pytest.raises(checks.CheckError, match="no met2.drawing shapes"):
        checks.guard_ring_closed(path, "ring", ring="met2.drawing")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(checks.CheckError):
        checks.guard_ring_closed(garbled, "ring")


def test_pmos_array_rules_just_past_each_limit():
    templates.PmosArray(4, 10000, 350, source_drain=280, gate_gap=155)
    with pytest.raises(templates.LayoutError, match="no room for licon"):
        templates.PmosArray(4, 10000, 350, source_drain=275)
    with pytest.raises(templates.LayoutError, match="too close"):
        templates.PmosArray(4, 10000, 350, gate_gap=150)
    with pytest.raises(templates.LayoutError):
        templates.PmosArray(4, 10000, 345)


def test_capacitor_gap_just_below_the_capm_rule(monkeypatch):
    stage = sizes.plan_power_stage(HAND)
    monkeypatch.setattr(generator.PowerStageLayout, "unit_gap", 840)
    generator.PowerStageLayout(stage, generator.StrapRules(10e-3))
    monkeypatch.setattr(generator.PowerStageLayout, "unit_gap", 835)
    with pytest.raises(templates.LayoutError, match="capm"):
        generator.PowerStageLayout(stage, generator.StrapRules(10e-3))


def test_implant_enclosures_of_the_built_cell(built):
    path, *_ = built
    assert checks.implant_enclosures(path, "power_stage") == []


def implant_cell(path, psdm=125, nsdm=125, lvtn=180, ptap=125):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("implants")

    def draw(name, *box):
        cell.shapes(layout.layer(*LAYERS[name])).insert(kdb.Box(*box))

    draw("nwell.drawing", 0, 0, 20000, 10000)
    draw("diff.drawing", 2000, 2000, 8000, 8000)
    draw("poly.drawing", 4000, 1000, 4350, 9000)
    draw("psdm.drawing", 2000 - psdm, 2000 - psdm, 8000 + psdm, 8000 + psdm)
    draw("lvtn.drawing", 2000 - lvtn, 2000 - lvtn, 8000 + lvtn, 8000 + lvtn)
    draw("tap.drawing", 12000, 2000, 14000, 8000)
    draw("nsdm.drawing", 12000 - nsdm, 2000 - nsdm, 14000 + nsdm, 8000 + nsdm)
    draw("tap.drawing", 24000, 2000, 26000, 8000)
    draw("psdm.drawing", 24000 - ptap, 2000 - ptap, 26000 + ptap, 8000 + ptap)
    layout.write(str(path))
    return path


def test_implant_enclosures_at_the_limits(tmp_path):
    assert checks.implant_enclosures(implant_cell(tmp_path / "limits.gds"), "implants") == []


@pytest.mark.parametrize("short, label", [({"psdm": 120}, "p diffusion in psdm"), ({"nsdm": 120}, "n tap in nsdm"),
                                          ({"lvtn": 175}, "lvt gate in lvtn"), ({"ptap": 120}, "p tap in psdm"),
                                          ({"psdm": -5}, "outside psdm")])
def test_implant_enclosures_just_past_each_limit(tmp_path, short, label):
    failures = checks.implant_enclosures(implant_cell(tmp_path / "short.gds", **short), "implants")
    assert len(failures) == 1 and label in failures[0]


def test_implant_enclosures_bad_inputs(tmp_path):
    with pytest.raises(checks.CheckError, match="does not exist"):
        checks.implant_enclosures(tmp_path / "missing.gds", "implants")
    with pytest.raises(checks.CheckError, match="no cell"):
        checks.implant_enclosures(implant_cell(tmp_path / "implants.gds"), "power_stage")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(checks.CheckError):
        checks.implant_enclosures(garbled, "implants")
