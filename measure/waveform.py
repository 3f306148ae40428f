#======================================================================
# waveform.py  figures from ngspice waveforms
#======================================================================

import math

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


#----------------------------------------------------------------------
# Input
#----------------------------------------------------------------------

def read_table(path, columns):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) by column name.

    Complex vectors are written as two columns under one name; the first
    (real) one is returned as name and the second as name + ".imag".
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    header = lines[0]
    names = []
    for name in header:
        names.append(name + ".imag" if name in names else name)
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    table = {}
    for column in columns:
        if column not in names:
            raise MeasureError(f"{path}: no column {column}")
        table[column] = data[:, names.index(column)]
    return table


def read_values(path):
    """Read 'name value' lines written by the deck's echo."""
    values = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 2:
                    raise MeasureError(f"{path}:{number}: expected 'name value'")
                try:
                    value = float(fields[1])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: {fields[1]} is no number") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{path}:{number}: non-finite value")
                values[fields[0]] = value
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("missing value: " + ", ".join(missing))
    return [values[name] for name in names]


#----------------------------------------------------------------------
# Windows and levels
#----------------------------------------------------------------------

def window(time, value, start, stop):
    """Samples in [start, stop], with both ends interpolated in."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return t, v


def mean(time, value, start, stop):
    t, v = window(time, value, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def settled_mean(time, value, stop, span, tolerance):
    """Mean over the last span before stop, once the level has settled.

    Settled means the mean of that span differs from the mean of the span
    before it by no more than tolerance (same unit as value).
    """
    last = mean(time, value, stop - span, stop)
    before = mean(time, value, stop - 2 * span, stop - span)
    if abs(last - before) > tolerance:
        raise MeasureError(
            f"not settled before {stop:g} s: {before:.6g} then {last:.6g}")
    return last


def cycle_mean(time, value, stop, period, cycles):
    """Mean over a whole number of periods ending at stop."""
    if cycles < 1:
        raise MeasureError("at least one whole cycle is needed")
    return mean(time, value, stop - cycles * period, stop)


def error_pct(level, nominal):
    if nominal <= 0:
        raise MeasureError("nominal must be positive")
    return 100.0 * (level - nominal) / nominal


def signed_worst(values):
    """The value of largest magnitude, sign kept."""
    if len(values) == 0:
        raise MeasureError("no values")
    return max(values, key=abs)


#----------------------------------------------------------------------
# Steps
#----------------------------------------------------------------------

def settle_time(time, value, start, final, band):
    """Time from start until value stays within band * final of final."""
    after = time >= start
    t, v = time[after], value[after]
    outside = np.abs(v - final) > band * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(t) - 1:
        raise MeasureError("never settles within the band")
    return t[last + 1] - start


def overshoot_pct(time, value, start, final):
    """Peak above the final value after start, in percent; 0 if none."""
    peak = value[time >= start].max()
    return max(0.0, 100.0 * (peak - final) / final)


def undershoot(time, value, start, stop, reference):
    """Reference less the lowest value in [start, stop]; 0 if none."""
    _, v = window(time, value, start, stop)
    return max(0.0, reference - v.min())


def logic_edges(time, value, rail, low=0.4, high=0.6, floor=0.5):
    """Changes of state of a logic signal read against its own rail.

    The signal is high once it rises above high * rail and low once it
    falls below low * rail, so a slow edge counts once. Samples with the
    rail below floor (volts) carry no state. Returns the state at the
    first sample with the rail above floor and a list of (time, state)
    for every change after it.
    """
    if not 0 < low < high < 1:
        raise MeasureError(f"thresholds {low:g} and {high:g} must rise within 0 to 1")
    if len(time) < 2 or len(value) != len(time) or len(rail) != len(time):
        raise MeasureError("logic signal and rail must share the time axis")
    powered = np.nonzero(rail >= floor)[0]
    if len(powered) == 0:
        raise MeasureError(f"rail never reaches {floor:g} V")
    start = powered[0]
    state = bool(value[start] > 0.5 * (low + high) * rail[start])
    first, edges = state, []
    for k in powered[1:]:
        if not state and value[k] > high * rail[k]:
            state = True
        elif state and value[k] < low * rail[k]:
            state = False
        else:
            continue
        edges.append((float(time[k]), state))
    return first, edges


def falling_crossing(time, value, level, start):
    """First time after start at which value falls through level."""
    index = np.nonzero((time >= start) & (value < level))[0]
    if len(index) == 0:
        raise MeasureError(f"never falls below {level:.6g}")
    k = index[0]
    if k == 0 or time[k - 1] < start:
        raise MeasureError("already below the level at the start")
    fraction = (value[k - 1] - level) / (value[k - 1] - value[k])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def dropout(time, vin, vout, reference, start, fall):
    """VIN less VOUT where VOUT is fall (a fraction) below the reference
    level, searched from start."""
    crossing = falling_crossing(time, vout, (1.0 - fall) * reference, start)
    return np.interp(crossing, time, vin) - np.interp(crossing, time, vout)


#----------------------------------------------------------------------
# Frequency response
#----------------------------------------------------------------------

def loop_margins(frequency, loop):
    """Crossing, phase margin and gain margin of a complex loop gain T.

    The phase margin is taken at the highest downward crossing of 0 dB, since
    with the clock held the gain also falls below one at low frequency. The
    gain margin is read where the phase, unwrapped from that crossing, first
    reaches -180 degrees above it, and is None where it never does.
    """
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    gain = np.abs(loop)
    if np.any(gain == 0):
        raise MeasureError("zero loop gain")
    magnitude = 20 * np.log10(gain)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    down = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(down) == 0:
        raise MeasureError("loop gain never falls through 0 dB")
    k = down[-1]
    x = np.log10(frequency)
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    crossing = 10 ** (x[k] + fraction * (x[k + 1] - x[k]))
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
    margin = (phase_at + 180.0 + 180.0) % 360.0 - 180.0

    # shift the phase so that it reads margin - 180 at the crossing
    relative = phase - (phase_at - (margin - 180.0))
    above = np.nonzero(relative[k + 1:] <= -180.0)[0]
    if len(above) == 0:
        return crossing, margin, None
    j = k + 1 + above[0]
    p0, p1 = relative[j - 1], relative[j]
    share = (p0 + 180.0) / (p0 - p1) if p0 != p1 else 0.0
    gain_margin = -(magnitude[j - 1] + share * (magnitude[j] - magnitude[j - 1]))
    return crossing, margin, gain_margin


def rejection_db(frequency, transfer, at):
    """-20 log10 |transfer| at one frequency, interpolated in log f."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz outside the sweep")
    magnitude = 20 * np.log10(np.abs(transfer))
    return -float(np.interp(np.log10(at), np.log10(frequency), magnitude))


def tone_amplitude(time, value, frequency, start, periods):
    """Amplitude of one sine component over whole periods from start."""
    stop = start + periods / frequency
    samples = max(64, int(periods * 256))
    grid = np.linspace(start, stop, samples, endpoint=False)
    if grid[0] < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError("tone window outside the run")
    v = np.interp(grid, time, value)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return 2 * abs(np.mean(v * phasor))


def held_point_check(transient, operating, tolerance):
    """Fail when the held-clock operating point left the transient's state."""
    worst = 0.0
    for name, value in transient.items():
        if name not in operating:
            raise MeasureError(f"no operating point for {name}")
        difference = abs(operating[name] - value)
        if difference > tolerance:
            raise MeasureError(
                f"{name}: operating point {operating[name]:.4f} V against "
                f"{value:.4f} V at the stop edge")
        worst = max(worst, difference)
    return worst


#----------------------------------------------------------------------
# Well junctions
#----------------------------------------------------------------------

# deck columns of the nodes that bound the pump's junctions
JUNCTION_NODES = {
    "vin": "v(vin)",
    "vpump": "v(vpump)",
    "t1": "v(xdut.xpump.t1)",
    "t2": "v(xdut.xpump.t2)",
    "pwell": "v(xdut.xpump.pwell)",
    "nwell": "v(xdut.xpump.nwell)",
    "gate": "v(xdut.gate)",
}


def junction_forward(node):
    """Largest forward bias (anode less cathode) of each well junction.

    node maps the names of JUNCTION_NODES to waveforms. The deep n-well
    is on VIN and the substrate on GND; the precharge pair's n+ sits in
    the isolated p-well, the output pair's p+ in the switched n-well, and
    the amplifier's output drain (GATE) in its VPUMP well.
    """
    missing = [name for name in JUNCTION_NODES if name not in node]
    if missing:
        raise MeasureError("no waveform for " + ", ".join(missing))
    lowest_n = np.minimum.reduce([node["t1"], node["t2"], node["vin"]])
    junctions = {
        "pw_dnw": node["pwell"] - node["vin"],
        "sub_dnw": -node["vin"],
        "pwell_n": node["pwell"] - lowest_n,
        "plate_nwell": np.maximum(node["t1"], node["t2"]) - node["nwell"],
        "vpump_nwell": node["vpump"] - node["nwell"],
        "nwell_sub": -node["nwell"],
        "sub_n": -np.minimum.reduce([node[name] for name in
                                     ("t1", "t2", "nwell", "pwell", "vpump", "vin")]),
        "gate_vpump": node["gate"] - node["vpump"],
    }
    return {name: float(np.max(bias)) for name, bias in junctions.items()}
