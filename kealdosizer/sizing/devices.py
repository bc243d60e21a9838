import numpy as np
from scipy.interpolate import PchipInterpolator

from ..devices import TableError
from . import kernel

BOLTZMANN_OVER_CHARGE = 8.617333e-5


class DeviceModel:
    """A transistor of the tables as a smooth function of VGS and VDS for the loop model.

    VDS is filled in between the table's points with PCHIP, which keeps the triode
    region within about 1% where linear interpolation is 7% low at VDS 0.3 V.
    Outside the table the current falls exponentially below VGS 0 and linearly to
    zero below the least VDS, as a device does there.
    """

    def __init__(self, table, length_um, width_um, vsb=0.0, points=176):
        if width_um <= 0 or length_um <= 0:
            raise TableError(f"a device needs a positive size, not W {width_um} um and L {length_um} um")
        table.check(length_um, 0.0, table.axes["VDS"][0], vsb)
        vgs = table.axes["VGS"]
        vds = table.axes["VDS"]
        dense = np.linspace(vds[0], vds[-1], points)
        scale = width_um / table.width_um

        def grid(name):
            values = np.asarray(table.look_up(name, length_um, vgs, vds, vsb)).reshape(len(vgs), len(vds)) * scale
            return PchipInterpolator(vds, values, axis=1)(dense)

        current = grid("ID")
        if np.any(current <= 0):
            raise TableError(f"{table.path.name}: the table holds no current at some point")
        self.vgs_range = (float(vgs[0]), float(vgs[-1]))
        self.vds_range = (float(dense[0]), float(dense[-1]))
        log = np.log(current)
        vgs_step = float(vgs[1] - vgs[0])

        # Log current is interpolated bilinearly, which is exact in weak inversion. The compiled kernel reads the
        # grid and the three tables.
        self.grid = np.zeros(kernel.GRID)
        self.grid[[kernel.VGS_LOW, kernel.VGS_HIGH, kernel.VGS_STEP]] = (*self.vgs_range, vgs_step)
        self.grid[[kernel.VDS_LOW, kernel.VDS_HIGH, kernel.VDS_STEP]] = (*self.vds_range, float(dense[1] - dense[0]))
        self.grid[[kernel.ROWS, kernel.COLUMNS]] = (len(vgs), len(dense))
        self.grid[kernel.TAIL] = float(np.mean(log[1, :] - log[0, :]) / vgs_step)
        self.log_current = np.ascontiguousarray(log)
        self.cgg = np.ascontiguousarray(grid("CGG"))
        self.cgd = np.ascontiguousarray(grid("CGD"))
        self.width_um = width_um

    def current(self, vgs, vds):
        """Drain current from drain to source, with VGS and VDS as magnitudes for either polarity."""
        return kernel.device_current(self.grid, self.log_current, float(vgs), float(vds))

    def capacitances(self, vgs, vds):
        """Cgg and Cgd in farads, held at the table's edge outside it."""
        return kernel.device_capacitances(self.grid, self.cgg, self.cgd, float(vgs), float(vds))

    def vgs_for(self, current, vds):
        """VGS at which the device carries current, found by bisection."""
        if current <= self.current(self.vgs_range[0], vds) or current >= self.current(self.vgs_range[1], vds):
            raise TableError(f"no VGS from {self.vgs_range[0]:g} to {self.vgs_range[1]:g} V carries {current:.4g} A")
        low, high = self.vgs_range
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.current(middle, vds) < current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_CHARGE * (temperature_c + 273.15)
