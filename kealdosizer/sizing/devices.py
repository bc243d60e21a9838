import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from ..devices import TableError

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
        self._vgs_step = float(vgs[1] - vgs[0])
        self._vds_step = float(dense[1] - dense[0])
        self._shape = (len(vgs), len(dense))

        # Plain lists and bilinear interpolation keep one evaluation near 2 us, which the
        # integrator calls some 30,000 times a microsecond. Log current is interpolated,
        # which is exact in weak inversion.
        self._log_current = np.log(current).tolist()
        self._cgg = grid("CGG").tolist()
        self._cgd = grid("CGD").tolist()
        log = np.log(current)
        self._tail = float(np.mean(log[1, :] - log[0, :]) / self._vgs_step)
        self.width_um = width_um

    def _cell(self, vgs, vds):
        x = (vgs - self.vgs_range[0]) / self._vgs_step
        y = (vds - self.vds_range[0]) / self._vds_step
        i = min(max(int(x), 0), self._shape[0] - 2)
        j = min(max(int(y), 0), self._shape[1] - 2)
        return i, j, x - i, y - j

    @staticmethod
    def _blend(table, i, j, u, v):
        row, above = table[i], table[i + 1]
        return ((1 - u) * ((1 - v) * row[j] + v * row[j + 1]) + u * ((1 - v) * above[j] + v * above[j + 1]))

    def current(self, vgs, vds):
        """Drain current from drain to source, with VGS and VDS as magnitudes for either polarity."""
        low, high = self.vds_range
        if vds < low:
            return self.current(vgs, low) * vds / low
        vds = min(vds, high)
        if vgs < self.vgs_range[0]:
            return self.current(self.vgs_range[0], vds) * math.exp(self._tail * (vgs - self.vgs_range[0]))
        i, j, u, v = self._cell(min(vgs, self.vgs_range[1]), vds)
        return math.exp(self._blend(self._log_current, i, j, u, v))

    def capacitances(self, vgs, vds):
        """Cgg and Cgd in farads, held at the table's edge outside it."""
        vgs = min(max(vgs, self.vgs_range[0]), self.vgs_range[1])
        vds = min(max(vds, self.vds_range[0]), self.vds_range[1])
        i, j, u, v = self._cell(vgs, vds)
        return self._blend(self._cgg, i, j, u, v), self._blend(self._cgd, i, j, u, v)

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
