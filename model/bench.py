#======================================================================
# bench.py  model bench: block simulations, parameters, model figures
#======================================================================

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.post import PUMP_SETTLED_SHARE, CLOCK_PERIOD, held_phases, nominal, pump_gain
from measure.waveform import MeasureError, loop_margins, need, read_table, read_values, rejection_db
from model.regulator import ModelError, Regulator, worst_pair

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
PARAMETER_FILE = "model_parameters.json"

PSRR_FREQUENCY    = 10e3
NOISE_BAND        = (10.0, 100e3)
LOAD_CURRENT      = 25e-3
PUMP_LOAD         = 65e-6
PUMP_LOAD_STEP    = 20e-6
GATE_TABLE_LOADS  = np.linspace(0.0, 50e-3, 11)
# VIN of the pass deck's sweep: 14 steps of 30 mV from 1.62 V
GATE_TABLE_VINS   = 1.62 + 0.03 * np.arange(14)
GATE_CHECK_V      = 2e-3
SIMULATION_LIMIT  = 30 * 60

# lines of an ngspice log that void its results
SPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"could not find a valid modelname|no such vector|failed!|=\s*failed", re.M)
SPICE_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
               "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(Exception):
    """A block simulation that failed or cannot give its figures."""


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


#----------------------------------------------------------------------
# Corner
#----------------------------------------------------------------------

class Corner:
    def __init__(self, environment):
        def take(name):
            value = environment.get(f"SIGNOFF_{name}")
            if value in (None, ""):
                raise BenchError(f"SIGNOFF_{name} is not set")
            return value

        def number(name):
            try:
                return float(take(name))
            except ValueError:
                raise BenchError(f"SIGNOFF_{name} is not a number") from None

        self.name = take("CORNER")
        self.process = take("PROCESS")
        self.vdd = number("VDD")
        self.temp = number("TEMP")
        self.vlogic = number("VLOGIC")
        self.high_range = number("HIGH_RANGE")
        if self.high_range not in (0.0, 1.0):
            raise BenchError(f"high_range must be 0 or 1, not {self.high_range:g}")
        self.folder = Path(take("DIR"))
        self.header = Path(take("HEADER"))
        self.netlist = Path(take("NETLIST"))

    def __str__(self):
        return f"{self.name} high_range={self.high_range:g}"


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read the SPICE number {text}")
    return float(match[1]) * SPICE_UNITS.get(match[2], 1.0)


def top_level_wires():
    """The top level's wire estimates, by node."""
    path = ROOT / "circuits" / "dill_boost.spice"
    wires = {}
    for node, value in re.findall(r"(?im)^c\w+\s+(\w+)\s+GND\s+(\S+)", path.read_text()):
        wires[node.lower()] = value
    for node in ("gate", "ph1", "ph2", "sense", "fb", "ready"):
        if node not in wires:
            raise BenchError(f"{path.name} has no wire estimate on {node.upper()}")
    return wires


def load_capacitor():
    """Width and length of the harness's load capacitor."""
    path = ROOT / "benches" / "harness.spice"
    match = re.search(r"(?im)^xcload\s+vout\s+0\s+sky130_fd_pr__cap_mim_m3_1\s+"
                      r"w=(\S+)\s+l=(\S+)", path.read_text())
    if not match:
        raise BenchError(f"{path.name} has no load capacitor xcload")
    return match[1], match[2]


#----------------------------------------------------------------------
# Decks
#----------------------------------------------------------------------

def deck_lines(path, parents=()):
    """A deck's lines with the project's includes read in, less its title
    and .end."""
    lines = path.read_text().split("\n")
    if not parents:
        lines = lines[1:]
    for line in lines:
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not os.path.isabs(match[1]):
            included = ROOT / match[1]
            if not included.is_file():
                raise BenchError(f"{path.name} includes {match[1]}, which is missing")
            if included in parents:
                raise BenchError(f"{match[1]} includes itself")
            yield from deck_lines(included, (*parents, path))
        elif line.strip().lower() != ".end":
            yield line


def simulate(corner, name, source, folder, parameters=None, op_fallback=False):
    """Write a deck around the header and netlist of the run, and run it."""
    folder.mkdir(parents=True, exist_ok=True)
    text = [f"* model bench {name} at {corner}",
            f'.include "{corner.header}"',
            f'.include "{corner.netlist}"']
    text += [f".param {key}={value}" for key, value in (parameters or {}).items()]
    text += list(deck_lines(source)) + [".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(text))
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=SIMULATION_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran over {SIMULATION_LIMIT} s; see {log}") from None
    except OSError as error:
        raise BenchError(f"cannot run ngspice: {error.strerror}") from None
    output = log.read_text(errors="replace")
    errors = [line.strip() for line in output.split("\n") if SPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise BenchError(f"{name} failed: {reason}; see {log}")
    # Without this check a failed operating point would pass as a transient one.
    if not op_fallback and "Transient op" in output:
        raise BenchError(f"{name}: the operating point converged only by the "
                         f"transient fallback; see {log}")
    return folder


def noise_contributions(path, instance=None):
    """Fail on any device's noise that is negative or not a number."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    found = 0
    for name, value in re.findall(r"(?m)^(\S+)\s*=\s*(\S+)\s*$", text):
        if instance and f"{instance}." not in name:
            continue
        found += 1
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{path.name}: {name} = {value} is no number") from None
        if not math.isfinite(number) or number < 0:
            raise BenchError(f"{path.name}: noise of {name} is {value}")
    if found == 0:
        raise BenchError(f"{path.name} lists no noise contribution")


def phasors(path, columns):
    table = read_table(path, ["frequency"] + [part for column in columns
                                              for part in (column, column + ".imag")])
    return table["frequency"], {column: table[column] + 1j * table[column + ".imag"]
                                for column in columns}


def capacitance(frequency, admittance, low=1e3, high=1e6):
    """Capacitance from the imaginary part of an admittance, by least squares."""
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise BenchError("no points for a capacitance fit")
    omega = 2 * np.pi * frequency[inside]
    return float(np.sum(admittance[inside].imag * omega) / np.sum(omega ** 2))


def complex_table(values):
    return {"real": values.real.tolist(), "imag": values.imag.tolist()}


#----------------------------------------------------------------------
# Blocks
#----------------------------------------------------------------------

def moving_mean(time, value, start, stop, period=CLOCK_PERIOD, step=0.25e-9):
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, time, value)
    width = int(round(period / step))
    total = np.concatenate(([0.0], np.cumsum(samples)))
    return grid[:len(grid) - width + 1] + period / 2, (total[width:] - total[:-width]) / width


def step_lag(time, drive, response, start, stop, drive_levels, response_levels):
    """First moment of a step response: the time by which the cycle-averaged
    response, normalised, trails the normalised drive. For one pole this
    is its time constant."""
    grid, drive_mean = moving_mean(time, drive, start, stop)
    _, response_mean = moving_mean(time, response, start, stop)
    drive_share = (drive_mean - drive_levels[0]) / (drive_levels[1] - drive_levels[0])
    response_share = (response_mean - response_levels[0]) / (response_levels[1] - response_levels[0])
    return float(np.trapezoid(drive_share - response_share, grid))


def pump_block(corner, wires):
    folder = simulate(corner, "pump", DECKS / "pump.sp", corner.folder / "pump",
                      {"pump_load": PUMP_LOAD, "pump_step": PUMP_LOAD_STEP, "wire_ph1": wires["ph1"],
                       "wire_ph2": wires["ph2"], "wire_ready": wires["ready"]})
    gain = pump_gain(str(folder))
    levels = read_values(str(folder / "pump_gain.txt"))
    vin_low, vin_high, early, low, high = need(
        levels, "vin_low", "vin_high", "vpump_early", "vpump_low", "vpump_high")
    if abs(low - early) > PUMP_SETTLED_SHARE * abs(high - low):
        raise BenchError(f"VPUMP not settled before the VIN step: {early:.5g} then {low:.5g} V")

    steps = read_values(str(folder / "pump_load.txt"))
    load_low, load_mid, load_high, t_vin, t_load, t_ramp = need(
        steps, "load_vpump_low", "load_vpump_mid", "load_vpump_high", "t_vin", "t_load", "t_ramp")
    if abs(load_high - load_mid) > PUMP_SETTLED_SHARE * abs(load_high - load_low):
        raise BenchError(f"VPUMP not settled after the load step: {load_mid:.5g} then "
                         f"{load_high:.5g} V")
    resistance = (load_low - load_high) / PUMP_LOAD_STEP
    if resistance <= 0:
        raise BenchError(f"VPUMP rose under a load step ({resistance:.4g} Ohm)")

    wave = read_table(str(folder / "pump.dat"), ["time", "v(vin)", "v(vpump)"])
    time, vin, vpump = wave["time"], wave["v(vin)"], wave["v(vpump)"]
    lag_vin = step_lag(time, vin, vpump, t_vin - 0.45e-6, t_load,
                       (vin_low, vin_high), (low, high))
    current = np.clip((time - t_load) / t_ramp, 0, 1)
    lag_load = step_lag(time, current, vpump, t_load - 0.45e-6, time[-1],
                        (0, 1), (load_low, load_high))
    if lag_vin <= 0 or lag_load <= 0:
        raise BenchError(f"VPUMP leads its step ({lag_vin:.3g}, {lag_load:.3g} s)")
    return {"gain": gain, "vin_v": vin_low, "vpump_v": low,
            "refresh_hz": 1 / (2 * np.pi * lag_vin), "load_a": PUMP_LOAD,
            "rout_ohm": resistance, "load_lag_s": lag_load,
            "reservoir_f": lag_load / resistance}


def divider_block(corner, pump):
    folder = simulate(corner, "divider", DECKS / "divider.sp", corner.folder / "divider",
                      {"vpump_dc": pump["vpump_v"],
                       "vout_nominal": nominal(int(corner.high_range))})
    ratio, thevenin, string = need(read_values(str(folder / "divider.txt")),
                                   "ratio", "thevenin", "string")
    switch = thevenin - ratio * (1 - ratio) * string
    if switch <= 0:
        raise BenchError(f"tap switch resistance {switch:.4g} Ohm is not positive")
    noise_contributions(folder / "divider_noise_devices.txt", "xquiet")
    table = read_table(str(folder / "divider_noise.dat"), ["frequency", "onoise_spectrum"])
    return {"ratio": ratio, "string_ohm": string, "thevenin_ohm": thevenin,
            "switch_ohm": switch,
            "noise": {"frequency_hz": table["frequency"].tolist(),
                      "density_v_rthz": table["onoise_spectrum"].tolist()}}


def amplifier_block(corner, wires, pump, divider):
    folder = simulate(corner, "amplifier", DECKS / "amplifier.sp", corner.folder / "amplifier",
                      {"vpump_dc": pump["vpump_v"], "divider_ratio": divider["ratio"],
                       "divider_string": divider["string_ohm"],
                       "load_current": LOAD_CURRENT, "wire_gate": wires["gate"]})
    point = read_values(str(folder / "amplifier_op.txt"))
    vgate, vout, vin, vinn, offset, vpump = need(
        point, "vgate", "vout", "vin", "vinn", "vos", "vpump")

    frequency, inn = phasors(str(folder / "amplifier_inn.dat"), ["v(gate)", "v(inn)", "i(vinn)"])
    tables = {"gain": inn["v(gate)"] / inn["v(inn)"]}
    for name, source, node in (("supply", "pump", "v(vpump)"), ("vout_coupling", "vout", "v(vout)"),
                               ("vin_coupling", "vin", "v(vin)")):
        other, values = phasors(str(folder / f"amplifier_{source}.dat"), ["v(gate)", node])
        if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > 1e-9):
            raise BenchError(f"amplifier_{source}.dat has another frequency grid")
        tables[name] = values["v(gate)"] / values[node]
    input_capacitance = -capacitance(frequency, inn["i(vinn)"] / inn["v(inn)"])

    noise_contributions(folder / "amplifier_noise_devices.txt")
    noise = read_table(str(folder / "amplifier_noise.dat"), ["frequency", "inoise_spectrum"])
    return {"vgate_v": vgate, "vout_v": vout, "vin_v": vin, "vinn_v": vinn,
            "offset_v": offset, "vpump_v": vpump,
            "input_capacitance_f": input_capacitance + spice_number(wires["fb"]),
            "frequency_hz": frequency.tolist(),
            **{name: complex_table(values) for name, values in tables.items()},
            "noise": {"frequency_hz": noise["frequency"].tolist(),
                      "density_v_rthz": noise["inoise_spectrum"].tolist()}}


def pass_block(corner, wires, amplifier, divider):
    width, length = load_capacitor()
    folder = simulate(corner, "pass", DECKS / "pass.sp", corner.folder / "pass",
                      {"vin_op": amplifier["vin_v"], "vgate_op": amplifier["vgate_v"],
                       "vout_op": amplifier["vout_v"], "load_w": width, "load_l": length})

    frequency, current = phasors(str(folder / "pass_ac.dat"),
                                 ["i(vsg)", "i(vsd)", "i(vss)", "i(vcload)"])
    gate, drain, source = current["i(vsg)"], current["i(vsd)"], -current["i(vss)"]
    gm, gds = gate[0].real, drain[0].real
    device = {"gm_s": gm, "gds_s": gds, "gmb_s": source[0].real - gm - gds,
              "cgs_f": capacitance(frequency, gate), "cds_f": capacitance(frequency, drain),
              "css_f": capacitance(frequency, source)}
    load_capacitance = -capacitance(frequency, current["i(vcload)"]) + spice_number(wires["sense"])

    # needed gate voltage from the sweep of gate and VIN at the operating VOUT
    sweep = read_table(str(folder / "pass_dc.dat"), ["v-sweep", "i(vsweep_s)"])
    gate_voltage, drain_current = sweep["v-sweep"], sweep["i(vsweep_s)"]
    restarts = np.nonzero(np.diff(gate_voltage) < 0)[0]
    points = restarts[0] + 1 if len(restarts) else len(gate_voltage)
    vins = GATE_TABLE_VINS
    if len(gate_voltage) != points * len(vins):
        raise BenchError(f"pass_dc.dat holds {len(gate_voltage)} rows, not "
                         f"{len(vins)} sweeps of {points}")
    passing = GATE_TABLE_LOADS + amplifier["vout_v"] / divider["string_ohm"]
    needed = []
    for index in range(len(vins)):
        volts = gate_voltage[index * points:(index + 1) * points]
        amps = drain_current[index * points:(index + 1) * points]
        conducting = amps > 1e-6
        if np.any(np.diff(amps[conducting]) <= 0):
            raise BenchError(f"pass current does not rise with the gate at VIN {vins[index]:.2f} V")
        if passing[-1] > amps[-1] or passing[0] < amps[conducting][0]:
            raise BenchError(f"the gate sweep does not span the load range at VIN {vins[index]:.2f} V")
        needed.append(np.interp(passing, amps[conducting], volts[conducting]).tolist())

    # the table must give back the amplifier's own operating point
    at_load = [np.interp(LOAD_CURRENT, GATE_TABLE_LOADS, row) for row in needed]
    check = np.interp(amplifier["vin_v"], vins, at_load)
    if abs(check - amplifier["vgate_v"]) > GATE_CHECK_V:
        raise BenchError(f"gate table gives {check:.4f} V at the operating point, "
                         f"the amplifier block {amplifier['vgate_v']:.4f} V")
    device["gate"] = {"load_a": GATE_TABLE_LOADS.tolist(), "vin_v": vins.tolist(),
                      "vgate_v": needed}
    return device, {"capacitance_f": load_capacitance, "current_a": LOAD_CURRENT}


def transistor_psrr(corner):
    """The psrr bench's deck and measurement at this corner and range."""
    folder = simulate(corner, "psrr", ROOT / "benches" / "psrr.sp", corner.folder / "psrr",
                      op_fallback=True)
    results = {"pump_gain": pump_gain(str(folder))}
    for phase, (frequency, phasor) in held_phases(str(folder)).items():
        results[phase] = rejection_db(frequency, phasor["v(vout)"] / phasor["v(vin)"],
                                      PSRR_FREQUENCY)
    return results


def worse_phase(results):
    """The lower rejection of the two pump phases."""
    return min(results["a"], results["b"])


#----------------------------------------------------------------------
# Run
#----------------------------------------------------------------------

def parameters(corner):
    wires = top_level_wires()
    pump = pump_block(corner, wires)
    divider = divider_block(corner, pump)
    amplifier = amplifier_block(corner, wires, pump, divider)
    device, load = pass_block(corner, wires, amplifier, divider)
    return {"run": {"bench": "model", "corner": corner.name, "process": corner.process,
                    "vdd_v": corner.vdd, "temperature_c": corner.temp,
                    "vlogic_v": corner.vlogic, "high_range": int(corner.high_range)},
            "pump": pump, "divider": divider, "amplifier": amplifier,
            "pass_device": device, "load": load}


def evaluate(path, high_range):
    """The model's figures from a parameter file."""
    model = Regulator.from_file(path)
    errors = model.dc_error_pct(nominal(high_range))
    error_max, error_min = worst_pair(errors)
    crossing, margin, _ = loop_margins(model.frequency, model.loop_gain(model.frequency))
    return {"model_psrr_10k_db": float(model.psrr_db(PSRR_FREQUENCY, "held")),
            "model_psrr_running_10k_db": float(model.psrr_db(PSRR_FREQUENCY, "running")),
            "noise_uvrms": 1e6 * model.noise_rms(*NOISE_BAND),
            "error_max_pct": error_max, "error_min_pct": error_min,
            "loop_ugf_mhz": crossing / 1e6, "phase_margin_deg": margin}


def main():
    try:
        corner = Corner(os.environ)
        path = corner.folder / PARAMETER_FILE
        found = parameters(corner)
        path.write_text(json.dumps(found, indent=1) + "\n")
        model = evaluate(path, int(corner.high_range))

        pump, amplifier, device = found["pump"], found["amplifier"], found["pass_device"]
        figure("vpump_v", pump["vpump_v"])
        figure("pump_gain", pump["gain"])
        figure("pump_refresh_khz", pump["refresh_hz"] / 1e3)
        figure("pump_rout_kohm", pump["rout_ohm"] / 1e3)
        figure("pump_reservoir_pf", pump["reservoir_f"] * 1e12)
        figure("amp_offset_mv", amplifier["offset_v"] * 1e3)
        figure("amp_dc_gain_db", 20 * math.log10(abs(amplifier["gain"]["real"][0])))
        figure("pass_gm_ms", device["gm_s"] * 1e3)
        figure("pass_gds_ms", device["gds_s"] * 1e3)
        figure("divider_switch_ohm", found["divider"]["switch_ohm"])
        for name, value in model.items():
            figure(name, value)

        transistor = transistor_psrr(corner)
        figure("transistor_pump_gain", transistor["pump_gain"])
        figure("transistor_psrr_10k_a_db", transistor["a"])
        figure("transistor_psrr_10k_b_db", transistor["b"])
        worst = worse_phase(transistor)
        figure("transistor_psrr_10k_db", worst)
        figure("psrr_error_db", model["model_psrr_10k_db"] - worst)
        (corner.folder / "transistor_psrr.txt").write_text(
            f"psrr_10k_db {worst!r}\npump_gain {transistor['pump_gain']!r}\n")
    except (BenchError, ModelError, MeasureError) as error:
        note(str(error))
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"simulation CPU time {used.ru_utime + used.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
