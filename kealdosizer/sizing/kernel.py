import math

import numpy as np
from numba import njit

# Compiled core of the loop model: the tables' device lookups, the right-hand side, the event tests and the
# Dormand-Prince 5(4) integrator of scipy.integrate.solve_ivp (method RK45, its step control, dense output and
# event location by Brent's method) written out step for step. The loop's discrete control stays in Python.

# settings and flags, by index into one array
VIN, VREF, MIM, WIRING_OUTPUT, WIRING_REST, LOAD_CAPACITANCE = 0, 1, 2, 3, 4, 5
HEADROOM, CLAMP_CURRENT, HOLD_CAPACITANCE, LAW, ALPHA, LARGE, LARGE_UP, SMALL, SMALL_SUBVT = 6, 7, 8, 9, 10, 11, 12, 13, 14
SLOPE_GAIN, SLOPE_IDLE, SLOPE_CAPACITANCE, SLOPE_NODE, N_UT, RAIL_STOP, SMALL_TIME, CLAMP_TIME = \
    15, 16, 17, 18, 19, 20, 21, 22
DOWN_LARGE, DOWN_SMALL, UP_LARGE, UP_SMALL, SMALL_HELD, SUBVT, RAIL, CLAMP = 23, 24, 25, 26, 27, 28, 29, 30
SETTINGS = 31

# laws whose current differs in the right-hand side
LAW_OTHER, LAW_REPLICA, LAW_REPLICA_VALLEY, LAW_SLOPE_BRANCHES = 0, 1, 2, 3

# a device table's grid, by index into one array
VGS_LOW, VGS_HIGH, VGS_STEP, VDS_LOW, VDS_HIGH, VDS_STEP, ROWS, COLUMNS, TAIL = 0, 1, 2, 3, 4, 5, 6, 7, 8
GRID = 9

# event tests, one row each: kind, direction, then up to three figures
LEVEL, CURRENT_FLOOR, CLAMP_SPEED, SMALL_SPEED, SLOPE = 0, 1, 2, 3, 4

# integrator constants of scipy's RK45
SAFETY, MIN_FACTOR, MAX_FACTOR = 0.9, 0.2, 10.0
ERROR_EXPONENT = -1.0 / 5.0
EPS = np.finfo(float).eps
C = np.array([0, 1 / 5, 3 / 10, 4 / 5, 8 / 9, 1])
A = np.array([
    [0, 0, 0, 0, 0],
    [1 / 5, 0, 0, 0, 0],
    [3 / 40, 9 / 40, 0, 0, 0],
    [44 / 45, -56 / 15, 32 / 9, 0, 0],
    [19372 / 6561, -25360 / 2187, 64448 / 6561, -212 / 729, 0],
    [9017 / 3168, -355 / 33, 46732 / 5247, 49 / 176, -5103 / 18656]])
B = np.array([35 / 384, 0, 500 / 1113, 125 / 192, -2187 / 6784, 11 / 84])
E = np.array([-71 / 57600, 0, 71 / 16695, -71 / 1920, 17253 / 339200, -22 / 525, 1 / 40])
P = np.array([
    [1, -8048581381 / 2820520608, 8663915743 / 2820520608, -12715105075 / 11282082432],
    [0, 0, 0, 0],
    [0, 131558114200 / 32700410799, -68118460800 / 10900136933, 87487479700 / 32700410799],
    [0, -1754552775 / 470086768, 14199869525 / 1410260304, -10690763975 / 1880347072],
    [0, 127303824393 / 49829197408, -318862633887 / 49829197408, 701980252875 / 199316789632],
    [0, -282668133 / 205662961, 2019193451 / 616988883, -1453857185 / 822651844],
    [0, 40617522 / 29380423, -110615467 / 29380423, 69997945 / 29380423]])
STATES = 5
BRENT_ITERATIONS = 100

# how integrate ended
FINISHED, EVENT, FAILED = 0, 1, -1


# device tables

@njit(cache=True)
def _cell(grid, vgs, vds):
    x = (vgs - grid[VGS_LOW]) / grid[VGS_STEP]
    y = (vds - grid[VDS_LOW]) / grid[VDS_STEP]
    i = min(max(int(x), 0), int(grid[ROWS]) - 2)
    j = min(max(int(y), 0), int(grid[COLUMNS]) - 2)
    return i, j, x - i, y - j


@njit(cache=True)
def _blend(table, i, j, u, v):
    return ((1 - u) * ((1 - v) * table[i, j] + v * table[i, j + 1])
            + u * ((1 - v) * table[i + 1, j] + v * table[i + 1, j + 1]))


@njit(cache=True)
def device_current(grid, log_current, vgs, vds):
    """Drain current from drain to source, with VGS and VDS as magnitudes for either polarity."""
    low = grid[VDS_LOW]
    below = vds < low
    given = vds
    if below:
        vds = low
    vds = min(vds, grid[VDS_HIGH])
    tailed = vgs < grid[VGS_LOW]
    if tailed:
        i, j, u, v = _cell(grid, grid[VGS_LOW], vds)
    else:
        i, j, u, v = _cell(grid, min(vgs, grid[VGS_HIGH]), vds)
    current = math.exp(_blend(log_current, i, j, u, v))
    if tailed:
        current = current * math.exp(grid[TAIL] * (vgs - grid[VGS_LOW]))
    if below:
        current = current * given / low
    return current


@njit(cache=True)
def device_capacitances(grid, cgg, cgd, vgs, vds):
    """Cgg and Cgd in farads, held at the table's edge outside it."""
    vgs = min(max(vgs, grid[VGS_LOW]), grid[VGS_HIGH])
    vds = min(max(vds, grid[VDS_LOW]), grid[VDS_HIGH])
    i, j, u, v = _cell(grid, vgs, vds)
    return _blend(cgg, i, j, u, v), _blend(cgd, i, j, u, v)


# the loop

@njit(cache=True)
def load_current(times, currents, time):
    if time <= times[0]:
        return currents[0]
    for index in range(len(times) - 1):
        start, end = times[index], times[index + 1]
        if time <= end:
            low, high = currents[index], currents[index + 1]
            return low if end == start else low + (high - low) * (time - start) / (end - start)
    return currents[-1]


@njit(cache=True)
def trace_columns(vin, m1_grid, m1_current_table, vout, gate, times, load_times, load_currents):
    """M1's current and the load at every sample of a trace, each as its scalar function gives it."""
    current = np.empty(len(times))
    load = np.empty(len(times))
    for index in range(len(times)):
        current[index] = device_current(m1_grid, m1_current_table, vin - gate[index], vin - vout[index])
        load[index] = load_current(load_times, load_currents, times[index])
    return current, load


@njit(cache=True)
def m1_current(settings, m1_grid, m1_current_table, gate, vout):
    vin = settings[VIN]
    return device_current(m1_grid, m1_current_table, vin - gate, vin - vout)


@njit(cache=True)
def large_current(settings, m1_grid, m1_current_table, gate, vout, direction):
    law = int(settings[LAW])
    if law == LAW_REPLICA:
        return settings[ALPHA] * m1_current(settings, m1_grid, m1_current_table, gate, vout)
    if law == LAW_REPLICA_VALLEY:
        return min(settings[ALPHA] * m1_current(settings, m1_grid, m1_current_table, gate, vout), settings[LARGE])
    if direction > 0 and not math.isnan(settings[LARGE_UP]):
        return settings[LARGE_UP]
    return settings[LARGE]


@njit(cache=True)
def derivatives(time, state, settings, m1_grid, m1_current_table, m1_cgg, m1_cgd, bleeder_grid,
                bleeder_current_table, load_times, load_currents):
    vout, gate, bleeder_gate = state[0], state[1], state[2]
    vin = settings[VIN]
    law = int(settings[LAW])

    # capacitances and currents
    gate_total, gate_drain = device_capacitances(m1_grid, m1_cgg, m1_cgd, vin - gate, vin - vout)
    coupling = settings[MIM] + settings[WIRING_OUTPUT] + gate_drain
    rest = gate_total - gate_drain + settings[WIRING_REST]
    bleeder = 0.0
    if bleeder_grid.shape[0] > 0 and bleeder_gate > 0:
        bleeder = device_current(bleeder_grid, bleeder_current_table, bleeder_gate, vout)
    output = m1_current(settings, m1_grid, m1_current_table, gate, vout) \
        - load_current(load_times, load_currents, time) - bleeder

    # current into G from the coarse branches
    small = settings[SMALL]
    if settings[SUBVT] > 0 and not math.isnan(settings[SMALL_SUBVT]):
        small = settings[SMALL_SUBVT]
    if settings[SMALL_HELD] > 0:
        small = 0.0
    down = (large_current(settings, m1_grid, m1_current_table, gate, vout, -1) if settings[DOWN_LARGE] > 0
            else 0.0) + (small if settings[DOWN_SMALL] > 0 else 0.0)
    # the rail flag holds the up branches off while M1 is off (case C2)
    held = settings[RAIL_STOP] > 0 and settings[RAIL] > 0
    small_up = settings[UP_SMALL] > 0 and not held
    large_up = settings[UP_LARGE] > 0 and not held
    up = (large_current(settings, m1_grid, m1_current_table, gate, vout, 1) if large_up else 0.0) \
        + (small if small_up else 0.0)
    if law == LAW_SLOPE_BRANCHES:
        idle = settings[SLOPE_GAIN] * settings[SLOPE_IDLE]
        down += idle * math.exp(state[3] / settings[N_UT])
        up += idle * math.exp(state[4] / settings[N_UT])
    # branches fade within the headroom of the rails, as MOS switches do
    headroom = settings[HEADROOM]
    into_gate = up * math.tanh(max(vin - gate, 0.0) / headroom) - down * math.tanh(max(gate, 0.0) / headroom)

    # clamp on B
    load_capacitance = settings[LOAD_CAPACITANCE]
    bleeder_slope = 0.0
    if settings[CLAMP] > 0:
        room = math.tanh(max(vin - bleeder_gate, 0.0) / headroom)
        bleeder_slope = settings[CLAMP_CURRENT] * room / settings[HOLD_CAPACITANCE]
    elif settings[CLAMP] < 0:
        room = math.tanh(max(bleeder_gate, 0.0) / headroom)
        bleeder_slope = -settings[CLAMP_CURRENT] * room / settings[HOLD_CAPACITANCE]

    if law != LAW_SLOPE_BRANCHES:
        determinant = (coupling + rest) * (coupling + load_capacitance) - coupling ** 2
        gate_slope = (into_gate * (coupling + load_capacitance) + coupling * output) / determinant
        vout_slope = (output * (coupling + rest) + coupling * into_gate) / determinant
        return vout_slope, gate_slope, bleeder_slope, 0.0, 0.0

    # the sense capacitors load VOUT and drive the mirror inputs, so all four slopes are solved together
    sense, node, idle, n_ut = settings[SLOPE_CAPACITANCE], settings[SLOPE_NODE], settings[SLOPE_IDLE], settings[N_UT]
    matrix = np.array([
        [-coupling, coupling + rest, 0.0, 0.0, into_gate],
        [coupling + load_capacitance + 2 * sense, -coupling, sense, -sense, output],
        [sense, 0.0, sense + node, 0.0, -idle * (math.exp(state[3] / n_ut) - 1.0)],
        [-sense, 0.0, 0.0, sense + node, -idle * (math.exp(state[4] / n_ut) - 1.0)],
    ])
    slopes = _solve(matrix)
    return slopes[0], slopes[1], bleeder_slope, slopes[2], slopes[3]


@njit(cache=True)
def _solve(matrix):
    """Gaussian elimination with partial pivoting on an augmented n by n + 1 matrix."""
    rows = matrix.shape[0]
    for column in range(rows):
        pivot = column
        for row in range(column + 1, rows):
            if abs(matrix[row, column]) > abs(matrix[pivot, column]):
                pivot = row
        if pivot != column:
            for index in range(rows + 1):
                matrix[column, index], matrix[pivot, index] = matrix[pivot, index], matrix[column, index]
        for row in range(column + 1, rows):
            factor = matrix[row, column] / matrix[column, column]
            for index in range(column, rows + 1):
                matrix[row, index] -= factor * matrix[column, index]
    found = np.zeros(rows)
    for row in range(rows - 1, -1, -1):
        total = matrix[row, rows]
        for index in range(row + 1, rows):
            total -= matrix[row, index] * found[index]
        found[row] = total / matrix[row, row]
    return found


@njit(cache=True)
def event_value(test, time, state, settings, m1_grid, m1_current_table, m1_cgg, m1_cgd, bleeder_grid,
                bleeder_current_table, load_times, load_currents):
    """The value of one event test, which crosses zero in its direction when the event occurs."""
    kind = int(test[0])
    if kind == LEVEL:
        return state[int(test[2])] - test[3]
    if kind == CURRENT_FLOOR:
        current = m1_current(settings, m1_grid, m1_current_table, state[1], state[0])
        return math.log(max(current, 1e-15) / test[2])
    slope = derivatives(time, state, settings, m1_grid, m1_current_table, m1_cgg, m1_cgd, bleeder_grid,
                        bleeder_current_table, load_times, load_currents)[0]
    if kind == CLAMP_SPEED:
        return test[2] * (-slope - test[3] * (state[0] - settings[VREF]) / settings[CLAMP_TIME])
    if kind == SMALL_SPEED:
        direction = test[3]
        speed = -direction * slope + test[4]
        target = -direction * (settings[VREF] - state[0]) / settings[SMALL_TIME]
        return target - speed if test[2] > 0 else speed - 2.0 * target
    return test[2] * (slope - test[3])


# integrator

@njit(cache=True)
def _rms(values, scale):
    total = 0.0
    for index in range(len(values)):
        total += (values[index] / scale[index]) ** 2
    return math.sqrt(total) / math.sqrt(len(values))


@njit(cache=True)
def _dense(stages, time_before, step, state_before, time):
    """scipy's RK45 interpolant over the last step."""
    x = (time - time_before) / step
    powers = np.empty(4)
    powers[0] = x
    for index in range(1, 4):
        powers[index] = powers[index - 1] * x
    state = np.empty(STATES)
    for row in range(STATES):
        total = 0.0
        for column in range(4):
            weight = 0.0
            for stage in range(7):
                weight += stages[stage, row] * P[stage, column]
            total += weight * powers[column]
        state[row] = step * total + state_before[row]
    return state


@njit(cache=True)
def _test_at(test, time, stages, time_before, step, state_before, settings, m1_grid, m1_current_table, m1_cgg,
             m1_cgd, bleeder_grid, bleeder_current_table, load_times, load_currents):
    state = _dense(stages, time_before, step, state_before, time)
    return event_value(test, time, state, settings, m1_grid, m1_current_table, m1_cgg, m1_cgd, bleeder_grid,
                       bleeder_current_table, load_times, load_currents)


@njit(cache=True)
def _root(test, low, high, stages, time_before, step, state_before, settings, m1_grid, m1_current_table, m1_cgg,
          m1_cgd, bleeder_grid, bleeder_current_table, load_times, load_currents):
    """Brent's method as scipy.optimize.brentq, with solve_ivp's tolerances of four machine epsilons. Not a number
    where it has not converged within BRENT_ITERATIONS, where brentq would raise."""
    tolerance = 4 * EPS
    previous, current = low, high
    block, value_block, step_previous, step_current = 0.0, 0.0, 0.0, 0.0
    value_previous = _test_at(test, previous, stages, time_before, step, state_before, settings, m1_grid,
                              m1_current_table, m1_cgg, m1_cgd, bleeder_grid, bleeder_current_table, load_times,
                              load_currents)
    value_current = _test_at(test, current, stages, time_before, step, state_before, settings, m1_grid,
                             m1_current_table, m1_cgg, m1_cgd, bleeder_grid, bleeder_current_table, load_times,
                             load_currents)
    if value_previous == 0:
        return previous
    if value_current == 0:
        return current
    for _ in range(BRENT_ITERATIONS):
        if value_previous != 0 and value_current != 0 and \
                (value_previous < 0) != (value_current < 0):
            block, value_block = previous, value_previous
            step_previous = step_current = current - previous
        if abs(value_block) < abs(value_current):
            previous, current, block = current, block, current
            value_previous, value_current, value_block = value_current, value_block, value_current
        delta = (tolerance + tolerance * abs(current)) / 2
        bisect = (block - current) / 2
        if value_current == 0 or abs(bisect) < delta:
            return current
        if abs(step_previous) > delta and abs(value_current) < abs(value_previous):
            if previous == block:
                trial = -value_current * (current - previous) / (value_current - value_previous)
            else:
                slope_previous = (value_previous - value_current) / (previous - current)
                slope_block = (value_block - value_current) / (block - current)
                trial = -value_current * (value_block * slope_block - value_previous * slope_previous) / (
                    slope_block * slope_previous * (value_block - value_previous))
            if 2 * abs(trial) < min(abs(step_previous), 3 * abs(bisect) - delta):
                step_previous, step_current = step_current, trial
            else:
                step_previous = step_current = bisect
        else:
            step_previous = step_current = bisect
        previous, value_previous = current, value_current
        if abs(step_current) > delta:
            current += step_current
        else:
            current += delta if bisect > 0 else -delta
        value_current = _test_at(test, current, stages, time_before, step, state_before, settings, m1_grid,
                                 m1_current_table, m1_cgg, m1_cgd, bleeder_grid, bleeder_current_table, load_times,
                                 load_currents)
    return math.nan


@njit(cache=True)
def _slopes(time, state, settings, m1_grid, m1_current_table, m1_cgg, m1_cgd, bleeder_grid, bleeder_current_table,
            load_times, load_currents):
    values = derivatives(time, state, settings, m1_grid, m1_current_table, m1_cgg, m1_cgd, bleeder_grid,
                         bleeder_current_table, load_times, load_currents)
    found = np.empty(STATES)
    for index in range(STATES):
        found[index] = values[index]
    return found


@njit(cache=True)
def integrate(start, end, initial, tests, settings, m1_grid, m1_current_table, m1_cgg, m1_cgd, bleeder_grid,
              bleeder_current_table, load_times, load_currents, relative, absolute, max_step):
    """One piece of the loop from start to end, or to the first event test that crosses zero in its direction.

    Returns the times and states of every accepted step, how the piece ended and the index of the test that ended
    it (-1 for none).
    """
    args = (settings, m1_grid, m1_current_table, m1_cgg, m1_cgd, bleeder_grid, bleeder_current_table, load_times,
            load_currents)
    state = initial.copy()
    time = start
    slope = _slopes(time, state, *args)

    # initial step, as select_initial_step
    span = abs(end - start)
    if span == 0.0:
        size = 0.0
    else:
        scale = np.empty(STATES)
        for index in range(STATES):
            scale[index] = absolute + abs(state[index]) * relative
        d0 = _rms(state, scale)
        d1 = _rms(slope, scale)
        first = 1e-6 if d0 < 1e-5 or d1 < 1e-5 else 0.01 * d0 / d1
        first = min(first, span)
        trial = state + first * slope
        change = _slopes(time + first, trial, *args) - slope
        d2 = _rms(change, scale) / first
        if d1 <= 1e-15 and d2 <= 1e-15:
            second = max(1e-6, first * 1e-3)
        else:
            second = (0.01 / max(d1, d2)) ** (1 / 5)
        size = min(100 * first, second, span, max_step)

    tests_count = tests.shape[0]
    values = np.empty(tests_count)
    for index in range(tests_count):
        values[index] = event_value(tests[index], time, state, *args)

    times = np.empty(1024)
    states = np.empty((1024, STATES))
    times[0] = time
    states[0] = state
    count = 1
    stages = np.empty((7, STATES))
    while True:
        if time == end:
            return times[:count], states[:count], FINISHED, -1

        # one step, as RungeKutta._step_impl
        least = 10 * abs(np.nextafter(time, np.inf) - time)
        if size > max_step:
            step_size = max_step
        elif size < least:
            step_size = least
        else:
            step_size = size
        accepted = False
        rejected = False
        new_time = time
        new_state = state
        new_slope = slope
        step = 0.0
        while not accepted:
            if step_size < least:
                return times[:count], states[:count], FAILED, -1
            new_time = time + step_size
            if new_time - end > 0:
                new_time = end
            step = new_time - time
            step_size = abs(step)
            stages[0] = slope
            for stage in range(1, 6):
                trial = state.copy()
                for row in range(STATES):
                    total = 0.0
                    for earlier in range(stage):
                        total += stages[earlier, row] * A[stage, earlier]
                    trial[row] = state[row] + total * step
                stages[stage] = _slopes(time + C[stage] * step, trial, *args)
            new_state = state.copy()
            for row in range(STATES):
                total = 0.0
                for stage in range(6):
                    total += stages[stage, row] * B[stage]
                new_state[row] = state[row] + step * total
            new_slope = _slopes(time + step, new_state, *args)
            stages[6] = new_slope
            error = np.empty(STATES)
            scale = np.empty(STATES)
            for row in range(STATES):
                total = 0.0
                for stage in range(7):
                    total += stages[stage, row] * E[stage]
                error[row] = total * step
                scale[row] = absolute + max(abs(state[row]), abs(new_state[row])) * relative
            norm = _rms(error, scale)
            if norm < 1:
                if norm == 0:
                    factor = MAX_FACTOR
                else:
                    factor = min(MAX_FACTOR, SAFETY * norm ** ERROR_EXPONENT)
                if rejected:
                    factor = min(1.0, factor)
                step_size *= factor
                accepted = True
            else:
                step_size *= max(MIN_FACTOR, SAFETY * norm ** ERROR_EXPONENT)
                rejected = True
        size = step_size
        before_time, before_state = time, state
        time, state, slope = new_time, new_state, new_slope

        # events, as solve_ivp: the earliest root of the tests that changed sign in their direction
        fired = -1
        root = 0.0
        for index in range(tests_count):
            value = event_value(tests[index], time, state, *args)
            direction = tests[index, 1]
            crossed = (direction > 0 and values[index] <= 0 and value >= 0) or \
                (direction < 0 and values[index] >= 0 and value <= 0)
            values[index] = value
            if crossed:
                found = _root(tests[index], before_time, time, stages, before_time, step, before_state, *args)
                if math.isnan(found):
                    return times[:count], states[:count], FAILED, index
                if fired < 0 or found < root:
                    fired, root = index, found
        if fired >= 0:
            time = root
            state = _dense(stages, before_time, step, before_state, root)

        if count == len(times):
            times = np.concatenate((times, np.empty(count)))
            states = np.concatenate((states, np.empty((count, STATES))))
        times[count] = time
        states[count] = state
        count += 1
        if fired >= 0:
            return times[:count], states[:count], EVENT, fired


def prepare():
    """Compile the kernel, or load it from numba's cache, before worker processes fork, so that each worker
    inherits it."""
    grid = np.zeros(GRID)
    grid[[VGS_STEP, VDS_STEP, ROWS, COLUMNS]] = 1.0, 1.0, 2, 2
    table = np.zeros((2, 2))
    settings = np.ones(SETTINGS)
    integrate(0.0, 0.0, np.zeros(STATES), np.zeros((1, 5)), settings, grid, table, table, table, grid, table,
              np.zeros(1), np.zeros(1), 1e-6, 1e-9, 1e-9)
    device_current(grid, table, 0.0, 0.0)
    device_capacitances(grid, table, table, 0.0, 0.0)
    trace_columns(1.0, grid, table, np.zeros(1), np.zeros(1), np.zeros(1), np.zeros(1), np.zeros(1))
