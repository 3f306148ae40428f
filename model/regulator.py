#======================================================================
# regulator.py  node-level model of the regulator from block figures
#======================================================================

import json
import math

import numpy as np
from scipy.integrate import simpson
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

BOLTZMANN = 1.380649e-23
CELSIUS_ZERO = 273.15

# specification's input and load ranges
VIN_RANGE = (1.65, 1.98)
LOAD_RANGE = (0.0, 50e-3)


class ModelError(Exception):
    """Parameters that cannot give a model figure."""


#----------------------------------------------------------------------
# Parameter file
#----------------------------------------------------------------------

def _section(parameters, name):
    section = parameters.get(name)
    if not isinstance(section, dict):
        raise ModelError(f"missing section {name}")
    return section


def _value(section, path, key):
    if key not in section:
        raise ModelError(f"missing key {path}.{key}")
    return section[key]


def _number(section, path, key, low=None, high=None, strict=True):
    value = _value(section, path, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{path}.{key} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{path}.{key} is not finite")
    if low is not None and (value <= low if strict else value < low):
        raise ModelError(f"{path}.{key} = {value:g} must be "
                         f"{'above' if strict else 'at least'} {low:g}")
    if high is not None and value >= high:
        raise ModelError(f"{path}.{key} = {value:g} must be below {high:g}")
    return value


def _array(section, path, key, length=None):
    value = _value(section, path, key)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{path}.{key} is not an array of numbers") from None
    if array.ndim == 0 or array.size == 0:
        raise ModelError(f"{path}.{key} is empty")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{path}.{key} holds a non-finite value")
    if length is not None and array.shape[0] != length:
        raise ModelError(f"{path}.{key} has {array.shape[0]} points, not {length}")
    return array


def _grid(section, path, key):
    grid = _array(section, path, key)
    if grid.ndim != 1 or grid.size < 2:
        raise ModelError(f"{path}.{key} needs two points or more")
    if np.any(np.diff(grid) <= 0):
        raise ModelError(f"{path}.{key} must rise")
    return grid


def _frequencies(section, path, key="frequency_hz"):
    grid = _grid(section, path, key)
    if grid[0] <= 0:
        raise ModelError(f"{path}.{key} must be positive")
    return grid


def _complex(section, path, key, length):
    table = _value(section, path, key)
    if not isinstance(table, dict):
        raise ModelError(f"{path}.{key} is not a table of real and imag")
    where = f"{path}.{key}"
    return (_array(table, where, "real", length)
            + 1j * _array(table, where, "imag", length))


def _density(section, path, key):
    table = _value(section, path, key)
    if not isinstance(table, dict):
        raise ModelError(f"{path}.{key} is not a noise table")
    where = f"{path}.{key}"
    frequency = _frequencies(table, where)
    density = _array(table, where, "density_v_rthz", len(frequency))
    if np.any(density <= 0):
        raise ModelError(f"{where}.density_v_rthz must be positive at every "
                         f"frequency (lowest {density.min():.3g})")
    return frequency, density


def read_parameters(path):
    """The parameter file of a model bench run, as a dictionary."""
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(parameters, dict):
        raise ModelError(f"{path}: not a parameter file")
    return parameters


#----------------------------------------------------------------------
# Tables
#----------------------------------------------------------------------

class Response:
    """A complex transfer tabulated against frequency.

    Magnitude (in logarithm) and unwrapped phase are interpolated against
    log frequency, so that the table is met exactly at its own points.
    A table of zeros stays zero.
    """

    def __init__(self, frequency, values, name):
        self.name = name
        self.low, self.high = frequency[0], frequency[-1]
        self.zero = not np.any(values)
        if self.zero:
            return
        if np.any(values == 0):
            raise ModelError(f"{name} is zero at some frequencies only")
        x = np.log10(frequency)
        self.magnitude = PchipInterpolator(x, np.log(np.abs(values)))
        self.phase = PchipInterpolator(x, np.unwrap(np.angle(values)))

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        span = (self.low * (1 - 1e-9), self.high * (1 + 1e-9))
        if np.any(frequency < span[0]) or np.any(frequency > span[1]):
            raise ModelError(f"{self.name} is tabulated from {self.low:g} to "
                             f"{self.high:g} Hz only")
        if self.zero:
            return np.zeros_like(frequency, dtype=complex)
        x = np.log10(np.clip(frequency, self.low, self.high))
        return np.exp(self.magnitude(x) + 1j * self.phase(x))


class Density:
    """A noise density in V/rtHz, interpolated in log against log frequency."""

    def __init__(self, frequency, density, name):
        self.name = name
        self.low, self.high = frequency[0], frequency[-1]
        self.curve = PchipInterpolator(np.log10(frequency), np.log(density))

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if (np.any(frequency < self.low * (1 - 1e-9))
                or np.any(frequency > self.high * (1 + 1e-9))):
            raise ModelError(f"{self.name} is tabulated from {self.low:g} to "
                             f"{self.high:g} Hz only")
        x = np.log10(np.clip(frequency, self.low, self.high))
        return np.exp(self.curve(x))


#----------------------------------------------------------------------
# Regulator
#----------------------------------------------------------------------

class Regulator:
    """The regulator composed at its nodes from the block figures.

    With s = j 2 pi f and every quantity a small signal:

      VGATE = A VFB + AP VPUMP + HO VOUT + HI VIN       amplifier and gate
      VFB   = B VOUT,  B = beta / (1 + s Rth Cin)        divider and tap
      VPUMP = K VIN,   K = K0 / (1 + s / (2 pi fr))      pump (held: K0)
      (yo + GL + s CL) VOUT = yg VGATE + yd VIN          output node

    A, AP, HO and HI are the gate's responses to INN, VPUMP, VOUT and VIN,
    each with the others at AC ground and the pass device on the gate.
    The pass device's admittances are yg = gm + s Cgs, yd = gds + s Cds
    and yo = gm + gds + gmb + s Css.
    """

    def __init__(self, parameters):
        run = _section(parameters, "run")
        self.run = {key: _value(run, "run", key)
                    for key in ("bench", "corner", "high_range")}
        self.temperature = _number(run, "run", "temperature_c",
                                   -CELSIUS_ZERO) + CELSIUS_ZERO

        pump = _section(parameters, "pump")
        self.pump_gain = _number(pump, "pump", "gain", 0)
        self.refresh = _number(pump, "pump", "refresh_hz", 0)
        self.pump_vin = _number(pump, "pump", "vin_v", 0)
        self.pump_level = _number(pump, "pump", "vpump_v", 0)

        divider = _section(parameters, "divider")
        self.beta = _number(divider, "divider", "ratio", 0, 1)
        self.string = _number(divider, "divider", "string_ohm", 0)
        self.thevenin = _number(divider, "divider", "thevenin_ohm", 0)
        self.switch = _number(divider, "divider", "switch_ohm", 0, strict=False)
        self.divider_noise = Density(*_density(divider, "divider", "noise"),
                                     "divider.noise")

        amplifier = _section(parameters, "amplifier")
        where = "amplifier"
        self.vinn = _number(amplifier, where, "vinn_v", 0)
        self.vin = _number(amplifier, where, "vin_v", 0)
        self.vpump = _number(amplifier, where, "vpump_v", 0)
        self.input_capacitance = _number(amplifier, where, "input_capacitance_f",
                                         0, strict=False)
        frequency = _frequencies(amplifier, where)
        self.frequency = frequency
        self.gain = Response(frequency, _complex(amplifier, where, "gain", len(frequency)),
                             "amplifier.gain")
        self.supply = Response(frequency, _complex(amplifier, where, "supply", len(frequency)),
                               "amplifier.supply")
        self.vout_coupling = Response(
            frequency, _complex(amplifier, where, "vout_coupling", len(frequency)),
            "amplifier.vout_coupling")
        self.vin_coupling = Response(
            frequency, _complex(amplifier, where, "vin_coupling", len(frequency)),
            "amplifier.vin_coupling")
        self.amplifier_noise = Density(*_density(amplifier, where, "noise"),
                                       "amplifier.noise")
        self.dc_gain = self.gain(frequency[0]).real
        self.dc_supply = self.supply(frequency[0]).real
        if self.dc_gain >= 0:
            raise ModelError("amplifier.gain must be negative at low frequency, "
                             "since INN is the inverting input")

        device = _section(parameters, "pass_device")
        where = "pass_device"
        self.gm = _number(device, where, "gm_s", 0)
        self.gds = _number(device, where, "gds_s", 0)
        self.gmb = _number(device, where, "gmb_s", 0, strict=False)
        self.cgs = _number(device, where, "cgs_f", 0, strict=False)
        self.cds = _number(device, where, "cds_f", 0, strict=False)
        self.css = _number(device, where, "css_f", 0, strict=False)
        gate = _value(device, where, "gate")
        if not isinstance(gate, dict):
            raise ModelError("pass_device.gate is not a table")
        self.loads = _grid(gate, "pass_device.gate", "load_a")
        self.vins = _grid(gate, "pass_device.gate", "vin_v")
        needed = _array(gate, "pass_device.gate", "vgate_v", len(self.vins))
        if needed.shape != (len(self.vins), len(self.loads)):
            raise ModelError("pass_device.gate.vgate_v must hold one row of "
                             "loads for each VIN")
        self.needed = RegularGridInterpolator((self.vins, self.loads), needed)
        self.needed_table = needed

        load = _section(parameters, "load")
        self.load_capacitance = _number(load, "load", "capacitance_f", 0)
        self.load_current = _number(load, "load", "current_a", 0, strict=False)

    @classmethod
    def from_file(cls, path):
        return cls(read_parameters(path))

    #--- blocks

    def pump(self, frequency, clock):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        if clock == "held":
            return self.pump_gain + 0 * s
        if clock == "running":
            return self.pump_gain / (1 + s / (2 * np.pi * self.refresh))
        raise ModelError(f"clock is held or running, not {clock}")

    def divider(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.beta / (1 + s * self.thevenin * self.input_capacitance)

    def admittances(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        gate = self.gm + s * self.cgs
        drain = self.gds + s * self.cds
        source = self.gm + self.gds + self.gmb + s * self.css
        load = 1 / self.string + s * self.load_capacitance
        return gate, drain, source + load

    #--- closed loop

    def loop_gain(self, frequency):
        """Loop gain T, broken at the divider's input: negative feedback
        gives T near +|T| at low frequency."""
        gate, _, output = self.admittances(frequency)
        return (-gate * self.gain(frequency) * self.divider(frequency)
                / (output - gate * self.vout_coupling(frequency)))

    def _denominator(self, frequency):
        gate, _, output = self.admittances(frequency)
        feedback = (self.gain(frequency) * self.divider(frequency)
                    + self.vout_coupling(frequency))
        return output - gate * feedback

    def vout_per_vin(self, frequency, clock="held"):
        gate, drain, _ = self.admittances(frequency)
        through_gate = (self.supply(frequency) * self.pump(frequency, clock)
                        + self.vin_coupling(frequency))
        return (gate * through_gate + drain) / self._denominator(frequency)

    def psrr_db(self, frequency, clock="held"):
        return -20 * np.log10(np.abs(self.vout_per_vin(frequency, clock)))

    def vout_per_vinn(self, frequency):
        gate, _, _ = self.admittances(frequency)
        return gate * self.gain(frequency) / self._denominator(frequency)

    #--- noise

    def input_noise(self, frequency):
        """Noise density at INN in V/rtHz: amplifier, string at the tap,
        and the tap switch's thermal noise."""
        switch = 4 * BOLTZMANN * self.temperature * self.switch
        return np.sqrt(self.amplifier_noise(frequency) ** 2
                       + self.divider_noise(frequency) ** 2 + switch)

    def output_noise(self, frequency):
        return self.input_noise(frequency) * np.abs(self.vout_per_vinn(frequency))

    def noise_rms(self, low=10.0, high=100e3, points_per_decade=200):
        count = int(math.ceil(points_per_decade * math.log10(high / low))) + 1
        frequency = np.logspace(math.log10(low), math.log10(high), count)
        power = self.output_noise(frequency) ** 2
        return math.sqrt(simpson(power, x=frequency))

    #--- DC error

    def pumped_level(self, vin):
        return self.pump_level + self.pump_gain * (np.asarray(vin) - self.pump_vin)

    def dc_vout(self, load, vin):
        """VOUT at a load and VIN from the gate voltage the pass device needs
        there, the amplifier's finite gain and its supply sensitivity."""
        load, vin = np.broadcast_arrays(np.asarray(load, float), np.asarray(vin, float))
        for values, grid, name in ((vin, self.vins, "VIN"), (load, self.loads, "load")):
            if np.any(values < grid[0] - 1e-12) or np.any(values > grid[-1] + 1e-12):
                raise ModelError(f"{name} outside the pass device's gate table")
        points = np.stack([np.clip(vin, self.vins[0], self.vins[-1]),
                           np.clip(load, self.loads[0], self.loads[-1])], axis=-1)
        gate = self.needed(points)
        if np.any(gate >= self.pumped_level(vin)):
            raise ModelError("the needed gate voltage reaches VPUMP, where the "
                             "linear model does not hold")
        reference = self.needed([[self.vin, self.load_current]])[0]
        pump_change = self.pumped_level(vin) - self.vpump
        vinn = self.vinn + ((gate - reference) - self.dc_supply * pump_change) / self.dc_gain
        return vinn / self.beta

    def dc_error_pct(self, nominal, steps=12):
        """Output error in percent at every load of the gate table within
        the load range and at steps VINs across the input range."""
        inside = ((self.loads >= LOAD_RANGE[0] - 1e-12)
                  & (self.loads <= LOAD_RANGE[1] + 1e-12))
        loads = self.loads[inside]
        if loads.size < 2 or loads[0] > LOAD_RANGE[0] + 1e-12 or loads[-1] < LOAD_RANGE[1] - 1e-12:
            raise ModelError("the gate table does not span the load range")
        vin, load = np.meshgrid(np.linspace(*VIN_RANGE, steps), loads, indexing="ij")
        return 100.0 * (self.dc_vout(load, vin) - nominal) / nominal


def worst_pair(values):
    """Highest and lowest of a set of errors."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ModelError("no values")
    return float(values.max()), float(values.min())
