#======================================================================
# post.py  bench figures from the files each deck writes
#======================================================================

import contextlib
import io
import math
import os
import sys

import numpy as np

from measure.waveform import (JUNCTION_NODES, MeasureError, cycle_mean, dropout,
                              error_pct, held_point_check, junction_forward,
                              logic_edges, loop_margins, mean, need, read_table,
                              read_values, rejection_db, settle_time,
                              settled_mean, signed_worst, overshoot_pct,
                              tone_amplitude, undershoot, window)

# settled: the last span's mean moved no more than this share of nominal
SETTLED_SHARE = 0.001
HELD_TOLERANCE_V = 0.020
# VPUMP's last microsecond after the VIN step, as a share of the step
PUMP_SETTLED_SHARE = 0.02
CLOCK_PERIOD = 50e-9
# the specification's output accuracy, which a start-up must end inside
FINAL_LIMIT_PCT = 2.5
# VREF at the pin: before enable, and after READY rises, long enough that
# a kick of a few ns at the edge does not move the mean
VREF_BEFORE = 0.5e-6
VREF_RELEASE = 1e-6
# the held current is judged from this long after the short begins
LIMIT_SETTLE = 2e-6


def nominal(high_range):
    if high_range not in (0, 1):
        raise MeasureError(f"high_range must be 0 or 1, not {high_range:g}")
    return 1.5 if high_range else 1.2


def figure(name, value):
    print(f"{name} = {value:.6g}")


#----------------------------------------------------------------------
# Benches
#----------------------------------------------------------------------

def regulate(folder):
    values = read_values(os.path.join(folder, "regulate.txt"))
    stop_low, stop_high, span = need(values, "stop_low", "stop_high", "span")
    wave = read_table(os.path.join(folder, "regulate.dat"), ["time", "v(vout)"])
    errors = []
    for stop, level in ((stop_low, 1.2), (stop_high, 1.5)):
        vout = settled_mean(wave["time"], wave["v(vout)"], stop, span,
                            SETTLED_SHARE * level)
        errors.append(error_pct(vout, level))
    figure("vout_error_pct", signed_worst(errors))


def accuracy(folder):
    values = read_values(os.path.join(folder, "accuracy.txt"))
    (span,) = need(values, "span")
    segments = int(need(values, "segments")[0])
    if segments < 1:
        raise MeasureError("no segments")
    # each segment names the transient (accuracy_RUN.dat) that holds it
    waves = {}
    errors = []
    for index in range(segments):
        stop, high, run = need(values, f"stop{index}", f"high{index}", f"run{index}")
        if run != int(run) or run < 0:
            raise MeasureError(f"run{index} must be a whole number, not {run:g}")
        name = f"accuracy_{int(run)}.dat"
        if name not in waves:
            waves[name] = read_table(os.path.join(folder, name), ["time", "v(vout)"])
        wave = waves[name]
        level = nominal(int(high))
        vout = settled_mean(wave["time"], wave["v(vout)"], stop, span,
                            SETTLED_SHARE * level)
        errors.append(error_pct(vout, level))
    figure("error_max_pct", max(errors))
    figure("error_min_pct", min(errors))


def dropout_bench(folder):
    values = read_values(os.path.join(folder, "dropout.txt"))
    reference, span, ramp = need(values, "reference", "span", "ramp")
    wave = read_table(os.path.join(folder, "dropout.dat"),
                      ["time", "v(vin)", "v(vout)"])
    time, vin, vout = wave["time"], wave["v(vin)"], wave["v(vout)"]
    level = settled_mean(time, vout, reference, span, SETTLED_SHARE * 1.5)
    figure("dropout_mv", 1e3 * dropout(time, vin, vout, level, ramp, 0.01))


def junctions(wave):
    forward = junction_forward({name: wave[column]
                                for name, column in JUNCTION_NODES.items()})
    for name, bias in forward.items():
        figure(f"fwd_{name}_v", bias)
    figure("fwd_max_v", max(forward.values()))


def final_level(time, vout, stop, span, high):
    """The settled output, which settling and overshoot are taken against,
    so it must itself be within the accuracy limit of nominal."""
    level = nominal(int(high))
    final = settled_mean(time, vout, stop, span, SETTLED_SHARE * level)
    figure("vout_final_v", final)
    if abs(error_pct(final, level)) > FINAL_LIMIT_PCT:
        raise MeasureError(f"final level {final:.4f} V is more than "
                           f"{FINAL_LIMIT_PCT:g} % from {level:g} V")
    return final


def junction_table(folder, name, extra=()):
    """VOUT, every well junction's node and any extra columns from a deck's
    data file."""
    return read_table(os.path.join(folder, name),
                      ["time", "v(vout)"] + list(JUNCTION_NODES.values()) + list(extra))


def first_rise(time, ready, vpump, start):
    """READY's first rise after start, read against VPUMP."""
    _, edges = logic_edges(time, ready, vpump)
    for when, state in edges:
        if state and when >= start:
            return when
    raise MeasureError(f"READY never rises after {start:g} s")


def reference_moves(time, vref, ready, vpump, enable, stop, span):
    """VREF at the pin before enable, over the microsecond after READY
    rises, and settled, with the largest difference among them."""
    release = first_rise(time, ready, vpump, enable)
    if release + VREF_RELEASE > stop:
        raise MeasureError(f"READY rises at {release:g} s, too late to read VREF")
    levels = {
        "vref_before_v": mean(time, vref, enable - VREF_BEFORE, enable),
        "vref_release_v": mean(time, vref, release, release + VREF_RELEASE),
        "vref_settled_v": mean(time, vref, stop - span, stop),
    }
    for name, level in levels.items():
        figure(name, level)
    figure("release_us", 1e6 * (release - enable))
    figure("vref_move_mv", 1e3 * (max(levels.values()) - min(levels.values())))


def startup(folder):
    values = read_values(os.path.join(folder, "startup.txt"))
    enable, stop, span, high = need(values, "enable", "stop", "span", "high_range")
    wave = junction_table(folder, "startup.dat", ["v(vref)", "v(xdut.ready)"])
    time, vout = wave["time"], wave["v(vout)"]
    final = final_level(time, vout, stop, span, high)
    before = time < enable
    figure("vout_before_enable_v", vout[before][-1])
    figure("settle_us", 1e6 * settle_time(time, vout, enable, final, 0.02))
    figure("overshoot_pct", overshoot_pct(time, vout, enable, final))
    junctions(wave)
    reference_moves(time, wave["v(vref)"], wave["v(xdut.ready)"],
                    wave["v(vpump)"], enable, stop, span)


def powerup(folder):
    values = read_values(os.path.join(folder, "powerup.txt"))
    ramp_end, stop, span, high = need(values, "ramp_end", "stop", "span", "high_range")
    wave = junction_table(folder, "powerup.dat")
    time, vout = wave["time"], wave["v(vout)"]
    final = final_level(time, vout, stop, span, high)
    # the output may rise before the ramp ends, so the peak is taken from
    # the start and the settling from the ramp's end
    figure("settle_us", 1e6 * settle_time(time, vout, ramp_end, final, 0.02))
    figure("overshoot_pct", overshoot_pct(time, vout, time[0], final))
    junctions(wave)


def held_vin(folder):
    values = read_values(os.path.join(folder, "held_vin.txt"))
    ramp_end, stop = need(values, "ramp_end", "stop")
    wave = read_table(os.path.join(folder, "held_vin.dat"),
                      ["time", "v(vout)", "v(vpump)", "v(xdut.ready)"])
    time = wave["time"]
    if not time[0] < ramp_end < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"hold {ramp_end:g} to {stop:g} s outside the run")
    state, edges = logic_edges(time, wave["v(xdut.ready)"], wave["v(vpump)"])
    changes = 0
    for when, rising in edges:
        if when <= ramp_end:
            state = rising
        else:
            changes += 1
    held = time >= ramp_end
    figure("ready_at_hold", int(state))
    figure("ready_changes", changes)
    figure("ready_end", int(edges[-1][1] if edges else state))
    figure("vout_peak_v", wave["v(vout)"][held].max())
    figure("vpump_min_v", wave["v(vpump)"][held].min())
    figure("vpump_max_v", wave["v(vpump)"][held].max())


def stopped_clock(folder):
    values = read_values(os.path.join(folder, "stopped_clock.txt"))
    (clock_stop,) = need(values, "clock_stop")
    wave = junction_table(folder, "stopped_clock.dat")
    # the junctions from the clock's stop on: the run starts from a preset
    # operating point, a state that no chip passes through, whose first
    # cycles start-up and power-up cover from a real start
    held = wave["time"] >= clock_stop
    if np.count_nonzero(held) < 2:
        raise MeasureError(f"no waveform after the clock stops at {clock_stop:g} s")
    junctions({name: column[held] for name, column in wave.items()})


def quiescent(folder):
    values = read_values(os.path.join(folder, "quiescent.txt"))
    stop, span = need(values, "stop", "span")
    wave = read_table(os.path.join(folder, "quiescent.dat"), ["time", "i(vsupply)"])
    time, current = wave["time"], -wave["i(vsupply)"]
    cycles = round(span / CLOCK_PERIOD)
    last = cycle_mean(time, current, stop, CLOCK_PERIOD, cycles)
    before = cycle_mean(time, current, stop - span, CLOCK_PERIOD, cycles)
    if abs(last - before) > 0.02 * abs(last):
        raise MeasureError(f"input current not settled: {before:.4g} then {last:.4g} A")
    figure("iq_ua", 1e6 * last)


def loadstep(folder):
    values = read_values(os.path.join(folder, "loadstep.txt"))
    step, stop, span, high = need(values, "step", "stop", "span", "high")
    wave = read_table(os.path.join(folder, "loadstep.dat"), ["time", "v(vout)"])
    time, vout = wave["time"], wave["v(vout)"]
    before = settled_mean(time, vout, step, span, SETTLED_SHARE * nominal(int(high)))
    figure("undershoot_mv", 1e3 * undershoot(time, vout, step, stop, before))


def ripple(folder):
    values = read_values(os.path.join(folder, "ripple.txt"))
    start, stop = need(values, "start", "stop")
    wave = read_table(os.path.join(folder, "ripple.dat"), ["time", "v(vout)"])
    time, vout = wave["time"], wave["v(vout)"]
    periods = int(round((stop - start) / CLOCK_PERIOD))
    if periods < 1:
        raise MeasureError(f"window of {stop - start:.3g} s holds no clock period")
    window = (time >= start) & (time <= start + periods * CLOCK_PERIOD)
    figure("ripple_pp_mv", 1e3 * (vout[window].max() - vout[window].min()))
    # the clock's tone and its second harmonic, the doubler's own
    for harmonic in (1, 2):
        frequency = harmonic / CLOCK_PERIOD
        amplitude = tone_amplitude(time, vout, frequency, start, harmonic * periods)
        figure(f"ripple_{round(frequency / 1e6)}mhz_uv", 1e6 * amplitude)


def short(folder):
    values = read_values(os.path.join(folder, "short.txt"))
    start, release, stop, span, high = need(values, "short", "release", "stop",
                                            "span", "high_range")
    wave = read_table(os.path.join(folder, "short.dat"),
                      ["time", "v(vout)", "v(vpump)", "v(xdut.xamp.g2)", "i(vsupply)"])
    time, vout, vpump = wave["time"], wave["v(vout)"], wave["v(vpump)"]
    # the source's current is negative while it supplies
    current = -wave["i(vsupply)"]

    # held current: whole clock periods back from the release
    periods = int(math.floor((release - start - LIMIT_SETTLE) / CLOCK_PERIOD + 1e-6))
    if periods < 1:
        raise MeasureError(f"short of {release - start:.3g} s leaves no clock period "
                           f"after its first {LIMIT_SETTLE:g} s")
    means = np.array([cycle_mean(time, current, release - index * CLOCK_PERIOD,
                                 CLOCK_PERIOD, 1) for index in range(periods)])
    held = means.mean()
    if held <= 0:
        raise MeasureError(f"mean input current {held:.4g} A in the short is not positive")
    figure("current_low_ma", 1e3 * means.min())
    figure("current_high_ma", 1e3 * means.max())
    figure("oscillation_pct", 100 * (means.max() - means.min()) / held)

    _, first = window(time, current, start, start + 1e-6)
    figure("peak_ma", 1e3 * first.max())
    _, pumped = window(time, vpump, start, release)
    figure("vpump_min_v", pumped.min())
    # the amplifier's PMOS drains on G2 sit in wells on VPUMP
    figure("g2_above_vpump_v", np.max(wave["v(xdut.xamp.g2)"] - vpump))

    # recovery after the release
    final = final_level(time, vout, stop, span, high)
    figure("settle_us", 1e6 * settle_time(time, vout, release, final, 0.02))
    figure("overshoot_pct", overshoot_pct(time, vout, release, final))


def short_startup(folder):
    """Enable into a shorted output: the held current, READY's edges after
    enable and VPUMP's least value once READY has risen."""
    values = read_values(os.path.join(folder, "short_startup.txt"))
    enable, stop, span = need(values, "enable", "stop", "span")
    wave = read_table(os.path.join(folder, "short_startup.dat"),
                      ["time", "v(vpump)", "v(xdut.ready)", "i(vsupply)"])
    time, vpump = wave["time"], wave["v(vpump)"]
    cycles = round(span / CLOCK_PERIOD)
    figure("current_ma", -1e3 * cycle_mean(time, wave["i(vsupply)"], stop, CLOCK_PERIOD, cycles))
    rise = first_rise(time, wave["v(xdut.ready)"], vpump, enable)
    _, edges = logic_edges(time, wave["v(xdut.ready)"], vpump)
    later = [state for when, state in edges if when > rise]
    figure("ready_rise_us", 1e6 * (rise - enable))
    figure("ready_falls", later.count(False))
    figure("ready_end", int(later[-1] if later else True))
    _, pumped = window(time, vpump, rise, stop)
    figure("vpump_min_v", pumped.min())


# nodes that every held-clock bench sets by .nodeset and must check
HELD_NODES = ("vpump", "top1", "top2", "gate", "vout", "fb", "v1", "g2", "tail",
              "limit_a", "limit_b", "limit_tail", "pwell", "nwell", "ready", "stage2",
              "ready_bar")


def held_state(path):
    """Transient and operating-point values of every node a held run writes."""
    values = read_values(path)
    transient = {name[5:]: value for name, value in values.items()
                 if name.startswith("tran_")}
    operating = {name[3:]: value for name, value in values.items()
                 if name.startswith("op_")}
    missing = [node for node in HELD_NODES if node not in transient]
    if missing:
        raise MeasureError(f"{path}: no transient value for " + ", ".join(missing))
    extra = sorted(set(operating) - set(transient))
    if extra:
        raise MeasureError(f"{path}: no transient value for " + ", ".join(extra))
    return transient, operating


def held_phases(folder):
    """Each held phase's AC phasors, after the operating-point check."""
    phases = {}
    for phase in ("a", "b"):
        transient, operating = held_state(os.path.join(folder, f"held_{phase}.txt"))
        held_point_check(transient, operating, HELD_TOLERANCE_V)
        columns = ["frequency"]
        for node in ("v(vin)", "v(vout)", "v(sense)"):
            columns += [node, node + ".imag"]
        wave = read_table(os.path.join(folder, f"held_{phase}.dat"), columns)
        phasor = {node: wave[node] + 1j * wave[node + ".imag"]
                  for node in ("v(vin)", "v(vout)", "v(sense)")}
        phases[phase] = (wave["frequency"], phasor)
    return phases


def pump_gain(folder):
    """VPUMP/VIN of the running pump from the deck's two-level DC step."""
    values = read_values(os.path.join(folder, "pump_gain.txt"))
    vin_low, vin_high, low, middle, high = need(
        values, "vin_low", "vin_high", "vpump_low", "vpump_mid", "vpump_high")
    if vin_high - vin_low < 1e-3:
        raise MeasureError(f"VIN step of {vin_high - vin_low:.3g} V is too small")
    if abs(high - middle) > PUMP_SETTLED_SHARE * abs(high - low):
        raise MeasureError(f"VPUMP not settled after the step: {middle:.5g} then {high:.5g} V")
    return (high - low) / (vin_high - vin_low)


def psrr(folder):
    # the AC drive on VPUMP is the deck's own copy of this ratio
    figure("pump_gain", pump_gain(folder))
    results = []
    for phase, (frequency, phasor) in held_phases(folder).items():
        value = rejection_db(frequency, phasor["v(vout)"] / phasor["v(vin)"], 10e3)
        figure(f"psrr_10k_{phase}_db", value)
        results.append(value)
    # linearized estimate with the clock held: the worse phase
    figure("psrr_10k_db", min(results))


def psrr_curve(folder):
    """Held-clock rejection of each phase over the deck's whole sweep,
    written to psrr_curve.csv beside the run's data."""
    figure("pump_gain", pump_gain(folder))
    phases = held_phases(folder)
    frequency = phases["a"][0]
    columns, results = [frequency], []
    for phase, (points, phasor) in phases.items():
        if len(points) != len(frequency) or not np.allclose(points, frequency):
            raise MeasureError("the two phases were swept at different points")
        transfer = phasor["v(vout)"] / phasor["v(vin)"]
        results.append(rejection_db(points, transfer, 10e3))
        columns.append(-20 * np.log10(np.abs(transfer)))
    np.savetxt(os.path.join(folder, "psrr_curve.csv"), np.column_stack(columns),
               delimiter=",", fmt="%.6g", header="frequency_hz,psrr_a_db,psrr_b_db",
               comments="")
    figure("psrr_10k_db", min(results))
    figure("psrr_min_db", min(float(np.min(column)) for column in columns[1:]))


def loop(folder):
    margins, gains = [], []
    for phase, (frequency, phasor) in held_phases(folder).items():
        # injection between VOUT and SENSE: T = -VOUT/SENSE
        crossing, margin, gain = loop_margins(
            frequency, -phasor["v(vout)"] / phasor["v(sense)"])
        figure(f"crossing_{phase}_mhz", crossing / 1e6)
        figure(f"phase_margin_{phase}_deg", margin)
        margins.append(margin)
        if gain is None:
            print(f"note: phase {phase} stays above -180 degrees over the sweep",
                  file=sys.stderr)
        else:
            gains.append(gain)
    # linearized estimates with the clock held: the worse phase
    figure("phase_margin_deg", min(margins))
    if gains:
        figure("gain_margin_db", min(gains))


def psrr_transient(folder):
    values = read_values(os.path.join(folder, "psrr_transient.txt"))
    start, frequency = need(values, "start", "frequency")
    wave = read_table(os.path.join(folder, "psrr_transient.dat"),
                      ["time", "v(vin)", "v(vout)"])
    supply = tone_amplitude(wave["time"], wave["v(vin)"], frequency, start, 1)
    output = tone_amplitude(wave["time"], wave["v(vout)"], frequency, start, 1)
    figure(f"psrr_running_{frequency / 1e3:g}k_db", 20 * math.log10(supply / output))


BENCHES = {
    "regulate": regulate,
    "accuracy": accuracy,
    "dropout": dropout_bench,
    "psrr": psrr,
    "loop": loop,
    "startup": startup,
    "powerup": powerup,
    "stopped_clock": stopped_clock,
    "held_vin": held_vin,
    "quiescent": quiescent,
    "loadstep": loadstep,
    "psrr_transient": psrr_transient,
    "psrr_curve": psrr_curve,
    "ripple": ripple,
    "short": short,
    "short_startup": short_startup,
}


def run_figures(bench, folder):
    """The figures that a bench's post-processing prints for one run."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        BENCHES[bench](str(folder))
    figures = {}
    for line in output.getvalue().split("\n"):
        if line.strip():
            name, _, value = line.partition(" = ")
            figures[name.strip()] = float(value)
    return figures


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print("usage: python3 -m measure.post " + "|".join(BENCHES), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"post {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
