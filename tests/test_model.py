#======================================================================
# test_model.py  known-answer tests of the regulator model
#======================================================================

import copy
import json
import math
import os

import numpy as np
import pytest
from scipy.integrate import quad

from model import bench
from model.regulator import BOLTZMANN, ModelError, Regulator, worst_pair

CASES = os.path.join(os.path.dirname(__file__), "cases")

#----------------------------------------------------------------------
# Single-pole loop
#----------------------------------------------------------------------

A0        = -1e4
POLE      = 100.0
GM        = 0.5
GDS       = 0.01
GMB       = 0.05
STRING    = 40e3
CL        = 200e-12
BETA      = 0.4
SUPPLY    = 0.5
K0        = 1.9
REFRESH   = 400e3
AMP_NOISE = 50e-9
DIV_NOISE = 12e-9
SWITCH    = 300.0
TEMP_C    = 27.0
VINN      = 0.5992
VIN_OP    = 1.795
VPUMP_OP  = 3.2
FREQUENCY = np.logspace(-1, 8, 181)


def gate_needed(load, vin):
    return 1.9 + 4.0 * (load - 0.025) - 0.05 * (vin - 1.8)


def single_pole(supply=SUPPLY):
    gain = A0 / (1 + 1j * FREQUENCY / POLE)
    flat = np.full(len(FREQUENCY), supply, dtype=complex)
    zero = np.zeros(len(FREQUENCY), dtype=complex)
    noise_grid = np.logspace(1, 5, 81)
    loads = np.array([0.0, 0.025, 0.05])
    vins = np.array([1.62, 1.8, 2.01])
    needed = [[gate_needed(load, vin) for load in loads] for vin in vins]
    return {
        "run": {"bench": "model", "corner": "test", "high_range": 1,
                "temperature_c": TEMP_C},
        "pump": {"gain": K0, "refresh_hz": REFRESH, "vin_v": VIN_OP, "vpump_v": VPUMP_OP},
        "divider": {"ratio": BETA, "string_ohm": STRING, "thevenin_ohm": 9e3,
                    "switch_ohm": SWITCH,
                    "noise": {"frequency_hz": noise_grid.tolist(),
                              "density_v_rthz": [DIV_NOISE] * len(noise_grid)}},
        "amplifier": {"vinn_v": VINN, "vin_v": VIN_OP, "vpump_v": VPUMP_OP,
                      "input_capacitance_f": 0.0,
                      "frequency_hz": FREQUENCY.tolist(),
                      "gain": bench.complex_table(gain),
                      "supply": bench.complex_table(flat),
                      "vout_coupling": bench.complex_table(zero),
                      "vin_coupling": bench.complex_table(zero),
                      "noise": {"frequency_hz": noise_grid.tolist(),
                                "density_v_rthz": [AMP_NOISE] * len(noise_grid)}},
        "pass_device": {"gm_s": GM, "gds_s": GDS, "gmb_s": GMB,
                        "cgs_f": 0.0, "cds_f": 0.0, "css_f": 0.0,
                        "gate": {"load_a": loads.tolist(), "vin_v": vins.tolist(),
                                 "vgate_v": needed}},
        "load": {"capacitance_f": CL, "current_a": 0.025},
    }


def by_hand(frequency, clock="held", supply=SUPPLY):
    s = 2j * np.pi * frequency
    gain = A0 / (1 + s / (2 * np.pi * POLE))
    pump = K0 if clock == "held" else K0 / (1 + s / (2 * np.pi * REFRESH))
    output = GM + GDS + GMB + 1 / STRING + s * CL
    denominator = output - GM * gain * BETA
    return {"vout_per_vin": (GM * supply * pump + GDS) / denominator,
            "loop": -GM * gain * BETA / output,
            "noise_gain": GM * gain / denominator}


def test_psrr_single_pole_held():
    model = Regulator(single_pole())
    expected = -20 * math.log10(abs(by_hand(1e4)["vout_per_vin"]))
    assert model.psrr_db(1e4, "held") == pytest.approx(expected, abs=1e-6)


def test_psrr_single_pole_running():
    model = Regulator(single_pole())
    for frequency in (1e4, 1e6):
        expected = -20 * math.log10(abs(by_hand(frequency, "running")["vout_per_vin"]))
        assert model.psrr_db(frequency, "running") == pytest.approx(expected, abs=1e-6)


def test_psrr_supply_sign_matters():
    # gds and the supply path add in one sign and cancel in part in the other
    plus = Regulator(single_pole(SUPPLY)).psrr_db(1e4)
    minus = Regulator(single_pole(-SUPPLY)).psrr_db(1e4)
    assert minus == pytest.approx(
        -20 * math.log10(abs(by_hand(1e4, supply=-SUPPLY)["vout_per_vin"])), abs=1e-6)
    assert abs(plus - minus) > 0.1


def test_loop_gain_single_pole():
    model = Regulator(single_pole())
    assert model.loop_gain(1e4) == pytest.approx(by_hand(1e4)["loop"], rel=1e-9)
    assert model.loop_gain(FREQUENCY[0]).real > 0


def test_noise_single_pole():
    model = Regulator(single_pole())
    white = AMP_NOISE ** 2 + DIV_NOISE ** 2 + 4 * BOLTZMANN * (TEMP_C + 273.15) * SWITCH

    def power(frequency):
        return white * abs(by_hand(frequency)["noise_gain"]) ** 2

    expected = math.sqrt(quad(power, 10, 1e5, limit=200)[0])
    assert model.noise_rms(10, 1e5) == pytest.approx(expected, rel=1e-5)
    # well inside the loop's bandwidth the density is the input's over beta
    assert model.output_noise(100.0) == pytest.approx(math.sqrt(white) / BETA, rel=1e-3)


#----------------------------------------------------------------------
# DC error
#----------------------------------------------------------------------

def dc_by_hand(load, vin, supply):
    gain = (A0 / (1 + 1j * FREQUENCY[0] / POLE)).real
    change = gate_needed(load, vin) - gate_needed(0.025, VIN_OP)
    pump = K0 * (vin - VIN_OP)
    return (VINN + (change - supply * pump) / gain) / BETA


@pytest.mark.parametrize("supply, high_at, low_at", [
    (SUPPLY, (0.0, 1.98), (0.05, 1.65)),
    (-SUPPLY, (0.0, 1.65), (0.05, 1.98)),
])
def test_dc_error_extremes_either_order(supply, high_at, low_at):
    model = Regulator(single_pole(supply))
    high, low = worst_pair(model.dc_error_pct(1.5))
    expected_high = 100 * (dc_by_hand(*high_at, supply) - 1.5) / 1.5
    expected_low = 100 * (dc_by_hand(*low_at, supply) - 1.5) / 1.5
    assert high == pytest.approx(expected_high, abs=1e-7)
    assert low == pytest.approx(expected_low, abs=1e-7)


def test_dc_gate_beyond_pump():
    parameters = single_pole()
    parameters["pass_device"]["gate"]["vgate_v"][0][2] = 3.5
    with pytest.raises(ModelError, match="reaches VPUMP"):
        Regulator(parameters).dc_error_pct(1.5)


#----------------------------------------------------------------------
# Parameter file
#----------------------------------------------------------------------

def write(tmp_path, parameters):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters))
    return path


def test_file_round_trip(tmp_path):
    model = Regulator.from_file(write(tmp_path, single_pole()))
    assert model.psrr_db(1e4) == pytest.approx(Regulator(single_pole()).psrr_db(1e4))


def test_file_missing(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        Regulator.from_file(tmp_path / "model_parameters.json")


def test_file_garbled():
    with pytest.raises(ModelError, match="not a parameter file"):
        Regulator.from_file(os.path.join(CASES, "model_garbled.json"))


def test_file_missing_key(tmp_path):
    parameters = single_pole()
    del parameters["pass_device"]["gm_s"]
    with pytest.raises(ModelError, match="missing key pass_device.gm_s"):
        Regulator.from_file(write(tmp_path, parameters))


def test_file_missing_section(tmp_path):
    parameters = single_pole()
    del parameters["pump"]
    with pytest.raises(ModelError, match="missing section pump"):
        Regulator.from_file(write(tmp_path, parameters))


def test_file_negative_density(tmp_path):
    parameters = single_pole()
    parameters["amplifier"]["noise"]["density_v_rthz"][5] = -1e-9
    with pytest.raises(ModelError, match="must be positive"):
        Regulator.from_file(write(tmp_path, parameters))


@pytest.mark.parametrize("section, key, value, message", [
    ("pass_device", "gm_s", 0.0, "must be above 0"),
    ("pass_device", "gm_s", float("nan"), "not finite"),
    ("divider", "ratio", 1.2, "must be below 1"),
    ("load", "capacitance_f", -1e-12, "must be above 0"),
    ("pump", "gain", "1.9", "not a number"),
])
def test_file_impossible_value(tmp_path, section, key, value, message):
    parameters = single_pole()
    parameters[section][key] = value
    with pytest.raises(ModelError, match=message):
        Regulator.from_file(write(tmp_path, parameters))


def test_file_short_table(tmp_path):
    parameters = single_pole()
    parameters["amplifier"]["supply"]["imag"].pop()
    with pytest.raises(ModelError, match="points"):
        Regulator.from_file(write(tmp_path, parameters))


def test_positive_gain_refused(tmp_path):
    parameters = single_pole()
    table = parameters["amplifier"]["gain"]
    table["real"] = [-value for value in table["real"]]
    table["imag"] = [-value for value in table["imag"]]
    with pytest.raises(ModelError, match="inverting"):
        Regulator.from_file(write(tmp_path, parameters))


def test_outside_table(tmp_path):
    model = Regulator(single_pole())
    with pytest.raises(ModelError, match="tabulated"):
        model.noise_rms(1, 1e5)


def test_evaluate_fails_on_missing_file(tmp_path):
    with pytest.raises(ModelError):
        bench.evaluate(tmp_path / "model_parameters.json", 1)


def test_evaluate_single_pole(tmp_path):
    figures = bench.evaluate(write(tmp_path, single_pole()), 1)
    expected = -20 * math.log10(abs(by_hand(1e4)["vout_per_vin"]))
    assert figures["model_psrr_10k_db"] == pytest.approx(expected, abs=1e-6)
    assert figures["loop_ugf_mhz"] > 0


#----------------------------------------------------------------------
# Bench pieces
#----------------------------------------------------------------------

@pytest.mark.parametrize("results, worst", [
    ({"a": 52.0, "b": 48.5}, 48.5),
    ({"a": 48.5, "b": 52.0}, 48.5),
])
def test_worse_phase_either_order(results, worst):
    assert bench.worse_phase(results) == worst


def test_step_lag_first_order_with_ripple():
    tau = 0.4e-6
    time = np.arange(0, 6e-6, 0.25e-9)
    drive = np.where(time < 1e-6, 1.80, 1.83)
    response = 3.2 + 0.06 * np.where(time < 1e-6, 0, 1 - np.exp(-(time - 1e-6) / tau))
    response = response + 4e-3 * np.sin(2 * np.pi * 20e6 * time)
    lag = bench.step_lag(time, drive, response, 0.5e-6, 6e-6, (1.80, 1.83), (3.2, 3.26))
    assert lag == pytest.approx(tau, rel=2e-3)


def test_spice_numbers():
    assert bench.spice_number("300f") == pytest.approx(300e-15)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("20m") == pytest.approx(20e-3)
    with pytest.raises(bench.BenchError):
        bench.spice_number("fast")


def test_psrr_deck_read_whole():
    lines = list(bench.deck_lines(bench.ROOT / "benches" / "psrr.sp"))
    text = "\n".join(lines)
    assert ".subckt dill_boost" in text
    assert "foreach high 1 0" in text
    assert not any(line.strip().lower() == ".end" for line in lines)
    assert not any(line.lower().startswith(".include") for line in lines)


def test_corner_needs_environment():
    with pytest.raises(bench.BenchError, match="SIGNOFF_CORNER"):
        bench.Corner({})


def test_noise_contributions(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("onoise_total = 1e-3\nonoise_total_r.xquiet.xr1 = 2e-9\n")
    bench.noise_contributions(good, "xquiet")
    bad = tmp_path / "bad.txt"
    bad.write_text("onoise_total.m.xquiet.xn15 = -nan\n")
    with pytest.raises(bench.BenchError, match="nan"):
        bench.noise_contributions(bad, "xquiet")
    negative = tmp_path / "negative.txt"
    negative.write_text("onoise_total.m.xamp.xmp1 = -2e-12\n")
    with pytest.raises(bench.BenchError):
        bench.noise_contributions(negative)
