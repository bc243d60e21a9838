from pathlib import Path

import klayout.db as kdb

from .. import kit


class CheckError(RuntimeError):
    pass


def _region(layout, cell, layers, name):
    if name not in layers:
        raise CheckError(f"layer {name} is not in the kit's layer map")
    index = layout.find_layer(*layers[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def guard_ring_closed(gds, cellname, ring="tap.drawing", inside="capm.drawing", layers=None):
    """The ring layer must form a closed ring whose opening holds every shape of the inside layer.

    Returns the area of the opening in um2, and raises CheckError when the ring is open or missing.
    """
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    layers = layers if layers is not None else kit.layer_map()
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not readable as GDS: {error}") from error
    cell = layout.cell(cellname)
    if cell is None:
        raise CheckError(f"{path} has no cell {cellname}")
    guarded = _region(layout, cell, layers, inside).merged()
    if guarded.is_empty():
        raise CheckError(f"{cellname} has no {inside} shapes to guard")
    rings = _region(layout, cell, layers, ring).merged()
    if rings.is_empty():
        raise CheckError(f"{cellname} has no {ring} shapes")
    for polygon in rings.each():
        for hole in range(polygon.holes()):
            opening = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            if (guarded - opening).is_empty():
                return opening.area() * layout.dbu ** 2
    raise CheckError(f"{cellname}: no closed {ring} ring holds all {inside} shapes")
