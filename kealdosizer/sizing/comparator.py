import math
from dataclasses import dataclass

import numpy as np

from .. import kit
from ..devices import TableError

INPUT_DEVICE = "sky130_fd_pr__nfet_01v8"
LOAD_DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
SIZING_CORNER = ("tt", 27)
GRID_UM = 0.01
MINIMUM_WIDTH_UM = {INPUT_DEVICE: 0.42, LOAD_DEVICE: 0.42}


class ComparatorError(ValueError):
    pass


@dataclass(frozen=True)
class ComparatorSizes:
    stage_current_a: float
    reference_ratio: float
    input_width_um: float
    input_length_um: float
    input_gm_id: float
    load_width_um: float
    load_length_um: float
    load_gm_id: float
    sampling_side_um: float
    switch_width_um: float = 0.42
    switch_length_um: float = 0.15
    reset_width_um: float = 0.84
    logic_width_um: float = 0.84
    logic_length_um: float = 0.15

    @property
    def unit_width_um(self):
        """Width of one load unit. The reference is one unit, each first stage's load several."""
        return max(snap(self.load_width_um * self.reference_ratio), MINIMUM_WIDTH_UM[LOAD_DEVICE])

    @property
    def load_units(self):
        return round(1 / self.reference_ratio)

    @property
    def bias_current_a(self):
        """The current that the IBIAS port sinks for the stage current."""
        return self.stage_current_a / self.load_units

    @property
    def resting_current_a(self):
        """Supply current with one half armed and VOUT inside the bound: the reference and the first stage.

        The second stage draws its current only while Z is pulled down, during a decision.
        """
        return self.bias_current_a + self.stage_current_a


def snap(width_um):
    return round(round(width_um / GRID_UM) * GRID_UM, 2)


def width_for(tables, device, length_um, gm_id, current_a, vds):
    """Width that carries current_a at the given gm/ID, from the table at the sizing corner."""
    table = tables.table(device, *SIZING_CORNER, None if device != LOAD_DEVICE else 5)
    vgs = table.axes["VGS"]
    ratio = table.look_up("GM_ID", length_um, vgs, vds)
    current = table.look_up("ID", length_um, vgs, vds) / table.width_um
    # the strong-inversion side of the gm/ID curve, where it falls with VGS
    peak = int(np.argmax(ratio))
    falling, density = ratio[peak:], current[peak:]
    if not falling[-1] <= gm_id <= falling[0]:
        raise ComparatorError(f"{device} at L {length_um} um reaches gm/ID {falling[-1]:.1f} to {falling[0]:.1f}, "
                              f"not {gm_id}")
    per_um = float(np.interp(-gm_id, -falling, density))
    width = snap(current_a / per_um)
    if width < MINIMUM_WIDTH_UM[device]:
        raise ComparatorError(f"{device} needs {width} um for {current_a:.3g} A at gm/ID {gm_id}, under the "
                              f"{MINIMUM_WIDTH_UM[device]} um minimum; lengthen it or lower gm/ID")
    return width


def size(tables, stage_current_a=2.4e-6, input_gm_id=15.0, input_length_um=0.5, load_gm_id=10.0,
         load_length_um=1.0, reference_ratio=0.125, sampling_f=200e-15):
    """Sizes of one auto-zeroed comparator of the pair from its stage current and gm/ID targets."""
    if not (0 < stage_current_a < 1e-3 and 0 < reference_ratio <= 1 and sampling_f > 0):
        raise ComparatorError("stage current, reference ratio and sampling capacitance must be positive and small")
    if abs(1 / reference_ratio - round(1 / reference_ratio)) > 1e-9:
        raise ComparatorError(f"the reference ratio {reference_ratio} is not one over a whole number of load units")
    try:
        input_width = width_for(tables, INPUT_DEVICE, input_length_um, input_gm_id, stage_current_a, 0.4)
        load_width = width_for(tables, LOAD_DEVICE, load_length_um, load_gm_id, stage_current_a, 0.3)
    except TableError as error:
        raise ComparatorError(str(error)) from error
    area, offset = kit.mim_parameters("nom")
    side = snap(math.sqrt(sampling_f / area) - offset)
    return ComparatorSizes(stage_current_a, reference_ratio, input_width, input_length_um, input_gm_id, load_width,
                           load_length_um, load_gm_id, side)
