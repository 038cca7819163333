"""Figures of the channel, computed from the tables that the benches write."""

import cmath
import math


class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A name that appears twice in a row is a complex vector (real, imaginary).
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error))
    if len(lines) < 3:
        raise MeasureError("%s holds fewer than two rows" % path)
    header = lines[0]
    columns = {}
    order = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name and index > 0:
            order.append((name, index, index + 1))
            index += 2
        else:
            order.append((name, index, None))
            index += 1
    for name, _, _ in order:
        columns[name] = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError("%s line %d has %d fields, the header has %d" % (path, number, len(row), len(header)))
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError("%s line %d is not numeric" % (path, number))
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError("%s line %d holds nan or inf" % (path, number))
        for name, real, imag in order:
            columns[name].append(values[real] if imag is None else complex(values[real], values[imag]))
    return columns


def read_values(path):
    """Read 'name = number' lines, as ngspice's print writes them."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                if "=" not in line:
                    continue
                name, _, text = line.partition("=")
                try:
                    values[name.strip()] = float(text.split()[0])
                except (ValueError, IndexError):
                    raise MeasureError("%s: cannot read the value of %s" % (path, name.strip()))
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error))
    if not values:
        raise MeasureError("%s holds no values" % path)
    return values


def column(table, name):
    if name not in table:
        raise MeasureError("no column %s (have %s)" % (name, ", ".join(sorted(table))))
    return table[name]


# WAVEFORMS

def _window(time, lower, upper):
    indices = [i for i, t in enumerate(time) if lower <= t <= upper]
    if len(indices) < 2:
        raise MeasureError("fewer than two samples between %.4g s and %.4g s" % (lower, upper))
    return indices


def mean(time, values, lower, upper):
    """Time average by the trapezoid rule over [lower, upper]."""
    indices = _window(time, lower, upper)
    area = 0.0
    for a, b in zip(indices, indices[1:]):
        area += 0.5 * (values[a] + values[b]) * (time[b] - time[a])
    span = time[indices[-1]] - time[indices[0]]
    if span <= 0:
        raise MeasureError("empty averaging window")
    return area / span


def peak(time, values, lower, upper):
    """Largest value in [lower, upper], refined by a parabola through its neighbours."""
    indices = _window(time, lower, upper)
    best = max(indices, key=lambda i: values[i])
    if best in (indices[0], indices[-1]):
        return time[best], values[best]
    t0, t1, t2 = time[best - 1], time[best], time[best + 1]
    y0, y1, y2 = values[best - 1], values[best], values[best + 1]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
    b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denominator
    if a >= 0:
        return t1, y1
    vertex = -b / (2 * a)
    if not t0 <= vertex <= t2:
        return t1, y1
    c = y1 - a * t1 * t1 - b * t1
    return vertex, a * vertex * vertex + b * vertex + c


def pulses(time, current, fraction=0.02, floor=1e-3):
    """Current pulses: (start, centre, charge) for each.

    A pulse is where the current exceeds fraction of the largest one, widened on both
    sides until the current falls to floor of the largest one. Its centre is the
    charge-weighted time, and its charge the integral of the current.
    """
    top = max(abs(value) for value in current)
    if top <= 0:
        raise MeasureError("no current pulse in the stimulus")
    above = [abs(value) > fraction * top for value in current]
    found = []
    i = 0
    while i < len(current):
        if not above[i]:
            i += 1
            continue
        first = i
        while i < len(current) and above[i]:
            i += 1
        last = i - 1
        if first == 0 or last == len(current) - 1:
            raise MeasureError("a current pulse runs past the end of the table")
        while first > 0 and abs(current[first - 1]) > floor * top:
            first -= 1
        while last < len(current) - 1 and abs(current[last + 1]) > floor * top:
            last += 1
        first, last = max(first - 1, 0), min(last + 1, len(current) - 1)
        charge = moment = 0.0
        for k in range(first + 1, last + 1):
            piece = 0.5 * (current[k - 1] + current[k]) * (time[k] - time[k - 1])
            charge += piece
            moment += piece * 0.5 * (time[k - 1] + time[k])
        found.append((time[first], moment / charge, charge))
        i = last + 1
    return found


def edges(time, values, level, rising=True):
    """Times at which values cross level in the given direction, interpolated."""
    crossings = []
    for i in range(1, len(time)):
        a, b = values[i - 1] - level, values[i] - level
        if (rising and a < 0 <= b) or (not rising and a >= 0 > b):
            crossings.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    return crossings


def step_time(time, values):
    """Middle of the one large step in a stimulus (such as tp_hi)."""
    low, high = min(values), max(values)
    if high - low <= 0:
        raise MeasureError("the stimulus never steps")
    middle = 0.5 * (low + high)
    found = edges(time, values, middle, rising=True) + edges(time, values, middle, rising=False)
    if len(found) != 1:
        raise MeasureError("expected one step in the stimulus, found %d" % len(found))
    return found[0]


def peak_fit(time, values, base, lower, upper, top=0.05):
    """Vertex of a least-squares parabola through the top of a pulse: (time, value).

    The fit takes the contiguous samples around the largest one in [lower, upper] that lie
    within top of the pulse height (above base) from the largest. A single sample next to
    the summit moves the result far less than in peak(). On an asymmetric pulse the vertex
    lies a little after the summit, by the same amount for two pulses of the same shape, so
    their difference is clean.
    """
    indices = _window(time, lower, upper)
    best = max(indices, key=lambda i: values[i])
    height = values[best] - base
    if height <= 0:
        raise MeasureError("no pulse above the baseline between %.4g s and %.4g s" % (lower, upper))
    floor = values[best] - top * height
    first = last = best
    while first > indices[0] and values[first - 1] >= floor:
        first -= 1
    while last < indices[-1] and values[last + 1] >= floor:
        last += 1
    if first == indices[0] or last == indices[-1]:
        raise MeasureError("the top of the pulse runs past the window")
    if last - first < 4:
        raise MeasureError("only %d samples on the top of the pulse" % (last - first + 1))
    centre = time[best]
    sums = [0.0] * 5
    moments = [0.0] * 3
    for i in range(first, last + 1):
        x = time[i] - centre
        for power in range(5):
            sums[power] += x ** power
        for power in range(3):
            moments[power] += values[i] * x ** power
    matrix = [[sums[4], sums[3], sums[2]], [sums[3], sums[2], sums[1]], [sums[2], sums[1], sums[0]]]
    a, b, c = _solve3(matrix, [moments[2], moments[1], moments[0]])
    if a >= 0:
        raise MeasureError("the top of the pulse is not curved downwards")
    vertex = -b / (2 * a)
    if not time[first] - centre <= vertex <= time[last] - centre:
        raise MeasureError("the fitted summit lies outside the samples")
    return centre + vertex, a * vertex * vertex + b * vertex + c


def _solve3(matrix, right):
    """Solve a 3 by 3 linear system by Cramer's rule."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = det(matrix)
    if whole == 0:
        raise MeasureError("singular fit")
    result = []
    for column_index in range(3):
        replaced = [[right[row] if col == column_index else matrix[row][col] for col in range(3)] for row in range(3)]
        result.append(det(replaced) / whole)
    return result


# FIGURES

def pulse_height(time, out, t_hit, before=200e-9, guard=20e-9, after=2e-6):
    """Baseline before t_hit, and the peak above it within the following interval."""
    base = mean(time, out, t_hit - before, t_hit - guard)
    t_peak, v_peak = peak(time, out, t_hit, t_hit + after)
    return base, t_peak, v_peak - base


def tail_pct(time, out, t_hit, span=25e-6, delay=300e-9):
    """Lowest out from the peak plus delay to t_hit plus span, less the baseline, in % of the peak.

    Negative where out dips below the baseline before the hit.
    """
    if time[-1] < t_hit + span:
        raise MeasureError("the table ends at %.4g s, before the undershoot window closes" % time[-1])
    base, t_peak, height = pulse_height(time, out, t_hit)
    if height <= 0:
        raise MeasureError("no positive pulse after the hit")
    indices = _window(time, t_peak + delay, t_hit + span)
    lowest = min(out[i] for i in indices)
    return (lowest - base) / height * 100.0


def undershoot_pct(time, out, t_hit, span=25e-6, delay=300e-9):
    """Depth of out below the baseline after a hit, in % of the peak; 0 when it never dips."""
    return max(0.0, -tail_pct(time, out, t_hit, span, delay))


def settle_time(time, signal, t_from, t_reference, tolerance=0.1):
    """Time after t_from at which signal last enters tolerance of its value at t_reference.

    0 when it stays inside from t_from on.
    """
    final = None
    for i in range(1, len(time)):
        if time[i - 1] <= t_reference <= time[i]:
            share = (t_reference - time[i - 1]) / (time[i] - time[i - 1]) if time[i] > time[i - 1] else 0
            final = signal[i - 1] + share * (signal[i] - signal[i - 1])
    if final is None:
        raise MeasureError("the table does not reach %.4g s" % t_reference)
    band = abs(tolerance * final)
    last_out = None
    for t, value in zip(time, signal):
        if t_from <= t <= t_reference and abs(value - final) > band:
            last_out = t
    if last_out is None:
        return 0.0, final
    return last_out - t_from, final


def band_entry(time, signal, target, band, t_from):
    """Time after t_from at which signal last enters target plus or minus band, interpolated.

    0 when it stays inside from t_from on.
    """
    if band <= 0:
        raise MeasureError("the band must be positive")
    if len(time) != len(signal) or len(time) < 2:
        raise MeasureError("time and signal differ in length")
    if time[-1] <= t_from:
        raise MeasureError("the table ends before %.4g s" % t_from)
    if abs(signal[-1] - target) > band:
        raise MeasureError("still outside its band at the end of the table (%.4g s)" % time[-1])
    last_out = None
    for i, (t, value) in enumerate(zip(time, signal)):
        if t >= t_from and abs(value - target) > band:
            last_out = i
    if last_out is None:
        return 0.0
    a = abs(signal[last_out] - target) - band
    b = abs(signal[last_out + 1] - target) - band
    entry = time[last_out] + (time[last_out + 1] - time[last_out]) * a / (a - b)
    return entry - t_from


def hit_errors(edge_times, windows):
    """Missed and false comparator hits: each window wants exactly one rising edge."""
    missed = false = 0
    used = set()
    for start, stop in windows:
        inside = [t for t in edge_times if start <= t <= stop]
        used.update(inside)
        if not inside:
            missed += 1
        else:
            false += len(inside) - 1
    false += len([t for t in edge_times if t not in used])
    return missed, false


def firing_threshold(charges, levels, supplies):
    """Smallest charge whose run fired hit, and the gap to the largest charge that did not.

    Each run is one charge, the highest level of hit after it and the supply; a run fired
    when hit passed half the supply. A channel that fires with no charge has a threshold of 0.
    """
    if not (len(charges) == len(levels) == len(supplies)) or len(charges) < 2:
        raise MeasureError("charges, hit levels and supplies differ in length or hold one run")
    fired = [level > supply / 2 for level, supply in zip(levels, supplies)]
    quiet = [was_fired for charge, was_fired in zip(charges, fired) if charge == 0]
    if not quiet:
        raise MeasureError("no run without charge")
    if any(quiet):
        return 0.0, 0.0
    firing = [charge for charge, was_fired in zip(charges, fired) if was_fired]
    silent = [charge for charge, was_fired in zip(charges, fired) if not was_fired]
    if not firing:
        raise MeasureError("no run fired, up to %.4g" % max(charges))
    threshold = min(firing)
    above = [charge for charge in silent if charge > threshold]
    if above:
        raise MeasureError("fired at %.4g but not at the larger %.4g" % (threshold, min(above)))
    return threshold, threshold - max(silent)


# LOOPS

def return_ratio(z_in, z_out, reciprocal=True):
    """Return ratio of an amplifier between two nodes, from two shunt injections.

    z_in holds (V1, V2) for a unit current into node 1 (the amplifier's input),
    z_out the same for a unit current into node 2 (its output). The amplifier
    must be unilateral. With reciprocal=True the feedback path is reciprocal
    (passive); with reciprocal=False it is unilateral too.
    """
    (z11, z21), (z12, z22) = z_in, z_out
    det = z11 * z22 - z12 * z21
    if det == 0:
        raise MeasureError("singular impedance matrix")
    y11, y12, y21, y22 = z22 / det, -z12 / det, -z21 / det, z11 / det
    if reciprocal:
        denominator = y11 * y22 - y12 * y12
        return -y12 * (y21 - y12) / denominator
    return -y12 * y21 / (y11 * y22)


def phase_margin(frequency, ratio):
    """180 degrees plus the phase of the return ratio where its magnitude first falls through 1.

    The return ratio of a negative feedback loop is positive at low frequency.
    """
    if len(frequency) != len(ratio) or len(frequency) < 2:
        raise MeasureError("frequency and loop gain differ in length")
    magnitude = [abs(value) for value in ratio]
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    for i in range(1, len(frequency)):
        if magnitude[i - 1] > 1 >= magnitude[i]:
            share = math.log(magnitude[i - 1]) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
            phase_a = cmath.phase(ratio[i - 1])
            phase_b = cmath.phase(ratio[i])
            step = math.remainder(phase_b - phase_a, 2 * math.pi)
            phase = phase_a + share * step
            return _margin(phase)
    raise MeasureError("the loop gain never falls through 1")


def _margin(phase):
    """Distance in degrees from a phase in radians to -180 degrees."""
    degrees = math.degrees(math.remainder(phase, 2 * math.pi))
    return 180.0 - abs(degrees)


# ADMITTANCE

def capacitance(frequency, voltage, current, at):
    """Capacitance seen by a source, Im(I/V)/(2 pi f), interpolated at the frequency at.

    current is the complex current into the node, voltage its complex voltage.
    """
    if not len(frequency) == len(voltage) == len(current) or len(frequency) < 2:
        raise MeasureError("frequency, voltage and current differ in length")
    values = []
    for f, v, i in zip(frequency, voltage, current):
        if f <= 0 or v == 0:
            raise MeasureError("no voltage or no frequency at %.4g Hz" % f)
        values.append((complex(i) / complex(v)).imag / (2 * math.pi * f))
    for k in range(1, len(frequency)):
        low, high = frequency[k - 1], frequency[k]
        if low <= at <= high:
            share = math.log(at / low) / math.log(high / low) if high > low else 0.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise MeasureError("%.4g Hz lies outside the sweep" % at)


# NOISE

def contributors(values, prefix="onoise_total"):
    """Integrated output noise of each device, largest first: [(name, volts)]."""
    names = [name for name in values if name.startswith(prefix) and name != prefix]
    devices = []
    for name in names:
        children = [other for other in names if other != name and other.startswith(name) and other[len(name)] in "._"]
        if children:
            devices.append((name[len(prefix) + 1:], values[name]))
    return sorted(devices, key=lambda item: -item[1])



def decay_time_constant(time, values, t_from, t_to, final):
    """Time constant of an exponential decay towards final.

    Least-squares fit of ln(values - final) over [t_from, t_to].
    """
    indices = _window(time, t_from, t_to)
    excess = [values[i] - final for i in indices]
    if min(excess) <= 0:
        raise MeasureError("the signal is not above its final value over the whole fit window")
    xs = [time[i] for i in indices]
    ys = [math.log(value) for value in excess]
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    if slope >= 0:
        raise MeasureError("the signal does not decay over the fit window")
    return -1.0 / slope
