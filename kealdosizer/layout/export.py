import numpy as np
import klayout.db as kdb
import laygo2
from laygo2.util import transform as tf


class ExportError(RuntimeError):
    pass


def _corners(xy, origin, transform):
    xy = np.sort(np.asarray(xy), axis=0)
    moved = origin + np.dot(xy, tf.Mt(transform).T)
    return np.sort(moved, axis=0)


class GdsExporter:
    """Writes a laygo2 design as one flat GDS cell, with laygo2 units taken as nanometres."""

    def __init__(self, layers, label_size_um=0.5):
        self.layers = layers
        self.label_size_um = label_size_um

    def _layer(self, layout, name):
        key = ".".join(str(part) for part in name)
        if key not in self.layers:
            raise ExportError(f"layer {key} is not in the kit's layer map")
        layer, datatype = self.layers[key]
        return layout.layer(layer, datatype)

    def _rect(self, layout, cell, rect, origin, transform):
        if isinstance(rect, laygo2.object.Pin):
            hext = vext = 0
        else:
            hext, vext = int(rect.hextension), int(rect.vextension)
        xy = np.sort(np.asarray(rect.xy), axis=0) + np.array([[-hext, -vext], [hext, vext]])
        (x0, y0), (x1, y1) = _corners(xy, origin, transform)
        if x1 <= x0 or y1 <= y0:
            raise ExportError(f"shape {rect.name} on {rect.layer} has no area")
        cell.shapes(self._layer(layout, rect.layer)).insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))
        return (x0, y0), (x1, y1)

    def _emit(self, layout, cell, obj, origin=np.array([0, 0]), transform="R0"):
        kind = obj.__class__
        if kind is laygo2.object.Rect:
            self._rect(layout, cell, obj, origin, transform)
        elif kind is laygo2.object.Pin:
            (x0, y0), (x1, y1) = self._rect(layout, cell, obj, origin, transform)
            label = (obj.layer[0], "label")
            text = kdb.Text(obj.netname, kdb.Trans(int((x0 + x1) // 2), int((y0 + y1) // 2)))
            text.size = int(self.label_size_um * 1000)
            cell.shapes(self._layer(layout, label)).insert(text)
        elif kind is laygo2.object.Text:
            (x, y), _ = _corners([obj.xy, obj.xy], origin, transform)
            text = kdb.Text(obj.text, kdb.Trans(int(x), int(y)))
            text.size = int(self.label_size_um * 1000)
            cell.shapes(self._layer(layout, obj.layer)).insert(text)
        elif kind is laygo2.object.VirtualInstance:
            if obj.shape is None:
                members = [obj]
            else:
                members = [obj[index] for index in np.ndindex(tuple(obj.shape.tolist()))]
            for member in members:
                place = origin + np.dot(np.asarray(member.xy), tf.Mt(transform).T)
                combined = tf.combine(member.transform, transform)
                for element in member.native_elements.values():
                    if element.__class__ is laygo2.object.Pin:
                        continue
                    self._emit(layout, cell, element, place, combined)
        else:
            raise ExportError(f"{obj.name}: no GDS form for {kind.__name__}")

    def write(self, design, path, cellname=None):
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(cellname or design.cellname or design.name)
        for _, obj in design.items():
            self._emit(layout, cell, obj)
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(str(path), options)
        return cell.bbox().to_dtype(layout.dbu)
