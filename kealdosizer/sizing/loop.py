import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import kernel
from .devices import DeviceModel, thermal_voltage

POWER_DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
BLEEDER_DEVICE = "sky130_fd_pr__nfet_01v8"

# coarse laws of the large branch, lettered as in Architecture of dldo10m, section "Coarse law"
LAWS = {
    "reentry": "fixed large branch until VOUT re-enters the deadzone (law a)",
    "valley": "fixed large branch stopped at the VOUT turning point (law b)",
    "slope_stop": "fixed large branch stopped when the VOUT slope rises above -eta I_L / C_L, after a blanking time (law c)",
    "replica": "large branch of alpha times the M1 replica current until re-entry (law d)",
    "replica_valley": "large branch of alpha times the M1 replica current, at most the large current, stopped at the "
                      "VOUT turning point (law f)",
    "slope_branches": "always-on slope branches, a sense capacitor into mirrors of gain N onto G (law e)",
    "slope_regulated": "fixed large branch switched off while M1 carries the load, judged from the VOUT slope "
                       "less the branch's own share, and on again while it does not (law g)",
}

# integration limits, fixed so that two runs give the same figures
RELATIVE_TOLERANCE = 1e-6
ABSOLUTE_TOLERANCE = 1e-9
MAX_STEP_S = 0.2e-9
MAX_SEGMENTS = 5000
SLOPE_TOLERANCE_V_PER_S = 1e-3
# Tests that reach zero within this time of the one the integrator stopped on act with it. solve_ivp places a
# root only within about 1e-15 s, so two tests that are one function of the state, as the small branch's restart
# and the clamp's charge test are when small_time_s equals clamp_time_s, stop it in either order and leave the
# other a residual of either sign.
COINCIDENCE_S = 1e-12


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    """The power stage and the output node at one corner and VIN."""

    process: str
    temperature_c: float
    vin_v: float
    m1_width_um: float = 640.0
    m1_finger_um: float = 10.0
    m1_length_um: float = 0.35
    mim_f: float = 20.24e-12
    wiring_output_f: float = 0.971e-12
    wiring_rest_f: float = 0.041e-12
    load_capacitance_f: float = 100e-12


@dataclass(frozen=True)
class Control:
    law: str = "valley"
    vref_v: float = 1.0
    vref_low_v: float = 0.975
    vref_high_v: float = 1.025
    # where each CT comparator decides, less its bound; the rows are judged at the bounds themselves
    low_trip_v: float = 0.0
    high_trip_v: float = 0.0
    comparator_delay_s: float = 2e-9
    # (slope in V/s, delay in s) pairs; when given, the delay follows the VOUT slope at each crossing
    comparator_delays: tuple = ()
    # the VrefH comparator's delay and pairs, where it differs from the VrefL one
    high_comparator_delay_s: float = None
    high_comparator_delays: tuple = ()
    # Pairs for VOUT leaving the outside of each bound, back into the deadzone, where they differ from those for
    # VOUT crossing out of it: a push-pull comparator decides its event edge faster than the other.
    return_delays: tuple = ()
    high_return_delays: tuple = ()
    turn_off_delay_s: float = 0.0
    large_current_a: float = 3e-3
    # large up branch of the fixed-current laws, the same as large_current_a unless given
    large_up_current_a: float = None
    small_current_a: float = 50e-6
    # small branch while subvt is latched, the same as small_current_a unless given
    small_subvt_current_a: float = None
    alpha: float = 1.0
    blanking_s: float = 2e-9
    # hysteresis of the slope-regulated branches, on each side of the load-compensated slope
    regulation_band_v_per_s: float = 2e6
    # the slope-regulated law's small branch aims at a return to Vref at (distance to Vref) / small_time_s
    small_time_s: float = 100e-9
    headroom_v: float = 0.05

    # slope branches
    slope_capacitance_f: float = 1.2e-12
    slope_gain: float = 50.0
    slope_idle_a: float = 30e-9
    slope_node_f: float = 50e-15
    slope_factor: float = 1.3

    # Rail flag, with hysteresis, and the stop of both up branches. The flag is also set while the M1 replica
    # carries less than rail_current_a (cleared at twice it), since M1 is then off long before G nears VIN at
    # the cold corners. Zero leaves the flag to G alone.
    rail_margin_v: float = 0.03
    rail_hysteresis_v: float = 0.01
    rail_current_a: float = 0.0
    rail_stop: bool = True

    # sub-threshold detector, latched at the start of each event from the load current
    subvt_on_a: float = 30e-6
    subvt_off_a: float = 50e-6
    subvt: bool = True

    # fine loop, off with no packet
    clock_hz: float = 10e6
    fine_packet_c: float = 0.0

    # bleeder, off with no width
    bleeder_width_um: float = 0.0
    bleeder_length_um: float = 0.5
    hold_capacitance_f: float = 1e-12
    park_v: float = 0.3
    clamp_current_a: float = 20e-6
    # While armed, the clamp charges B whenever VOUT falls more slowly than (VOUT - Vref) / clamp_time_s, holds it
    # once VOUT falls at twice that, and discharges it while VOUT falls at four times that.
    clamp_time_s: float = 100e-9


@dataclass(frozen=True)
class Load:
    """Piecewise-linear load current, as (time, current) points."""

    points: tuple

    @classmethod
    def step(cls, before_a, after_a, start_s=20e-9, edge_s=10e-9, back_s=None):
        """A step from before_a to after_a, and back at back_s if given."""
        points = [(0.0, before_a), (start_s, before_a), (start_s + edge_s, after_a)]
        if back_s is not None:
            points += [(back_s, after_a), (back_s + edge_s, before_a)]
        return cls(tuple(points))

    def __call__(self, time):
        points = self.points
        if time <= points[0][0]:
            return points[0][1]
        for (start, low), (end, high) in zip(points, points[1:]):
            if time <= end:
                return low if end == start else low + (high - low) * (time - start) / (end - start)
        return points[-1][1]

    @property
    def breaks(self):
        return [point[0] for point in self.points]


@dataclass
class Trace:
    time: np.ndarray
    vout: np.ndarray
    gate: np.ndarray
    bleeder_gate: np.ndarray
    load: np.ndarray
    m1_current: np.ndarray
    events: list = field(default_factory=list)


def check_inputs(stage, control, load, duration_s):
    numbers = {
        "mim_f": stage.mim_f, "load_capacitance_f": stage.load_capacitance_f, "m1_width_um": stage.m1_width_um,
        "comparator_delay_s": control.comparator_delay_s, "duration_s": duration_s,
    }
    for name, value in numbers.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise LoopError(f"{name} must be positive, not {value}")
    for name in ("wiring_output_f", "wiring_rest_f"):
        if getattr(stage, name) < 0:
            raise LoopError(f"{name} must not be negative, not {getattr(stage, name)}")
    if control.high_comparator_delay_s is not None and not (
            math.isfinite(control.high_comparator_delay_s) and control.high_comparator_delay_s > 0):
        raise LoopError(f"high_comparator_delay_s must be positive, not {control.high_comparator_delay_s}")
    for name in ("comparator_delays", "high_comparator_delays", "return_delays", "high_return_delays"):
        pairs = getattr(control, name)
        slopes = [pair[0] for pair in pairs]
        if any(not (slope > 0 and delay > 0) for slope, delay in pairs) or slopes != sorted(set(slopes)):
            raise LoopError(f"{name} must be (slope, delay) pairs, both positive, in rising slope")
    for name in ("turn_off_delay_s", "large_current_a", "small_current_a", "fine_packet_c", "bleeder_width_um",
                 "large_up_current_a", "small_subvt_current_a"):
        if getattr(control, name) is not None and getattr(control, name) < 0:
            raise LoopError(f"{name} must not be negative, not {getattr(control, name)}")
    if control.law == "slope_regulated" and not control.turn_off_delay_s > 0:
        raise LoopError("the slope-regulated law needs a detector delay (turn_off_delay_s) above zero")
    if control.law not in LAWS:
        raise LoopError(f"unknown coarse law {control.law!r}; the model has {', '.join(LAWS)}")
    if not control.vref_low_v < control.vref_v < control.vref_high_v < stage.vin_v:
        raise LoopError("the bounds must hold VrefL < Vref < VrefH < VIN")
    if not (math.isfinite(control.low_trip_v) and math.isfinite(control.high_trip_v)
            and control.vref_low_v + control.low_trip_v < control.vref_v < control.vref_high_v + control.high_trip_v):
        raise LoopError("the comparator thresholds must lie on either side of Vref")
    times = load.breaks
    if any(later < earlier for earlier, later in zip(times, times[1:])) or times[0] != 0:
        raise LoopError("the load points must start at 0 s and run forward in time")
    edges = [later - earlier for earlier, later, (_, a), (_, b) in
             zip(times, times[1:], load.points, load.points[1:]) if a != b]
    if any(edge <= 0 for edge in edges):
        raise LoopError("a load edge needs a positive edge time")
    if any(point[1] < 0 for point in load.points):
        raise LoopError("the load current must not be negative")


MEASURED_SLOPES = (5e6, 20e6, 50e6)


def measured_control(process, temperature_c, vin_v, slope_v_per_s=20e6, table=None, low_bias_a=None,
                     high_bias_a=None, **settings):
    """Control with the CT comparator delays that make characterise measured at this corner and VIN, for each bound
    at its bias (without one, the bound's sized bias).

    Each bound has the delays of VOUT leaving the deadzone through it (falling at VrefL, rising at VrefH) and of
    VOUT coming back, each at the three measured slopes. The model follows the slope at each crossing, and
    comparator_delay_s and high_comparator_delay_s hold the leaving delays at slope_v_per_s for reports. Each
    threshold lies at the measured trip, moved outside its bound by the largest shift that the step and hold
    benches measured.
    """
    from ..characterise import TABLE, CharacteriseError, measured, threshold_shift

    found = {}
    for bound, bias, leaving in (("low", low_bias_a, "falling_s"), ("high", high_bias_a, "rising_s")):
        out, back = [], []
        for slope in sorted(set(MEASURED_SLOPES) | {slope_v_per_s}):
            try:
                figures = measured(process, temperature_c, vin_v, slope, table or TABLE, bound, bias)
            except CharacteriseError as error:
                raise LoopError(str(error)) from error
            if not math.isfinite(figures.delay_s):
                raise LoopError(f"the {bound} comparator made no decision at {process}, {temperature_c:g} C, "
                                f"VIN {vin_v:g} V")
            out.append((slope, getattr(figures, leaving)))
            back.append((slope, figures.rising_s if leaving == "falling_s" else figures.falling_s))
        found[bound] = tuple(out), tuple(back), figures.trip_v
    try:
        trips = {"low_trip_v": found["low"][2] - threshold_shift(table or TABLE, "low"),
                 "high_trip_v": found["high"][2] + threshold_shift(table or TABLE, "high")}
    except CharacteriseError as error:
        raise LoopError(str(error)) from error
    if not all(math.isfinite(trip) for trip in trips.values()):
        raise LoopError(f"{table or TABLE} gives no trip of each bound at {process}, {temperature_c:g} C, "
                        f"VIN {vin_v:g} V")
    return Control(**trips, comparator_delay_s=dict(found["low"][0])[slope_v_per_s], comparator_delays=found["low"][0],
                   return_delays=found["low"][1], high_comparator_delay_s=dict(found["high"][0])[slope_v_per_s],
                   high_comparator_delays=found["high"][0], high_return_delays=found["high"][1], **settings)


# A device model is read only after it is built, so one is kept for each table file and size. The solver builds
# the same M1 and bleeder for every run at a point.
_device_models = {}


def device_model(table, length_um, width_um):
    key = (str(table.path), float(length_um), float(width_um))
    if key not in _device_models:
        _device_models[key] = DeviceModel(table, length_um, width_um)
    return _device_models[key]


class Loop:
    """Reduced-order model of dldo10m: VOUT, G and B, with the coarse and fine paths around M1."""

    def __init__(self, tables, stage, control):
        self.stage, self.control = stage, control
        check_inputs(stage, control, Load.step(1e-4, 1e-4), 1.0)
        table = tables.table(POWER_DEVICE, stage.process, stage.temperature_c, stage.m1_finger_um)
        self.m1 = device_model(table, stage.m1_length_um, stage.m1_width_um)
        self.bleeder = None
        if control.bleeder_width_um > 0:
            table = tables.table(BLEEDER_DEVICE, stage.process, stage.temperature_c)
            self.bleeder = device_model(table, control.bleeder_length_um, control.bleeder_width_um)
        self.n_ut = control.slope_factor * thermal_voltage(stage.temperature_c)

    # currents and capacitances

    def m1_current(self, gate, vout):
        return self.m1.current(self.stage.vin_v - gate, self.stage.vin_v - vout)

    def bleeder_current(self, bleeder_gate, vout):
        if self.bleeder is None or bleeder_gate <= 0:
            return 0.0
        return self.bleeder.current(bleeder_gate, vout)

    def capacitances(self, gate, vout):
        """C_C (all from G to VOUT) and C_G (the rest of G's) at this bias."""
        gate_total, gate_drain = self.m1.capacitances(self.stage.vin_v - gate, self.stage.vin_v - vout)
        coupling = self.stage.mim_f + self.stage.wiring_output_f + gate_drain
        rest = gate_total - gate_drain + self.stage.wiring_rest_f
        return coupling, rest

    def efficiency(self, gate, vout):
        coupling, rest = self.capacitances(gate, vout)
        return coupling / (coupling + rest)

    # operating point

    def operating_point(self, load_a):
        """G and B that hold VOUT at Vref with this load, with B parked unless M1 leaks more than the load."""
        vin, vout = self.stage.vin_v, self.control.vref_v
        leakage = self.m1_current(vin, vout)
        if leakage < load_a:
            return vin - self.m1.vgs_for(load_a, vin - vout), self.control.park_v
        if self.bleeder is None:
            raise LoopError(f"M1 leaks {leakage:.4g} A with G at VIN, more than the {load_a:.4g} A load, and the model "
                            "has no bleeder")
        excess = leakage - load_a
        top = self.bleeder.vgs_range[1]
        if self.bleeder_current(top, vout) < excess:
            raise LoopError(f"the bleeder cannot sink the {excess:.4g} A that M1 leaks beyond the load")
        return vin, brentq(lambda b: self.bleeder_current(b, vout) - excess, self.control.park_v, top, xtol=1e-9)

    # simulation

    def simulate(self, load, duration_s, initial=None, vout_v=None):
        """Integrate from the operating point of the first load, or from initial (G, B), with VOUT at Vref or vout_v."""
        check_inputs(self.stage, self.control, load, duration_s)
        return Simulation(self, load, duration_s, initial, vout_v).run()


NO_GRID = np.zeros(0)
NO_TABLE = np.zeros((0, 0))
TEST_WIDTH = 5
LAW_CODES = {"replica": kernel.LAW_REPLICA, "replica_valley": kernel.LAW_REPLICA_VALLEY,
             "slope_branches": kernel.LAW_SLOPE_BRANCHES}


def settings(loop, control):
    """The stage and control as the kernel reads them, with every flag clear."""
    stage = loop.stage
    found = np.zeros(kernel.SETTINGS)
    values = {
        kernel.VIN: stage.vin_v, kernel.VREF: control.vref_v, kernel.MIM: stage.mim_f,
        kernel.WIRING_OUTPUT: stage.wiring_output_f, kernel.WIRING_REST: stage.wiring_rest_f,
        kernel.LOAD_CAPACITANCE: stage.load_capacitance_f, kernel.HEADROOM: control.headroom_v,
        kernel.CLAMP_CURRENT: control.clamp_current_a, kernel.HOLD_CAPACITANCE: control.hold_capacitance_f,
        kernel.LAW: LAW_CODES.get(control.law, kernel.LAW_OTHER), kernel.ALPHA: control.alpha,
        kernel.LARGE: control.large_current_a,
        kernel.LARGE_UP: math.nan if control.large_up_current_a is None else control.large_up_current_a,
        kernel.SMALL: control.small_current_a,
        kernel.SMALL_SUBVT: math.nan if control.small_subvt_current_a is None else control.small_subvt_current_a,
        kernel.SLOPE_GAIN: control.slope_gain, kernel.SLOPE_IDLE: control.slope_idle_a,
        kernel.SLOPE_CAPACITANCE: control.slope_capacitance_f, kernel.SLOPE_NODE: control.slope_node_f,
        kernel.N_UT: loop.n_ut, kernel.RAIL_STOP: control.rail_stop, kernel.SMALL_TIME: control.small_time_s,
        kernel.CLAMP_TIME: control.clamp_time_s,
    }
    for index, value in values.items():
        found[index] = value
    return found


class Test:
    """One event test of a piece, as a row that the kernel reads."""

    def __init__(self, simulation, kind, direction, test, *figures):
        self.simulation, self.kind, self.direction = simulation, kind, direction
        self.row = np.zeros(TEST_WIDTH)
        self.row[:2 + len(figures)] = (test, direction, *figures)

    def __call__(self, time, state):
        return kernel.event_value(self.row, float(time), np.ascontiguousarray(state, dtype=float),
                                  *self.simulation.arguments())


@dataclass(frozen=True)
class Piece:
    t: np.ndarray
    y: np.ndarray
    status: int
    t_events: list


class Simulation:
    def __init__(self, loop, load, duration_s, initial, vout_v):
        self.loop, self.load, self.duration = loop, load, duration_s
        self.control, self.stage = loop.control, loop.stage
        gate, bleeder_gate = initial or loop.operating_point(load(0.0))
        vout = self.control.vref_v if vout_v is None else vout_v
        # G and B start at the operating point of the first load, so a start far from Vref is a disturbance of a
        # running block and not a start-up, which the model does not follow
        if not 0 < vout < self.stage.vin_v:
            raise LoopError(f"the starting VOUT {vout:g} V must lie above 0 V and below VIN {self.stage.vin_v:g} V")
        self.state = [vout, gate, bleeder_gate, 0.0, 0.0]
        self.settings = settings(loop, self.control)
        self.load_times = np.array([point[0] for point in load.points], dtype=float)
        self.load_currents = np.array([point[1] for point in load.points], dtype=float)
        self.low = self.high = False
        self.below_low = self.state[0] < self.low_threshold_v
        self.above_high = self.state[0] > self.high_threshold_v
        self.rail_gate = gate >= self.stage.vin_v - self.control.rail_margin_v
        self.rail_current = loop.m1_current(gate, self.state[0]) < self.control.rail_current_a
        self.rail = self.rail_gate or self.rail_current
        self.subvt = False
        self.down_large = self.up_large = False
        self.down_small = self.up_small = False
        self.small_held = False
        self.small_watch = None
        self.clamp, self.clamp_armed = 0, False
        self.watch_slope = None
        self.pending = []
        self.events = []
        self.pieces = []

    # currents into G and out of VOUT

    def large_current(self, gate, vout, direction=-1):
        m1 = self.loop.m1
        return kernel.large_current(self.settings, m1.grid, m1.log_current, gate, vout, direction)

    def small_current(self):
        control = self.control
        if self.subvt and control.small_subvt_current_a is not None:
            return control.small_subvt_current_a
        return control.small_current_a

    @property
    def low_threshold_v(self):
        return self.control.vref_low_v + self.control.low_trip_v

    @property
    def high_threshold_v(self):
        return self.control.vref_high_v + self.control.high_trip_v

    def comparator_delay(self, time, bound="low", leaving=True):
        """The delay of a bound's comparator at the VOUT slope now, for VOUT leaving the deadzone or coming back."""
        control = self.control
        pairs, delay = control.comparator_delays, control.comparator_delay_s
        if bound == "high" and (control.high_comparator_delays or control.high_comparator_delay_s is not None):
            pairs = control.high_comparator_delays
            delay = control.high_comparator_delay_s if control.high_comparator_delay_s is not None else delay
        back = control.high_return_delays if bound == "high" else control.return_delays
        if not leaving and back:
            pairs = back
        if not pairs:
            return delay
        slope = abs(self.derivatives(time, self.state)[0])
        if slope <= pairs[0][0]:
            return pairs[0][1]
        if slope >= pairs[-1][0]:
            return pairs[-1][1]
        logs = [math.log(pair[0]) for pair in pairs]
        return float(np.interp(math.log(slope), logs, [pair[1] for pair in pairs]))

    def arguments(self):
        """What the kernel reads: the settings with the flags as they stand, the device tables and the load."""
        flags = self.settings
        flags[kernel.DOWN_LARGE], flags[kernel.DOWN_SMALL] = self.down_large, self.down_small
        flags[kernel.UP_LARGE], flags[kernel.UP_SMALL] = self.up_large, self.up_small
        flags[kernel.SMALL_HELD], flags[kernel.SUBVT], flags[kernel.RAIL] = self.small_held, self.subvt, self.rail
        flags[kernel.CLAMP] = self.clamp
        m1, bleeder = self.loop.m1, self.loop.bleeder
        bleeder_grid, bleeder_current = (bleeder.grid, bleeder.log_current) if bleeder else (NO_GRID, NO_TABLE)
        return (flags, m1.grid, m1.log_current, m1.cgg, m1.cgd, bleeder_grid, bleeder_current, self.load_times,
                self.load_currents)

    def derivatives(self, time, state):
        return list(kernel.derivatives(float(time), np.ascontiguousarray(state, dtype=float), *self.arguments()))

    # events that end an integration piece

    def event_functions(self):
        control, vin = self.control, self.stage.vin_v
        functions = []

        # watch for the way out while inside, and for the way back while outside
        functions.append(Test(self, ("low", not self.below_low), -1 * (-1 if self.below_low else 1), kernel.LEVEL,
                              0, self.low_threshold_v))
        functions.append(Test(self, ("high", not self.above_high), -1 if self.above_high else 1, kernel.LEVEL,
                              0, self.high_threshold_v))

        level = vin - control.rail_margin_v - (control.rail_hysteresis_v if self.rail_gate else 0.0)
        functions.append(Test(self, ("rail", ("gate", not self.rail_gate)), -1 if self.rail_gate else 1,
                              kernel.LEVEL, 1, level))

        if control.rail_current_a > 0:
            floor = control.rail_current_a * (2.0 if self.rail_current else 1.0)
            functions.append(Test(self, ("rail", ("current", not self.rail_current)), 1 if self.rail_current else -1,
                                  kernel.CURRENT_FLOOR, floor))

        if self.clamp_armed:
            # for each clamp state, (multiple of the target fall speed, sense of the crossing, next state)
            moves = {1: [(2.0, 1, 0)], 0: [(1.0, -1, 1), (4.0, 1, -1)], -1: [(3.0, -1, 0)]}[self.clamp]
            for multiple, sense, following in moves:
                functions.append(Test(self, ("clamp", following), 1, kernel.CLAMP_SPEED, sense, multiple))

        if self.small_watch is not None:
            direction, share = self.small_watch
            functions.append(self.small_test(direction, share))

        if self.watch_slope is not None:
            sense, threshold, event = self.watch_slope
            functions.append(Test(self, ("slope", event), 1, kernel.SLOPE, sense, threshold))
        return functions

    def schedule(self, time, action):
        self.pending.append((time, len(self.events) + len(self.pending), action))
        self.pending.sort()

    def note(self, time, text):
        self.events.append((time, text))

    # discrete control

    def on_crossing(self, time, kind):
        control = self.control
        name, value = kind
        if name == "low":
            self.below_low = value
            self.schedule(time + self.comparator_delay(time, "low", value), ("low", self.below_low))
        elif name == "high":
            self.above_high = value
            self.schedule(time + self.comparator_delay(time, "high", value), ("high", self.above_high))
        elif name == "rail":
            source, value = value
            if source == "gate":
                self.rail_gate = value
            else:
                self.rail_current = value
            was, self.rail = self.rail, self.rail_gate or self.rail_current
            if self.rail == was:
                return
            value = self.rail
            self.note(time, f"rail {'set' if value else 'clear'}")
            if value and self.high:
                self.start_clamp(time)
        elif name == "clamp":
            self.clamp = value
            self.note(time, {1: "clamp charging B", 0: "clamp holding B", -1: "clamp discharging B"}[value])
        elif name == "small":
            self.small_watch = None
            self.schedule(time + control.turn_off_delay_s, value)
        elif name == "slope":
            self.watch_slope = None
            self.schedule(time + control.turn_off_delay_s, value)
            self.note(time, "slope stop" if value[0] == "stop_large" else "slope start")

    def start_clamp(self, time):
        if self.loop.bleeder is None or self.clamp_armed:
            return
        self.clamp_armed = True
        target = (self.state[0] - self.control.vref_v) / self.control.clamp_time_s
        self.clamp = 1 if -self.derivatives(time, self.state)[0] < target else 0
        self.note(time, "clamp armed" + (", charging B" if self.clamp else ""))

    def start_event(self, time, direction):
        control = self.control
        load = self.load(time)
        if control.subvt:
            if load < control.subvt_on_a:
                self.subvt = True
            elif load > control.subvt_off_a:
                self.subvt = False
        strength = self.large_current(self.state[1], self.state[0], direction)
        if control.law == "replica":
            strength = control.alpha
        if control.law == "replica_valley":
            strength = min(control.alpha, control.large_current_a)
        large = control.law != "slope_branches" and not self.subvt and strength > 0
        if direction < 0:
            self.down_large, self.down_small = large, True
            if self.loop.bleeder is not None and self.state[2] > control.park_v:
                self.state[2] = control.park_v
        else:
            self.up_large, self.up_small = large, True
            if self.rail:
                self.start_clamp(time)
        self.note(time, f"{'down' if direction < 0 else 'up'} event, large {'enabled' if large else 'off'}"
                        f"{', subvt set' if self.subvt else ''}")
        if large and control.law in ("valley", "replica_valley"):
            self.watch(time, -direction, 0.0, ("stop_large", direction))
        elif large and control.law == "slope_stop":
            self.schedule(time + control.blanking_s, ("watch", direction))
        if control.law == "slope_regulated":
            self.small_held = False
            self.watch_small(time, direction)
        if large and control.law == "slope_regulated":
            # the branch starts only on a slope that says M1 falls short, taken after B is parked
            band = control.regulation_band_v_per_s
            if direction * (self.derivatives(time, self.state)[0] - direction * band) > 0:
                self.watch_for_stop(time, direction, band)
            else:
                self.down_large = self.up_large = False
                self.watch_slope = (direction, direction * band, ("start_large", direction))

    def watch(self, time, sense, threshold, action):
        """Wait for sense * (dVOUT/dt - threshold) to rise through zero, or act now if it is already above."""
        if sense * (self.derivatives(time, self.state)[0] - threshold) > 0:
            self.on_crossing(time, ("slope", action))
        else:
            self.watch_slope = (sense, threshold, action)

    def watch_for_stop(self, time, direction, band):
        # The branch's own share of the slope, eta I_L / C_L, is taken out before the comparison. An up branch
        # turns M1 off, which lowers C_G and raises eta as it runs, so its share is taken with M1 off.
        gate = self.stage.vin_v if direction > 0 else self.state[1]
        eta = self.loop.efficiency(gate, self.state[0])
        share = eta * self.large_current(self.state[1], self.state[0], direction) / self.stage.load_capacitance_f
        # a down event stops when the slope rises above -share + band, an up event when it falls below share - band
        self.watch(time, -direction, direction * (share - band), ("stop_large", direction))

    def watch_small(self, time, direction):
        # The small branch runs while VOUT returns towards Vref more slowly than its distance over small_time_s,
        # and rests once it returns at twice that. Its own share of the slope, and the large branch's, are taken out.
        small = self.small_current()
        eta = self.loop.efficiency(self.stage.vin_v if direction > 0 else self.state[1], self.state[0])
        share = eta * small / self.stage.load_capacitance_f
        if self.down_large or self.up_large:
            share += eta * self.large_current(self.state[1], self.state[0], direction) / self.stage.load_capacitance_f
        self.small_watch = None
        watch = (direction, 0.0 if self.small_held else share)
        if self.small_test(*watch)(time, self.state) > 0:
            self.on_crossing(time, ("small", ("small_on" if self.small_held else "small_off", direction)))
        else:
            self.small_watch = watch

    def small_test(self, direction, share):
        held = self.small_held
        return Test(self, ("small", ("small_on" if held else "small_off", direction)), 1, kernel.SMALL_SPEED,
                    1.0 if held else 0.0, direction, share)

    def watch_after_blanking(self, time, direction):
        if self.down_large if direction < 0 else self.up_large:
            self.watch_for_stop(time, direction, 0.0)

    def on_scheduled(self, time, action):
        control = self.control
        name, value = action
        if name == "low":
            self.low = value
            if value:
                self.start_event(time, -1)
            else:
                self.watch_slope = None
                self.schedule(time + control.turn_off_delay_s, ("end", -1))
        elif name == "high":
            self.high = value
            if value:
                self.start_event(time, 1)
            else:
                self.watch_slope = None
                self.schedule(time + control.turn_off_delay_s, ("end", 1))
        elif name == "end":
            if value < 0 and not self.low:
                self.down_large = self.down_small = False
            if value > 0 and not self.high:
                self.up_large = self.up_small = self.clamp_armed = False
                self.clamp = 0
            if not (self.low or self.high):
                self.small_watch, self.small_held = None, False
            self.note(time, f"{'down' if value < 0 else 'up'} event ended")
        elif name == "stop_large":
            if value < 0:
                self.down_large = False
            else:
                self.up_large = False
            self.note(time, f"large {'down' if value < 0 else 'up'} branch stopped")
            if control.law == "slope_regulated" and (self.low if value < 0 else self.high):
                band = control.regulation_band_v_per_s
                self.watch_small(time, value)
                self.watch(time, value, value * band, ("start_large", value))
        elif name == "start_large":
            if self.low if value < 0 else self.high:
                if value < 0:
                    self.down_large = True
                else:
                    self.up_large = True
                self.note(time, f"large {'down' if value < 0 else 'up'} branch started")
                self.watch_small(time, value)
                self.watch_for_stop(time, value, control.regulation_band_v_per_s)
        elif name in ("small_off", "small_on"):
            if self.low if value < 0 else self.high:
                self.small_held = name == "small_off"
                self.note(time, f"small {'down' if value < 0 else 'up'} branch "
                                f"{'resting' if self.small_held else 'running'}")
                self.watch_small(time, value)
        elif name == "watch":
            self.watch_after_blanking(time, value)
        elif name == "clock":
            self.fine_packet(time)

    def fine_packet(self, time):
        control = self.control
        if control.fine_packet_c <= 0 or self.low or self.high or self.down_small or self.up_small:
            return
        vout, gate, bleeder_gate = self.state[:3]
        charge = control.fine_packet_c
        if vout < control.vref_v:
            if self.loop.bleeder is not None and bleeder_gate > control.park_v:
                self.state[2] = max(control.park_v, bleeder_gate - charge / control.hold_capacitance_f)
                return
            charge = -charge
        elif self.rail and self.loop.bleeder is not None:
            self.state[2] = min(self.stage.vin_v, bleeder_gate + charge / control.hold_capacitance_f)
            return
        coupling, rest = self.loop.capacitances(gate, vout)
        load_cap = self.stage.load_capacitance_f
        determinant = (coupling + rest) * (coupling + load_cap) - coupling ** 2
        self.state[1] = gate + charge * (coupling + load_cap) / determinant
        self.state[0] = vout + charge * coupling / determinant

    def next_fixed(self, time):
        times = [self.duration] + [t for t in self.load.breaks if t > time]
        if self.control.fine_packet_c > 0:
            period = 1.0 / self.control.clock_hz
            times.append((math.floor(time / period + 1e-9) + 1) * period)
        if self.pending:
            times.append(self.pending[0][0])
        return min(times)

    def run(self):
        time, segments = 0.0, 0

        # a start outside the deadzone is decided one comparator delay in
        if self.below_low:
            self.schedule(self.comparator_delay(0.0), ("low", True))
        if self.above_high:
            self.schedule(self.comparator_delay(0.0, "high"), ("high", True))
        while time < self.duration:
            segments += 1
            if segments > MAX_SEGMENTS:
                raise LoopError(f"more than {MAX_SEGMENTS} pieces before {self.duration:g} s; the loop chatters")
            end = self.next_fixed(time)
            if end > time:
                functions = self.event_functions()

                # a slope already past its threshold at the start of a piece was crossed at its boundary
                passed = [function for function in functions if function.kind[0] in ("slope", "small", "clamp")
                          and function.direction * function(time, self.state) > SLOPE_TOLERANCE_V_PER_S]
                if passed:
                    self.on_crossing(time, passed[0].kind)
                    continue
                solution = self.integrate(time, end, functions)
                if solution.status < 0:
                    raise LoopError(f"integration failed at {time:g} s: the step fell below its least size, or an "
                                    "event's root was not found")
                self.pieces.append((solution.t, solution.y))
                if solution.status == 1:
                    acting = reached(functions, solution)
                time = float(solution.t[-1])
                self.state = [float(value) for value in solution.y[:, -1]]
                if solution.status == 1:
                    for function in acting:
                        self.on_crossing(time, function.kind)
                    continue
            for pending in [item for item in self.pending if item[0] <= time + 1e-15]:
                self.pending.remove(pending)
                self.on_scheduled(time, pending[2])
            if self.control.fine_packet_c > 0:
                period = 1.0 / self.control.clock_hz
                if abs(time / period - round(time / period)) < 1e-6 and time > 0:
                    self.on_scheduled(time, ("clock", None))
        return self.trace()

    def integrate(self, start, end, functions):
        tests = np.array([function.row for function in functions]) if functions else np.zeros((0, TEST_WIDTH))
        times, states, status, fired = kernel.integrate(
            float(start), float(end), np.array(self.state, dtype=float), tests, *self.arguments(),
            RELATIVE_TOLERANCE, ABSOLUTE_TOLERANCE, MAX_STEP_S)
        t_events = [[times[-1]] if index == fired else [] for index in range(len(functions))]
        return Piece(times, np.ascontiguousarray(states.T), status, t_events)

    def trace(self):
        time = np.concatenate([piece[0] for piece in self.pieces])
        values = np.concatenate([piece[1] for piece in self.pieces], axis=1)
        m1 = self.loop.m1
        current, load = kernel.trace_columns(self.loop.stage.vin_v, m1.grid, m1.log_current,
                                             np.ascontiguousarray(values[0]), np.ascontiguousarray(values[1]), time,
                                             self.load_times, self.load_currents)
        return Trace(time, values[0], values[1], values[2], load, current, self.events)


def reached(functions, solution):
    """Every test that reached zero in the last step of a piece that ended on an event, in the order of the list.

    A test counts when it lay on its near side at the step before and lies within COINCIDENCE_S of zero, or past
    it, at the stop, whichever test the integrator stopped on. All are taken before any acts, since acting changes
    the slopes that some tests read.
    """
    fired = {index for index, found in enumerate(solution.t_events) if len(found)}
    before_s, now_s = float(solution.t[-2]), float(solution.t[-1])
    before, now = solution.y[:, -2], solution.y[:, -1]
    found = []
    for index, function in enumerate(functions):
        if index in fired:
            found.append(function)
            continue
        earlier = function.direction * function(before_s, before)
        later = function.direction * function(now_s, now)
        if earlier >= 0:
            continue
        rate = (later - earlier) / (now_s - before_s) if now_s > before_s else 0.0
        if later >= -max(rate, 0.0) * COINCIDENCE_S:
            found.append(function)
    return found


# measurements

@dataclass(frozen=True)
class StepFigures:
    droop_v: float
    valley_v: float
    valley_s: float
    highest_after_valley_v: float
    recovery_s: float
    opposite_margin_v: float
    reversals: int


def step_figures(trace, control, start_s, end_s, direction=-1, reversal_v=2e-3):
    """Figures of one load edge starting at start_s, judged until end_s. direction -1 is a step up in load."""
    if not trace.time[0] <= start_s < end_s <= trace.time[-1] + 1e-15:
        raise LoopError(f"the window {start_s:g} s to {end_s:g} s lies outside the trace")
    inside = (trace.time >= start_s) & (trace.time <= end_s)
    time, vout = trace.time[inside], trace.vout[inside]
    before = float(np.interp(start_s, trace.time, trace.vout))
    if direction < 0:
        index = int(np.argmin(vout))
        after = vout[index:]
        extreme_after = float(np.max(after))
        droop = before - float(vout[index])
        margin = control.vref_high_v - extreme_after
    else:
        index = int(np.argmax(vout))
        after = vout[index:]
        extreme_after = float(np.min(after))
        droop = float(vout[index]) - before
        margin = extreme_after - control.vref_low_v
    outside = (vout < control.vref_low_v) | (vout > control.vref_high_v)
    if outside[-1]:
        recovery = math.inf
    elif outside.any():
        last = int(np.nonzero(outside)[0][-1])
        recovery = float(time[last + 1] - start_s)
    else:
        recovery = 0.0
    return StepFigures(droop, float(vout[index]), float(time[index]), extreme_after, recovery, margin,
                       reversals(time, vout, reversal_v))


def coarse_events(trace, start_s, end_s):
    """Coarse events that start from start_s up to end_s, in either direction."""
    return sum(1 for time, text in trace.events
               if start_s <= time < end_s and text.startswith(("down event,", "up event,")))


def reversals(time, vout, threshold_v):
    """Changes of direction of VOUT, counting only swings of more than threshold_v from the last extreme."""
    count, direction, extreme = 0, 0, vout[0]
    for value in vout[1:]:
        if direction == 0:
            if abs(value - extreme) > threshold_v:
                direction, extreme = (1 if value > extreme else -1), value
        elif direction * (value - extreme) > 0:
            extreme = value
        elif direction * (extreme - value) > threshold_v:
            count, direction, extreme = count + 1, -direction, value
    return count


def worst(figures, key, largest=True):
    """The entry of a list of (point, figures) with the largest or least value of key."""
    if not figures:
        raise LoopError("no figures to pick the worst from")
    pick = max if largest else min
    return pick(figures, key=lambda entry: getattr(entry[1], key))
