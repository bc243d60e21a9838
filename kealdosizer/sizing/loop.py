import math
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from .devices import DeviceModel, thermal_voltage

POWER_DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
BLEEDER_DEVICE = "sky130_fd_pr__nfet_01v8"

# coarse laws of the large branch, named as in the architecture's section "Coarse law"
LAWS = {
    "reentry": "fixed large branch until VOUT re-enters the deadzone (law a)",
    "valley": "fixed large branch stopped at the VOUT turning point (law b)",
    "slope_stop": "fixed large branch stopped when the VOUT slope rises above -eta I_L / C_L, after a blanking time (law c)",
    "replica": "large branch of alpha times the M1 replica current until re-entry (law d)",
    "slope_branches": "always-on slope branches, a sense capacitor into mirrors of gain N onto G (law e)",
}

# integration limits, fixed so that two runs give the same figures
RELATIVE_TOLERANCE = 1e-6
ABSOLUTE_TOLERANCE = 1e-9
MAX_STEP_S = 0.2e-9
MAX_SEGMENTS = 5000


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
    comparator_delay_s: float = 2e-9
    turn_off_delay_s: float = 0.0
    large_current_a: float = 3e-3
    small_current_a: float = 50e-6
    alpha: float = 1.0
    blanking_s: float = 2e-9
    headroom_v: float = 0.05

    # slope branches
    slope_capacitance_f: float = 1.2e-12
    slope_gain: float = 50.0
    slope_idle_a: float = 30e-9
    slope_node_f: float = 50e-15
    slope_factor: float = 1.3

    # rail flag, with hysteresis, and the stop of the small up branch
    rail_margin_v: float = 0.03
    rail_hysteresis_v: float = 0.01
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
    for name in ("turn_off_delay_s", "large_current_a", "small_current_a", "fine_packet_c", "bleeder_width_um"):
        if getattr(control, name) < 0:
            raise LoopError(f"{name} must not be negative, not {getattr(control, name)}")
    if control.law not in LAWS:
        raise LoopError(f"unknown coarse law {control.law!r}; the model has {', '.join(LAWS)}")
    if not control.vref_low_v < control.vref_v < control.vref_high_v < stage.vin_v:
        raise LoopError("the bounds must hold VrefL < Vref < VrefH < VIN")
    times = load.breaks
    if any(later < earlier for earlier, later in zip(times, times[1:])) or times[0] != 0:
        raise LoopError("the load points must start at 0 s and run forward in time")
    edges = [later - earlier for earlier, later, (_, a), (_, b) in
             zip(times, times[1:], load.points, load.points[1:]) if a != b]
    if any(edge <= 0 for edge in edges):
        raise LoopError("a load edge needs a positive edge time")
    if any(point[1] < 0 for point in load.points):
        raise LoopError("the load current must not be negative")


def measured_control(process, temperature_c, vin_v, slope_v_per_s=20e6, table=None, **settings):
    """Control with the CT comparator delay that make characterise measured at this corner and VIN.

    The delay is the worse of the two edges at the given slope through the bound.
    """
    from ..characterise import TABLE, CharacteriseError, measured

    try:
        found = measured(process, temperature_c, vin_v, slope_v_per_s, table or TABLE)
    except CharacteriseError as error:
        raise LoopError(str(error)) from error
    if not math.isfinite(found.delay_s):
        raise LoopError(f"the comparator made no decision at {process}, {temperature_c:g} C, VIN {vin_v:g} V")
    return Control(comparator_delay_s=found.delay_s, **settings)


class Loop:
    """Reduced-order model of dldo10m: VOUT, G and B, with the coarse and fine paths around M1."""

    def __init__(self, tables, stage, control):
        self.stage, self.control = stage, control
        check_inputs(stage, control, Load.step(1e-4, 1e-4), 1.0)
        table = tables.table(POWER_DEVICE, stage.process, stage.temperature_c, stage.m1_finger_um)
        self.m1 = DeviceModel(table, stage.m1_length_um, stage.m1_width_um)
        self.bleeder = None
        if control.bleeder_width_um > 0:
            table = tables.table(BLEEDER_DEVICE, stage.process, stage.temperature_c)
            self.bleeder = DeviceModel(table, control.bleeder_length_um, control.bleeder_width_um)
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

    def simulate(self, load, duration_s, initial=None):
        check_inputs(self.stage, self.control, load, duration_s)
        return Simulation(self, load, duration_s, initial).run()


class Simulation:
    def __init__(self, loop, load, duration_s, initial):
        self.loop, self.load, self.duration = loop, load, duration_s
        self.control, self.stage = loop.control, loop.stage
        gate, bleeder_gate = initial or loop.operating_point(load(0.0))
        self.state = [self.control.vref_v, gate, bleeder_gate, 0.0, 0.0]
        self.low = self.high = False
        self.below_low = self.state[0] < self.control.vref_low_v
        self.above_high = self.state[0] > self.control.vref_high_v
        self.rail = gate >= self.stage.vin_v - self.control.rail_margin_v
        self.subvt = False
        self.down_large = self.up_large = False
        self.down_small = self.up_small = False
        self.clamp = False
        self.watch_slope = None
        self.pending = []
        self.events = []
        self.pieces = []

    # currents into G and out of VOUT

    def large_current(self, gate, vout):
        control = self.control
        if control.law == "replica":
            return control.alpha * self.loop.m1_current(gate, vout)
        return control.large_current_a

    def gate_current(self, time, state):
        vout, gate = state[0], state[1]
        control, vin = self.control, self.stage.vin_v
        down = (self.large_current(gate, vout) if self.down_large else 0.0) + (
            control.small_current_a if self.down_small else 0.0)
        # the rail flag holds the small up branch off while G is near VIN (case C2)
        small_up = self.up_small and not (control.rail_stop and self.rail)
        up = (self.large_current(gate, vout) if self.up_large else 0.0) + (
            control.small_current_a if small_up else 0.0)
        if control.law == "slope_branches":
            idle = control.slope_gain * control.slope_idle_a
            down += idle * math.exp(state[3] / self.loop.n_ut)
            up += idle * math.exp(state[4] / self.loop.n_ut)
        # branches fade within the headroom of the rails, as MOS switches do
        return up * math.tanh(max(vin - gate, 0.0) / control.headroom_v) - down * math.tanh(
            max(gate, 0.0) / control.headroom_v)

    def derivatives(self, time, state):
        vout, gate, bleeder_gate = state[0], state[1], state[2]
        loop, control = self.loop, self.control
        coupling, rest = loop.capacitances(gate, vout)
        output = loop.m1_current(gate, vout) - self.load(time) - loop.bleeder_current(bleeder_gate, vout)
        into_gate = self.gate_current(time, state)
        load_cap = self.stage.load_capacitance_f
        bleeder_slope = 0.0
        if self.clamp:
            headroom = math.tanh(max(self.stage.vin_v - bleeder_gate, 0.0) / control.headroom_v)
            bleeder_slope = control.clamp_current_a * headroom / control.hold_capacitance_f

        if control.law != "slope_branches":
            determinant = (coupling + rest) * (coupling + load_cap) - coupling ** 2
            gate_slope = (into_gate * (coupling + load_cap) + coupling * output) / determinant
            vout_slope = (output * (coupling + rest) + coupling * into_gate) / determinant
            return [vout_slope, gate_slope, bleeder_slope, 0.0, 0.0]

        # The sense capacitors load VOUT and drive the mirror inputs, so all four slopes are solved together.
        sense, node, idle = control.slope_capacitance_f, control.slope_node_f, control.slope_idle_a
        n_ut = loop.n_ut
        matrix = np.array([
            [-coupling, coupling + rest, 0.0, 0.0],
            [coupling + load_cap + 2 * sense, -coupling, sense, -sense],
            [sense, 0.0, sense + node, 0.0],
            [-sense, 0.0, 0.0, sense + node],
        ])
        right = np.array([
            into_gate, output,
            -idle * (math.exp(state[3] / n_ut) - 1.0),
            -idle * (math.exp(state[4] / n_ut) - 1.0),
        ])
        vout_slope, gate_slope, down_slope, up_slope = np.linalg.solve(matrix, right)
        return [vout_slope, gate_slope, bleeder_slope, down_slope, up_slope]

    # events that end an integration piece

    def event_functions(self):
        control, vin = self.control, self.stage.vin_v
        functions = []

        def bound(name, level, outside, falling_is_outside):
            def crossing(time, state):
                return state[0] - level
            crossing.terminal = True
            # watch for the way out while inside, and for the way back while outside
            crossing.direction = (-1 if falling_is_outside else 1) * (-1 if outside else 1)
            crossing.kind = (name, not outside)
            return crossing

        functions.append(bound("low", control.vref_low_v, self.below_low, True))
        functions.append(bound("high", control.vref_high_v, self.above_high, False))

        level = vin - control.rail_margin_v - (control.rail_hysteresis_v if self.rail else 0.0)

        def rail(time, state):
            return state[1] - level
        rail.terminal = True
        rail.direction = -1 if self.rail else 1
        rail.kind = ("rail", not self.rail)
        functions.append(rail)

        if self.watch_slope is not None:
            sense, threshold, event = self.watch_slope

            def slope(time, state):
                return sense * (self.derivatives(time, state)[0] - threshold)
            slope.terminal = True
            slope.direction = 1
            slope.kind = ("slope", event)
            functions.append(slope)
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
            self.schedule(time + control.comparator_delay_s, ("low", self.below_low))
        elif name == "high":
            self.above_high = value
            self.schedule(time + control.comparator_delay_s, ("high", self.above_high))
        elif name == "rail":
            self.rail = value
            self.note(time, f"rail {'set' if value else 'clear'}")
            if value and self.high and self.loop.bleeder is not None:
                self.clamp = True
        elif name == "slope":
            self.watch_slope = None
            self.schedule(time + control.turn_off_delay_s, ("stop_large", value))
            self.note(time, "slope stop")

    def start_event(self, time, direction):
        control = self.control
        load = self.load(time)
        if control.subvt:
            if load < control.subvt_on_a:
                self.subvt = True
            elif load > control.subvt_off_a:
                self.subvt = False
        strength = control.alpha if control.law == "replica" else control.large_current_a
        large = control.law != "slope_branches" and not self.subvt and strength > 0
        if direction < 0:
            self.down_large, self.down_small = large, True
            if self.loop.bleeder is not None and self.state[2] > control.park_v:
                self.state[2] = control.park_v
        else:
            self.up_large, self.up_small = large, True
            if self.rail and self.loop.bleeder is not None:
                self.clamp = True
        if large and control.law == "valley":
            self.watch_slope = (-direction, 0.0, direction)
        elif large and control.law == "slope_stop":
            self.schedule(time + control.blanking_s, ("watch", direction))
        self.note(time, f"{'down' if direction < 0 else 'up'} event, large {'on' if large else 'off'}"
                        f"{', subvt set' if self.subvt else ''}")

    def watch_after_blanking(self, direction):
        if self.down_large if direction < 0 else self.up_large:
            eta = self.loop.efficiency(self.state[1], self.state[0])
            threshold = eta * self.control.large_current_a / self.stage.load_capacitance_f
            # a down event stops when the slope rises above -threshold, an up event when it falls below threshold
            self.watch_slope = (-direction, direction * threshold, direction)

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
                self.up_large = self.up_small = self.clamp = False
            self.note(time, f"{'down' if value < 0 else 'up'} event ended")
        elif name == "stop_large":
            if value < 0:
                self.down_large = False
            else:
                self.up_large = False
            self.note(time, f"large {'down' if value < 0 else 'up'} branch stopped")
        elif name == "watch":
            self.watch_after_blanking(value)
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
        while time < self.duration:
            segments += 1
            if segments > MAX_SEGMENTS:
                raise LoopError(f"more than {MAX_SEGMENTS} pieces before {self.duration:g} s; the loop chatters")
            end = self.next_fixed(time)
            if end > time:
                functions = self.event_functions()
                solution = solve_ivp(self.derivatives, (time, end), self.state, method="RK45", events=functions,
                                     rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_TOLERANCE, max_step=MAX_STEP_S)
                if solution.status < 0:
                    raise LoopError(f"integration failed at {time:g} s: {solution.message}")
                self.pieces.append((solution.t, solution.y))
                time = float(solution.t[-1])
                self.state = [float(value) for value in solution.y[:, -1]]
                if solution.status == 1:
                    fired = [index for index, found in enumerate(solution.t_events) if len(found)]
                    for index in fired:
                        self.on_crossing(time, functions[index].kind)
                    continue
            for pending in [item for item in self.pending if item[0] <= time + 1e-15]:
                self.pending.remove(pending)
                self.on_scheduled(time, pending[2])
            if self.control.fine_packet_c > 0:
                period = 1.0 / self.control.clock_hz
                if abs(time / period - round(time / period)) < 1e-6 and time > 0:
                    self.on_scheduled(time, ("clock", None))
        return self.trace()

    def trace(self):
        time = np.concatenate([piece[0] for piece in self.pieces])
        values = np.concatenate([piece[1] for piece in self.pieces], axis=1)
        loop = self.loop
        current = np.array([loop.m1_current(g, v) for v, g in zip(values[0], values[1])])
        return Trace(time, values[0], values[1], values[2], np.array([self.load(t) for t in time]), current,
                     self.events)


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
