#======================================================================
# test_measure.py  known-answer tests of the bench measurements
#======================================================================

import math
import os

import numpy as np
import pytest

from measure import post
from measure.waveform import (JUNCTION_NODES, MeasureError, junction_forward, cycle_mean, dropout, error_pct,
                              held_point_check, logic_edges, loop_margins, mean, read_table,
                              read_values, rejection_db, settle_time,
                              settled_mean, signed_worst, overshoot_pct,
                              tone_amplitude, undershoot)

CASES = os.path.join(os.path.dirname(__file__), "cases")


#----------------------------------------------------------------------
# Input files
#----------------------------------------------------------------------

def test_read_table_complex_columns():
    table = read_table(os.path.join(CASES, "ac_two_nodes.dat"),
                       ["frequency", "v(vout)", "v(vout).imag"])
    assert table["frequency"][1] == 10.0
    assert table["v(vout).imag"][1] == -0.25


def test_read_table_missing_file():
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(os.path.join(CASES, "no_such_file.dat"), ["time"])


def test_read_table_missing_column():
    with pytest.raises(MeasureError, match="no column"):
        read_table(os.path.join(CASES, "ac_two_nodes.dat"), ["v(gate)"])


def test_read_table_garbled_row():
    with pytest.raises(MeasureError, match="unparsed"):
        read_table(os.path.join(CASES, "garbled.dat"), ["time"])


def test_read_table_nan():
    with pytest.raises(MeasureError, match="non-finite"):
        read_table(os.path.join(CASES, "nan.dat"), ["time"])


def test_read_values_garbled_line():
    with pytest.raises(MeasureError, match="no number"):
        read_values(os.path.join(CASES, "garbled_values.txt"))


def test_read_values_missing_file():
    with pytest.raises(MeasureError):
        read_values(os.path.join(CASES, "no_such_file.txt"))


#----------------------------------------------------------------------
# Levels
#----------------------------------------------------------------------

def ramp_then_flat(level=1.2, settle=2e-6, stop=10e-6):
    time = np.linspace(0, stop, 10001)
    value = np.where(time < settle, level * time / settle, level)
    return time, value


def test_mean_of_line_is_midpoint():
    time = np.linspace(0, 1, 11)
    assert mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_settled_mean_known_level():
    time, value = ramp_then_flat()
    assert settled_mean(time, value, 10e-6, 1e-6, 1e-3) == pytest.approx(1.2)


def test_settled_mean_refuses_a_ramp():
    time, value = ramp_then_flat(settle=20e-6, stop=10e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settled_mean(time, value, 10e-6, 1e-6, 1e-3)


def test_settled_mean_window_outside_run():
    time, value = ramp_then_flat()
    with pytest.raises(MeasureError, match="outside"):
        settled_mean(time, value, 11e-6, 1e-6, 1e-3)


def test_cycle_mean_cancels_ripple():
    period = 50e-9
    time = np.linspace(0, 2e-6, 40001)
    current = 100e-6 + 50e-6 * np.sin(2 * np.pi * time / period)
    assert cycle_mean(time, current, 2e-6, period, 20) == pytest.approx(100e-6, rel=1e-4)


def test_error_pct_sign():
    assert error_pct(1.23, 1.2) == pytest.approx(2.5)
    assert error_pct(1.17, 1.2) == pytest.approx(-2.5)


@pytest.mark.parametrize("values, worst", [
    ([-1.5, 0.7], -1.5), ([0.7, -1.5], -1.5),
    ([1.5, -0.7], 1.5), ([-0.7, 1.5], 1.5),
])
def test_signed_worst_either_order(values, worst):
    assert signed_worst(values) == worst


def test_signed_worst_empty():
    with pytest.raises(MeasureError):
        signed_worst([])


#----------------------------------------------------------------------
# Steps
#----------------------------------------------------------------------

def first_order_step(tau=1e-6, start=2e-6, stop=20e-6, final=1.5, peak=0.0):
    time = np.linspace(0, stop, 200001)
    elapsed = np.clip(time - start, 0, None)
    value = final * (1 - np.exp(-elapsed / tau))
    value += peak * final * np.exp(-elapsed / tau) * np.sin(elapsed / tau)
    return time, value


def test_settle_time_first_order():
    # within 2 %: ln(50) time constants
    time, value = first_order_step()
    assert settle_time(time, value, 2e-6, 1.5, 0.02) == pytest.approx(
        math.log(50) * 1e-6, rel=1e-3)


def test_settle_time_from_enable_not_zero():
    time, value = first_order_step(start=5e-6)
    assert settle_time(time, value, 5e-6, 1.5, 0.02) == pytest.approx(
        math.log(50) * 1e-6, rel=1e-3)


def test_settle_time_never():
    time, value = first_order_step(tau=50e-6)
    with pytest.raises(MeasureError):
        settle_time(time, value, 2e-6, 1.5, 0.02)


def test_overshoot_known_peak():
    time = np.linspace(0, 10e-6, 1001)
    value = np.where(time < 5e-6, 1.0, 1.2)
    value[600] = 1.26
    assert overshoot_pct(time, value, 0.0, 1.2) == pytest.approx(5.0)


def test_overshoot_none_is_zero():
    time, value = first_order_step()
    assert overshoot_pct(time, value, 2e-6, 1.5) == 0.0


def test_undershoot_known_dip():
    time = np.linspace(0, 4e-6, 4001)
    value = 1.5 - 0.1 * np.exp(-((time - 2e-6) / 0.2e-6) ** 2)
    assert undershoot(time, value, 1e-6, 4e-6, 1.5) == pytest.approx(0.1, rel=1e-3)


def test_dropout_known_crossing():
    # VIN falls 10 mV/us from 1.8 V; VOUT holds 1.5 V until VIN - 0.1 V
    time = np.linspace(0, 40e-6, 40001)
    vin = np.where(time < 8e-6, 1.8, 1.8 - 1e4 * (time - 8e-6))
    vout = np.minimum(1.5, vin - 0.1)
    # VOUT is 1 % low (1.485 V) where VIN is 1.585 V
    assert dropout(time, vin, vout, 1.5, 8e-6, 0.01) == pytest.approx(0.1, abs=1e-4)


def test_dropout_never_falls():
    time = np.linspace(0, 40e-6, 401)
    vout = np.full_like(time, 1.5)
    with pytest.raises(MeasureError, match="never"):
        dropout(time, vout + 0.3, vout, 1.5, 8e-6, 0.01)


#----------------------------------------------------------------------
# Frequency response
#----------------------------------------------------------------------

def two_pole_loop(gain=1000.0, first=1e3, second=1e6):
    frequency = np.logspace(0, 9, 901)
    s = 2j * np.pi * frequency
    loop = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    return frequency, loop


def test_loop_margins_two_pole():
    frequency, loop = two_pole_loop()
    crossing, margin, gain_margin = loop_margins(frequency, loop * np.exp(
        -2j * np.pi * frequency * 1e-9))
    # two poles alone: about 1e6 * 0.786 crossing, 180 - 90 - 38.2 deg
    exact = np.degrees(np.arctan(crossing / 1e6)) + 90 + 360 * crossing * 1e-9
    assert margin == pytest.approx(180 - exact, abs=0.2)
    assert 0.7e6 < crossing < 0.85e6
    assert gain_margin > 0


def test_loop_margins_takes_highest_crossing():
    # a held-clock loop: a zero at 30 Hz makes the gain cross 0 dB twice
    frequency, loop = two_pole_loop()
    s = 2j * np.pi * frequency
    held = loop * (s / (2 * np.pi * 30)) / (1 + s / (2 * np.pi * 30)) * 0.02
    crossing, _, _ = loop_margins(frequency, held)
    assert crossing > 1e3


def test_loop_margins_sign_matters():
    # an inverted loop has no phase margin
    frequency, loop = two_pole_loop()
    _, margin, _ = loop_margins(frequency, loop)
    _, inverted, _ = loop_margins(frequency, -loop)
    assert margin > 45 and inverted < -90


def test_loop_margins_no_phase_crossing():
    frequency, loop = two_pole_loop()
    _, margin, gain_margin = loop_margins(frequency, loop)
    assert gain_margin is None and margin > 45


def test_loop_margins_never_crosses():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        loop_margins(frequency, np.full(61, 10.0 + 0j))


def test_rejection_known_ratio():
    frequency = np.logspace(2, 6, 41)
    transfer = np.full(41, 0.01 + 0j)
    assert rejection_db(frequency, transfer, 10e3) == pytest.approx(40.0)
    assert rejection_db(frequency, 2 * transfer, 10e3) == pytest.approx(40.0 - 6.02, abs=0.01)


def test_tone_amplitude_known_sine():
    time = np.linspace(0, 300e-6, 30001)
    value = 1.5 + 1e-3 * np.sin(2 * np.pi * 10e3 * time + 0.3) \
        + 5e-3 * np.sin(2 * np.pi * 20e6 * time)
    assert tone_amplitude(time, value, 10e3, 100e-6, 2) == pytest.approx(1e-3, rel=1e-2)


def test_held_point_check():
    transient = {"vpump": 3.20, "top1": 3.21, "top2": 1.80}
    assert held_point_check(transient, {"vpump": 3.21, "top1": 3.21, "top2": 1.79},
                            0.02) == pytest.approx(0.01)
    with pytest.raises(MeasureError, match="top2"):
        held_point_check(transient, {"vpump": 3.20, "top1": 3.21, "top2": 2.50}, 0.02)
    with pytest.raises(MeasureError, match="no operating point"):
        held_point_check(transient, {"vpump": 3.20}, 0.02)


#----------------------------------------------------------------------
# Bench post-processing
#----------------------------------------------------------------------

def write_wave(folder, name, header, columns):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def quiet_junctions(time):
    """Pump nodes in their running state: nothing forward-biased."""
    flat = np.ones_like(time)
    return {"vin": 1.8 * flat, "vpump": 3.3 * flat, "t1": 3.3 * flat,
            "t2": 1.8 * flat, "pwell": 1.7 * flat, "nwell": 3.3 * flat,
            "gate": 2.2 * flat}


def write_with_junctions(folder, name, time, vout, nodes=None, extra=None):
    nodes = nodes or quiet_junctions(time)
    extra = extra or {}
    header = ["time", "v(vout)"] + [JUNCTION_NODES[n] for n in nodes] + list(extra)
    write_wave(folder, name, header,
               [time, vout] + list(nodes.values()) + list(extra.values()))


def handover_nodes(time, release=4e-6, vref=None):
    """VREF at the pin and READY on a 3.3 V VPUMP, rising at release."""
    if vref is None:
        vref = np.full_like(time, 0.6)
    return {"v(vref)": vref, "v(xdut.ready)": 3.3 * (time >= release)}


def test_regulate_picks_larger_error(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 20e-6, 20001)
    vout = np.where(time < 10e-6, 1.2 * 1.01, 1.5 * 0.98)
    write_wave(tmp_path, "regulate.dat", ["time", "v(vout)"], [time, vout])
    (tmp_path / "regulate.txt").write_text("stop_low 10e-6\nstop_high 20e-6\nspan 1e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["regulate"]) == 0
    assert capsys.readouterr().out.strip() == "vout_error_pct = -2"


def test_regulate_swapped_ranges(tmp_path, monkeypatch, capsys):
    # 1.5 V in the first segment reads as +25 %: ranges swapped are caught
    time = np.linspace(0, 20e-6, 20001)
    vout = np.where(time < 10.2e-6, 1.5, 1.2)
    write_wave(tmp_path, "regulate.dat", ["time", "v(vout)"], [time, vout])
    (tmp_path / "regulate.txt").write_text("stop_low 10e-6\nstop_high 20e-6\nspan 1e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["regulate"]) == 0
    assert capsys.readouterr().out.strip() == "vout_error_pct = 25"


def test_post_missing_values_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 20e-6, 201)
    write_wave(tmp_path, "regulate.dat", ["time", "v(vout)"], [time, time])
    (tmp_path / "regulate.txt").write_text("stop_low 10e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["regulate"]) == 1


def test_post_unknown_bench():
    assert post.main(["nokit"]) == 2


def write_accuracy(folder, levels):
    # two segments a transient, as the deck writes them
    lines = ["span 1e-6", f"segments {len(levels)}"]
    for run in range(0, len(levels), 2):
        pair = levels[run:run + 2]
        time = np.linspace(0, 8e-6 * len(pair), 4001 * len(pair))
        vout = np.empty_like(time)
        for offset, (level, high) in enumerate(pair):
            index = run + offset
            vout[time >= offset * 8e-6] = level
            lines += [f"stop{index} {(offset + 1) * 8e-6 - 1e-9}", f"high{index} {high}",
                      f"run{index} {run // 2}"]
        write_wave(folder, f"accuracy_{run // 2}.dat", ["time", "v(vout)"], [time, vout])
    (folder / "accuracy.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [0, 1])
def test_accuracy_extremes_either_order(tmp_path, monkeypatch, capsys, order):
    # +1 % in the 1.2 V range and -2 % in the 1.5 V range, in either order
    levels = [(1.212, 0), (1.47, 1)]
    if order:
        levels.reverse()
    write_accuracy(tmp_path, levels)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["accuracy"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == [
        "error_max_pct = 1", "error_min_pct = -2"]


def test_accuracy_bad_range_flag(tmp_path, monkeypatch):
    write_accuracy(tmp_path, [(1.2, 2)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["accuracy"]) == 1


@pytest.mark.parametrize("run", ["2", "0.5"])
def test_accuracy_missing_or_bad_run(tmp_path, monkeypatch, run):
    # a segment that names a transient not written, or no whole number
    write_accuracy(tmp_path, [(1.2, 0), (1.5, 1)])
    text = (tmp_path / "accuracy.txt").read_text().replace("run1 0", f"run1 {run}")
    (tmp_path / "accuracy.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["accuracy"]) == 1


HELD_STATE = {"vpump": 3.2, "top1": 3.205, "top2": 1.8, "gate": 2.1, "vout": 1.5,
              "fb": 0.6, "v1": 0.9, "g2": 2.2, "tail": 1.6, "limit_a": 2.1,
              "limit_b": 3.19, "limit_tail": 0.75, "pwell": 1.7, "nwell": 3.2,
              "ready": 3.2, "stage2": 3.2, "ready_bar": 0.0}


def write_state(folder, phase, operating=None, skip=()):
    lines = [f"tran_{node} {value}" for node, value in HELD_STATE.items()
             if node not in skip]
    for node, value in HELD_STATE.items():
        value = (operating or {}).get(node, value)
        lines.append(f"op_{node} {value}")
    (folder / f"held_{phase}.txt").write_text("\n".join(lines) + "\n")


def write_held(folder, phase, gain, top1_op=3.2):
    write_state(folder, phase, {"top1": top1_op})
    frequency = np.logspace(0, 9, 181)
    s = 2j * np.pi * frequency
    loop = gain / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 3e6))
                   * (1 + s / (2 * np.pi * 30e6)))
    vin = np.ones_like(frequency, dtype=complex)
    # VOUT from VIN: the loop's rejection of a flat 0.5 feed-through
    vout = 0.5 / (1 + loop)
    # injection at SENSE: VOUT = -T SENSE with SENSE - VOUT = 1
    sense = 1 / (1 + loop)
    columns = [frequency]
    header = ["frequency"]
    for name, value in (("v(vin)", vin), ("v(vout)", -loop * sense), ("v(sense)", sense)):
        header += [name, name]
        columns += [value.real, value.imag]
    write_wave(folder, f"held_{phase}.dat", header, columns)
    return vout


@pytest.mark.parametrize("worse", ["a", "b"])
def test_loop_worse_phase_either_order(tmp_path, monkeypatch, capsys, worse):
    for phase in "ab":
        write_held(tmp_path, phase, 3000.0 if phase == worse else 1000.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    margins = {phase: float(out[f"phase_margin_{phase}_deg"]) for phase in "ab"}
    assert margins[worse] < margins["ab".replace(worse, "")]
    assert float(out["phase_margin_deg"]) == min(margins.values())


def test_loop_held_point_off(tmp_path, monkeypatch):
    write_held(tmp_path, "a", 1000.0)
    write_held(tmp_path, "b", 1000.0, top1_op=2.7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop"]) == 1


@pytest.mark.parametrize("worse", ["a", "b"])
def test_psrr_worse_phase_either_order(tmp_path, monkeypatch, capsys, worse):
    frequency = np.logspace(0, 9, 181)
    for phase in "ab":
        write_held(tmp_path, phase, 1000.0)
        # VOUT/VIN of 0.01 (40 dB) or 0.02 (34 dB) at every frequency
        ratio = 0.02 if phase == worse else 0.01
        columns = [frequency]
        for value in (np.ones(181), np.full(181, ratio), np.ones(181)):
            columns += [value, np.zeros(181)]
        write_wave(tmp_path, f"held_{phase}.dat",
                   ["frequency", "v(vin)", "v(vin)", "v(vout)", "v(vout)",
                    "v(sense)", "v(sense)"], columns)
    write_pump_gain(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["psrr"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(out["psrr_10k_db"]) == pytest.approx(33.98, abs=0.01)
    assert float(out[f"psrr_10k_{worse}_db"]) == pytest.approx(33.98, abs=0.01)


def test_startup_post(tmp_path, monkeypatch, capsys):
    time, vout = first_order_step(start=2e-6, stop=16e-6)
    write_with_junctions(tmp_path, "startup.dat", time, vout, extra=handover_nodes(time))
    (tmp_path / "startup.txt").write_text(
        "enable 2e-6\nstop 16e-6\nspan 1e-6\nhigh_range 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(out["settle_us"]) == pytest.approx(math.log(50), rel=1e-3)
    assert float(out["overshoot_pct"]) == pytest.approx(0, abs=1e-3)


def test_quiescent_post(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-6, 100001)
    # the source's current is negative while it supplies
    current = -(250e-6 + 100e-6 * np.sin(2 * np.pi * time / 50e-9))
    write_wave(tmp_path, "quiescent.dat", ["time", "i(vsupply)"], [time, current])
    (tmp_path / "quiescent.txt").write_text("stop 10e-6\nspan 2e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["quiescent"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(250, rel=1e-3)


def test_dropout_post(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 42e-6, 42001)
    vin = np.where(time < 12e-6, 1.8, 1.8 - 1e4 * (time - 12e-6))
    vout = np.minimum(1.5, vin - 0.06)
    write_wave(tmp_path, "dropout.dat", ["time", "v(vin)", "v(vout)"], [time, vin, vout])
    (tmp_path / "dropout.txt").write_text("reference 12e-6\nramp 12e-6\nspan 1e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dropout"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(60, abs=0.1)


#----------------------------------------------------------------------
# Output short
#----------------------------------------------------------------------

def spike(time, at, height, width=20e-9):
    return height * np.clip(1 - np.abs(time - at) / width, 0, None)


def short_waves(order=0, final=1.2):
    """A 10 us short from 2 us, held at 200 mA with 210 and 190 mA for a
    microsecond each, and a clock-rate ripple that period means remove."""
    time = np.linspace(0, 22e-6, 22001)
    shorted = (time >= 2e-6) & (time < 12e-6)
    high, low = (6e-6, 9e-6) if order == 0 else (9e-6, 6e-6)
    held = 0.2 + 0.01 * ((time >= high) & (time < high + 1e-6))
    held -= 0.01 * ((time >= low) & (time < low + 1e-6))
    held += 0.05 * np.sin(2 * np.pi * 20e6 * time)
    current = np.where(shorted, held, 0.025)
    # 800 and 600 mA in the first microsecond; larger ones outside it
    first, second = (2.3e-6, 2.7e-6) if order == 0 else (2.7e-6, 2.3e-6)
    current += spike(time, first, 0.6) + spike(time, second, 0.4)
    current += spike(time, 1e-6, 0.9) + spike(time, 3.5e-6, 0.75)

    vpump = 3.2 - spike(time, 1e-6, 0.5, 100e-9) - spike(time, 15e-6, 0.6, 100e-9)
    deep, shallow = (5e-6, 8e-6) if order == 0 else (8e-6, 5e-6)
    vpump -= spike(time, deep, 0.3, 100e-9) + spike(time, shallow, 0.2, 100e-9)

    # after the release: up to 3 % over in 1 us, then back with 1 us
    after = time - 12e-6
    recovery = np.where(after < 1e-6, 0.02 + (1.03 * final - 0.02) * after / 1e-6,
                        final + 0.03 * final * np.exp(-(after - 1e-6) / 1e-6))
    vout = np.where(time < 2e-6, final, np.where(shorted, 0.02, recovery))

    # G2 above VPUMP by 0.15 V once and by 0.1 V once
    early, late = (1.35, 1.3) if order == 0 else (1.3, 1.35)
    g2 = vpump - 1.2 + spike(time, 2.05e-6, early) + spike(time, 12.5e-6, late)
    # the source's current is negative while it supplies
    return time, vout, vpump, g2, -current


def write_short(folder, waves, text=None,
                columns=("v(vout)", "v(vpump)", "v(xdut.xamp.g2)", "i(vsupply)")):
    write_wave(folder, "short.dat", ["time"] + list(columns), waves)
    (folder / "short.txt").write_text(
        text or "short 2e-6\nrelease 12e-6\nstop 22e-6\nspan 1e-6\nhigh_range 0\n")


@pytest.mark.parametrize("order", [0, 1])
def test_short_post(tmp_path, monkeypatch, capsys, order):
    write_short(tmp_path, short_waves(order))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["short"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(out["current_low_ma"]) == pytest.approx(190, abs=0.2)
    assert float(out["current_high_ma"]) == pytest.approx(210, abs=0.2)
    # 20 mA peak to peak over a mean of 200 mA
    assert float(out["oscillation_pct"]) == pytest.approx(10, abs=0.1)
    assert float(out["peak_ma"]) == pytest.approx(800, abs=1)
    assert float(out["vpump_min_v"]) == pytest.approx(2.9, abs=1e-3)
    assert float(out["g2_above_vpump_v"]) == pytest.approx(0.15, abs=1e-3)
    assert float(out["vout_final_v"]) == pytest.approx(1.2, abs=1e-4)
    # 1 us of rise, then ln(1.5) us until 3 % has fallen to 2 %
    assert float(out["settle_us"]) == pytest.approx(1 + math.log(1.5), abs=0.01)
    assert float(out["overshoot_pct"]) == pytest.approx(3, abs=0.01)


@pytest.mark.parametrize("final, passes", [(1.2, True), (1.175, True), (1.165, False),
                                           (1.5, False)])
def test_short_final_level(tmp_path, monkeypatch, final, passes):
    write_short(tmp_path, short_waves(final=final))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["short"]) == (0 if passes else 1)


def test_short_current_sign(tmp_path, monkeypatch):
    time, vout, vpump, g2, supply = short_waves()
    write_short(tmp_path, [time, vout, vpump, g2, -supply])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["short"]) == 1


@pytest.mark.parametrize("text", [
    "short 2e-6\nstop 22e-6\nspan 1e-6\nhigh_range 0\n",
    "short 2e-6\nrelease 3.9e-6\nstop 22e-6\nspan 1e-6\nhigh_range 0\n",
    "short 2e-6\nrelease 12e-6\nstop 22e-6\nspan 1e-6\nhigh_range 2\n",
    "short 2e-6\nrelease twelve\nstop 22e-6\nspan 1e-6\nhigh_range 0\n"])
def test_short_missing_or_bad_values(tmp_path, monkeypatch, text):
    write_short(tmp_path, short_waves(), text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["short"]) == 1


def test_short_missing_column(tmp_path, monkeypatch):
    time, vout, _, g2, supply = short_waves()
    write_short(tmp_path, [time, vout, g2, supply],
                columns=("v(vout)", "v(xdut.xamp.g2)", "i(vsupply)"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["short"]) == 1


def test_short_garbled_data(tmp_path, monkeypatch):
    write_short(tmp_path, short_waves())
    with open(tmp_path / "short.dat", "a") as handle:
        handle.write("2.2e-05 1.2 3.2 2.0 -0.025 extra\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["short"]) == 1


#----------------------------------------------------------------------
# Held state and the running pump's VPUMP/VIN
#----------------------------------------------------------------------

def write_pump_gain(folder, middle=3.3196):
    (folder / "pump_gain.txt").write_text(
        "vin_low 1.77\nvin_high 1.83\nvpump_low 3.2\n"
        f"vpump_mid {middle}\nvpump_high 3.32\n")


def test_pump_gain_known_ratio(tmp_path):
    write_pump_gain(tmp_path)
    assert post.pump_gain(str(tmp_path)) == pytest.approx(2.0, rel=1e-9)


def test_pump_gain_sign(tmp_path):
    (tmp_path / "pump_gain.txt").write_text(
        "vin_low 1.77\nvin_high 1.83\nvpump_low 3.32\nvpump_mid 3.2\nvpump_high 3.2\n")
    assert post.pump_gain(str(tmp_path)) == pytest.approx(-2.0, rel=1e-9)


def test_pump_gain_not_settled(tmp_path):
    write_pump_gain(tmp_path, middle=3.31)
    with pytest.raises(MeasureError, match="not settled"):
        post.pump_gain(str(tmp_path))


def test_pump_gain_missing_file(tmp_path, monkeypatch):
    for phase in "ab":
        write_held(tmp_path, phase, 1000.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["psrr"]) == 1


@pytest.mark.parametrize("node", ["gate", "vout", "fb", "v1", "g2", "tail",
                                  "pwell", "nwell", "ready", "stage2"])
def test_held_check_covers_every_nodeset(tmp_path, monkeypatch, node):
    write_held(tmp_path, "a", 1000.0)
    write_held(tmp_path, "b", 1000.0)
    write_state(tmp_path, "b", {node: HELD_STATE[node] + 0.05})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop"]) == 1


def test_held_state_missing_node(tmp_path):
    write_state(tmp_path, "a", skip=("g2",))
    with pytest.raises(MeasureError, match="g2"):
        post.held_state(str(tmp_path / "held_a.txt"))


#----------------------------------------------------------------------
# Start-up final level and dropout reference
#----------------------------------------------------------------------

@pytest.mark.parametrize("final, high, passes", [
    (1.5, 1, True), (1.199, 1, False), (1.2, 0, True), (1.5, 0, False),
    (1.465, 1, True), (1.46, 1, False), (1.535, 1, True), (1.54, 1, False)])
def test_startup_final_level(tmp_path, monkeypatch, capsys, final, high, passes):
    time, vout = first_order_step(start=2e-6, stop=16e-6, final=final)
    write_with_junctions(tmp_path, "startup.dat", time, vout, extra=handover_nodes(time))
    (tmp_path / "startup.txt").write_text(
        f"enable 2e-6\nstop 16e-6\nspan 1e-6\nhigh_range {high}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == (0 if passes else 1)
    if passes:
        out = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
        assert float(out["vout_final_v"]) == pytest.approx(final, rel=1e-4)


def test_dropout_reference_is_settled_mean(tmp_path, monkeypatch, capsys):
    # ripple of 20 mV peak on VOUT before the ramp: a single sample at the
    # reference time sits on a crest, 20 mV high, and would put the 1 %
    # point at the knee (60 mV) instead of 45 mV
    time = np.linspace(0, 42e-6, 420001)
    vin = np.where(time < 12e-6, 1.8, 1.8 - 1e4 * (time - 12e-6))
    ripple = 0.02 * np.cos(2 * np.pi * 20e6 * time) * (time < 12e-6)
    vout = np.minimum(1.5, 1.5 - 0.5 * (1.56 - vin)) + ripple
    write_wave(tmp_path, "dropout.dat", ["time", "v(vin)", "v(vout)"], [time, vin, vout])
    (tmp_path / "dropout.txt").write_text("reference 12e-6\nramp 12e-6\nspan 1e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dropout"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(45, abs=0.05)


#----------------------------------------------------------------------
# Well junctions
#----------------------------------------------------------------------

def test_junctions_quiet_state():
    time = np.linspace(0, 1e-6, 11)
    forward = junction_forward(quiet_junctions(time))
    assert forward["pw_dnw"] == pytest.approx(-0.1)
    assert forward["plate_nwell"] == pytest.approx(0.0)
    assert forward["pwell_n"] == pytest.approx(-0.1)
    assert forward["gate_vpump"] == pytest.approx(-1.1)
    assert forward["sub_n"] == pytest.approx(-1.7)
    assert max(forward.values()) == pytest.approx(0.0)


@pytest.mark.parametrize("plate", ["t1", "t2"])
def test_junctions_either_plate(plate):
    # one plate overshoots the n-well by 0.45 V for one sample, and dips
    # 0.3 V below VIN (and the p-well) for another
    time = np.linspace(0, 1e-6, 11)
    nodes = quiet_junctions(time)
    nodes["t1"], nodes["t2"] = nodes["t2"].copy(), nodes["t1"].copy()
    nodes[plate] = nodes[plate].copy()
    nodes[plate][3] = 3.75
    nodes[plate][6] = 1.4
    forward = junction_forward(nodes)
    assert forward["plate_nwell"] == pytest.approx(0.45)
    assert forward["pwell_n"] == pytest.approx(0.3)


def test_junctions_collapsed_rail():
    # VPUMP collapses under the held gate and below the p-well
    time = np.linspace(0, 1e-6, 11)
    nodes = quiet_junctions(time)
    nodes["vpump"] = np.linspace(3.3, 1.5, 11)
    nodes["nwell"] = nodes["vpump"].copy()
    nodes["t1"] = nodes["vpump"].copy()
    forward = junction_forward(nodes)
    assert forward["gate_vpump"] == pytest.approx(0.7)
    assert forward["plate_nwell"] == pytest.approx(0.3)


def test_junctions_missing_node():
    nodes = quiet_junctions(np.linspace(0, 1e-6, 11))
    del nodes["pwell"]
    with pytest.raises(MeasureError, match="pwell"):
        junction_forward(nodes)


def test_startup_prints_worst_junction(tmp_path, monkeypatch, capsys):
    time, vout = first_order_step(start=2e-6, stop=16e-6)
    nodes = quiet_junctions(time)
    nodes["pwell"] = nodes["pwell"] + 0.35 * (time > 5e-6)
    write_with_junctions(tmp_path, "startup.dat", time, vout, nodes, handover_nodes(time))
    (tmp_path / "startup.txt").write_text(
        "enable 2e-6\nstop 16e-6\nspan 1e-6\nhigh_range 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(out["fwd_pw_dnw_v"]) == pytest.approx(0.25, abs=1e-6)
    assert float(out["fwd_max_v"]) == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("when, expected", [(1e-6, 0.1), (8e-6, 0.35)])
def test_stopped_clock_junctions_after_stop(tmp_path, monkeypatch, capsys, when, expected):
    # the p-well 0.35 V above the plate for 1 us: before the clock stops
    # at 5 us it is the preset start and is not read, after it it is; the
    # p-well 0.1 V above the plate from 20 us is read either way
    time = np.linspace(0, 30e-6, 3001)
    nodes = quiet_junctions(time)
    nodes["pwell"] = 1.7 + 0.45 * ((time >= when) & (time < when + 1e-6))
    nodes["pwell"] = np.where(time >= 20e-6, 1.9, nodes["pwell"])
    write_with_junctions(tmp_path, "stopped_clock.dat", time, np.full_like(time, 1.5), nodes)
    (tmp_path / "stopped_clock.txt").write_text("clock_stop 5e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["stopped_clock"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(out["fwd_pwell_n_v"]) == pytest.approx(expected, abs=1e-6)


def test_stopped_clock_stop_after_run(tmp_path, monkeypatch):
    time = np.linspace(0, 30e-6, 3001)
    write_with_junctions(tmp_path, "stopped_clock.dat", time, np.full_like(time, 1.5))
    (tmp_path / "stopped_clock.txt").write_text("clock_stop 40e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["stopped_clock"]) == 1


def test_powerup_peak_before_ramp_end(tmp_path, monkeypatch, capsys):
    # VOUT follows VIN to 1.8 V during the ramp, then falls to 1.5 V with
    # a 1 us time constant: 20 % overshoot, settled to 2 % after
    # ln(0.3 / 0.03) us from the ramp's end
    time = np.linspace(0, 30e-6, 30001)
    ramp_end = 10e-6
    vout = np.where(time < ramp_end, 1.8 * time / ramp_end,
                    1.5 + 0.3 * np.exp(-(time - ramp_end) / 1e-6))
    write_with_junctions(tmp_path, "powerup.dat", time, vout)
    (tmp_path / "powerup.txt").write_text(
        "ramp_end 10e-6\nstop 30e-6\nspan 1e-6\nhigh_range 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerup"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(out["overshoot_pct"]) == pytest.approx(20, abs=0.01)
    assert float(out["settle_us"]) == pytest.approx(math.log(10), abs=1e-3)


def test_powerup_wrong_final_level(tmp_path, monkeypatch):
    time = np.linspace(0, 30e-6, 30001)
    vout = np.minimum(1.2, 1.8 * time / 10e-6)
    write_with_junctions(tmp_path, "powerup.dat", time, vout)
    (tmp_path / "powerup.txt").write_text(
        "ramp_end 10e-6\nstop 30e-6\nspan 1e-6\nhigh_range 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["powerup"]) == 1


#----------------------------------------------------------------------
# Pump-ready handover
#----------------------------------------------------------------------

def test_logic_edges_slow_edge_counts_once():
    # READY rises over 1 us with 0.2 V of ripple on it: a bare half-rail
    # threshold would count every ripple crossing
    time = np.linspace(0, 4e-6, 4001)
    rail = np.full_like(time, 3.0)
    ramp = np.clip((time - 1e-6) / 1e-6, 0, 1) * 3.0
    ready = ramp + 0.2 * np.sin(2 * np.pi * 20e6 * time)
    first, edges = logic_edges(time, ready, rail)
    assert first is False
    assert len(edges) == 1
    assert edges[0][1] is True
    assert edges[0][0] == pytest.approx(1.6e-6, abs=0.07e-6)


def test_logic_edges_order_and_direction():
    time = np.linspace(0, 10e-6, 10001)
    rail = np.full_like(time, 2.0)
    ready = 2.0 * (((time > 2e-6) & (time < 5e-6)) | (time > 7e-6))
    first, edges = logic_edges(time, ready, rail)
    assert first is False
    assert [state for _, state in edges] == [True, False, True]
    assert [when for when, _ in edges] == pytest.approx([2e-6, 5e-6, 7e-6], abs=2e-9)


def test_logic_edges_follows_the_rail():
    # 1.5 V is high on a 2 V rail and low on a 4 V one
    time = np.linspace(0, 2e-6, 201)
    ready = np.full_like(time, 1.5)
    rail = np.where(time < 1e-6, 2.0, 4.0)
    first, edges = logic_edges(time, ready, rail)
    assert first is True
    assert len(edges) == 1 and edges[0][1] is False


def test_logic_edges_ignores_an_unpowered_rail():
    # below 0.5 V of rail READY means nothing, however it compares
    time = np.linspace(0, 2e-6, 201)
    rail = np.where(time < 1e-6, 1e-3, 3.0)
    ready = np.where(time < 0.5e-6, 2e-3, 0.0)
    first, edges = logic_edges(time, ready, rail)
    assert first is False and edges == []


def test_logic_edges_refuses_bad_input():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="never reaches"):
        logic_edges(time, time, np.zeros_like(time))
    with pytest.raises(MeasureError, match="share"):
        logic_edges(time, time[:-1], np.ones_like(time))
    with pytest.raises(MeasureError, match="thresholds"):
        logic_edges(time, time, np.ones_like(time), low=0.6, high=0.4)


def startup_with_vref(folder, vref, release=4e-6):
    time, vout = first_order_step(start=2e-6, stop=16e-6)
    write_with_junctions(folder, "startup.dat", time, vout,
                         extra=handover_nodes(time, release, vref(time)))
    (folder / "startup.txt").write_text(
        "enable 2e-6\nstop 16e-6\nspan 1e-6\nhigh_range 1\n")


def startup_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)}


@pytest.mark.parametrize("sign", [1, -1])
def test_startup_vref_at_release(tmp_path, monkeypatch, capsys, sign):
    # 3 mV for the 0.5 us after READY rises at 4 us: 1.5 mV over the
    # microsecond; the same step before READY would read zero
    startup_with_vref(tmp_path, lambda t: 0.6 + sign * 3e-3 * ((t >= 4e-6) & (t < 4.5e-6)))
    out = startup_figures(tmp_path, monkeypatch, capsys)
    assert out["vref_before_v"] == pytest.approx(0.6, abs=1e-9)
    assert out["vref_release_v"] == pytest.approx(0.6 + sign * 1.5e-3, abs=2e-6)
    assert out["vref_settled_v"] == pytest.approx(0.6, abs=1e-9)
    assert out["vref_move_mv"] == pytest.approx(1.5, abs=2e-3)
    assert out["release_us"] == pytest.approx(2.0, abs=2e-3)


@pytest.mark.parametrize("before, settled, move", [
    (0.5626, 0.6, 37.4), (0.6, 0.5626, 37.4), (0.601, 0.6, 1.0), (0.6, 0.601, 1.0)])
def test_startup_vref_largest_move(tmp_path, monkeypatch, capsys, before, settled, move):
    # VREF steps from its level before enable to its settled level at 3 us
    startup_with_vref(tmp_path, lambda t: np.where(t < 3e-6, before, settled))
    out = startup_figures(tmp_path, monkeypatch, capsys)
    assert out["vref_before_v"] == pytest.approx(before, abs=1e-9)
    assert out["vref_release_v"] == pytest.approx(settled, abs=1e-9)
    assert out["vref_move_mv"] == pytest.approx(move, abs=1e-6)


def test_startup_release_is_a_rise(tmp_path, monkeypatch):
    # READY high from the start and falling at 4 us never releases
    time, vout = first_order_step(start=2e-6, stop=16e-6)
    nodes = handover_nodes(time)
    nodes["v(xdut.ready)"] = 3.3 - nodes["v(xdut.ready)"]
    write_with_junctions(tmp_path, "startup.dat", time, vout, extra=nodes)
    (tmp_path / "startup.txt").write_text(
        "enable 2e-6\nstop 16e-6\nspan 1e-6\nhigh_range 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1


@pytest.mark.parametrize("release", [1e-6, 15.5e-6])
def test_startup_release_outside_window(tmp_path, monkeypatch, release):
    # before enable it is no release; too late, no microsecond follows it
    startup_with_vref(tmp_path, lambda t: np.full_like(t, 0.6), release=release)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1


def test_startup_without_vref_fails(tmp_path, monkeypatch):
    time, vout = first_order_step(start=2e-6, stop=16e-6)
    write_with_junctions(tmp_path, "startup.dat", time, vout)
    (tmp_path / "startup.txt").write_text(
        "enable 2e-6\nstop 16e-6\nspan 1e-6\nhigh_range 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1


def write_held_vin(folder, ready, vout=None, vpump=None, ramp_end=8e-6, stop=18e-6):
    time = np.linspace(0, 18e-6, 18001)
    vpump = vpump(time) if vpump else np.full_like(time, 2.7)
    vout = vout(time) if vout else np.full_like(time, 0.13)
    write_wave(folder, "held_vin.dat", ["time", "v(vout)", "v(vin)", "v(vpump)", "v(xdut.ready)"],
               [time, vout, np.full_like(time, 1.4), vpump, ready(time) * vpump])
    (folder / "held_vin.txt").write_text(f"ramp_end {ramp_end}\nstop {stop}\n")


def held_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["held_vin"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)}


def test_held_vin_one_release(tmp_path, monkeypatch, capsys):
    # READY rises once, 3 us into the hold; VOUT peaks at 1.23 V there
    write_held_vin(tmp_path, lambda t: (t >= 11e-6) * 1.0,
               vout=lambda t: np.where(t >= 11e-6, 1.2 + 0.03 * np.exp(-(t - 11e-6) / 1e-6), 0.13))
    out = held_figures(tmp_path, monkeypatch, capsys)
    assert out["ready_at_hold"] == 0
    assert out["ready_changes"] == 1
    assert out["ready_end"] == 1
    assert out["vout_peak_v"] == pytest.approx(1.23, abs=1e-6)


def test_held_vin_counts_chatter(tmp_path, monkeypatch, capsys):
    # high for 1 us in every 2 us from 9 us: five rises and five falls,
    # the last at 18 us; the pulse at 7 us, before the hold, is not counted
    def ready(t):
        cycling = (t >= 9e-6) & (t < 19e-6) & (np.floor((t - 9e-6) / 1e-6) % 2 == 0)
        return (((t >= 7e-6) & (t < 7.5e-6)) | cycling) * 1.0
    write_held_vin(tmp_path, ready)
    out = held_figures(tmp_path, monkeypatch, capsys)
    assert out["ready_changes"] == 10
    assert out["ready_at_hold"] == 0


def test_held_vin_counts_from_the_ramp_end(tmp_path, monkeypatch, capsys):
    # the same rise at 7.5 us falls in the hold only once the ramp ends
    # earlier, at 7 us
    for ramp_end, expected in ((8e-6, 0), (7e-6, 1)):
        write_held_vin(tmp_path, lambda t: (t >= 7.5e-6) * 1.0, ramp_end=ramp_end)
        out = held_figures(tmp_path, monkeypatch, capsys)
        assert out["ready_changes"] == expected
        assert out["ready_end"] == 1


def test_held_vin_pump_extremes(tmp_path, monkeypatch, capsys):
    # VPUMP 2.5 V during the ramp, then a dip to 2.6 V and a peak of
    # 2.9 V in the hold: the ramp's value is not read
    def vpump(t):
        level = np.where(t < 8e-6, 2.5, 2.7)
        level = np.where((t >= 10e-6) & (t < 11e-6), 2.6, level)
        return np.where((t >= 14e-6) & (t < 15e-6), 2.9, level)
    write_held_vin(tmp_path, lambda t: np.zeros_like(t), vpump=vpump)
    out = held_figures(tmp_path, monkeypatch, capsys)
    assert out["vpump_min_v"] == pytest.approx(2.6)
    assert out["vpump_max_v"] == pytest.approx(2.9)
    assert out["ready_changes"] == 0


@pytest.mark.parametrize("ramp_end, stop", [(20e-6, 25e-6), (8e-6, 30e-6), (8e-6, 6e-6)])
def test_held_vin_hold_outside_run(tmp_path, monkeypatch, ramp_end, stop):
    write_held_vin(tmp_path, lambda t: np.zeros_like(t), ramp_end=ramp_end, stop=stop)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["held_vin"]) == 1


def test_held_vin_missing_or_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["held_vin"]) == 1
    write_held_vin(tmp_path, lambda t: np.zeros_like(t))
    (tmp_path / "held_vin.txt").write_text("ramp_end 8e-6\n")
    assert post.main(["held_vin"]) == 1
    (tmp_path / "held_vin.txt").write_text("ramp_end 8e-6\nstop 18e-6\n")
    with open(tmp_path / "held_vin.dat", "a") as handle:
        handle.write("1.9e-05 0.13 1.4 x 2.7\n")
    assert post.main(["held_vin"]) == 1


#----------------------------------------------------------------------
# Start-up into a short
#----------------------------------------------------------------------

def write_short_startup(folder, ready, current=-0.2):
    time = np.linspace(0, 14e-6, 14001)
    vpump = np.where(time < 3e-6, 2.8, 3.0 - 0.1 * (time > 8e-6) * (time < 9e-6))
    write_wave(folder, "short_startup.dat", ["time", "v(vpump)", "v(xdut.ready)", "i(vsupply)"],
               [time, vpump, ready(time) * vpump, np.full_like(time, current)])
    (folder / "short_startup.txt").write_text("enable 1e-6\nstop 14e-6\nspan 2e-6\n")


def short_startup_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["short_startup"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)}


def test_short_startup_held_current_and_release(tmp_path, monkeypatch, capsys):
    # READY rises 2 us after enable and stays; VPUMP dips to 2.9 V at 8 us
    write_short_startup(tmp_path, lambda t: (t >= 3e-6) * 1.0)
    out = short_startup_figures(tmp_path, monkeypatch, capsys)
    assert out["current_ma"] == pytest.approx(200, abs=1e-6)
    assert out["ready_rise_us"] == pytest.approx(2.0, abs=2e-3)
    assert out["ready_falls"] == 0
    assert out["ready_end"] == 1
    assert out["vpump_min_v"] == pytest.approx(2.9, abs=1e-6)


def test_short_startup_counts_falls(tmp_path, monkeypatch, capsys):
    # READY drops at 6 us and again at 10 us after rising back: two falls
    ready = lambda t: ((t >= 3e-6) & ~((t >= 6e-6) & (t < 7e-6)) & (t < 10e-6)) * 1.0
    write_short_startup(tmp_path, ready)
    out = short_startup_figures(tmp_path, monkeypatch, capsys)
    assert out["ready_falls"] == 2
    assert out["ready_end"] == 0


def test_short_startup_without_release_fails(tmp_path, monkeypatch):
    write_short_startup(tmp_path, lambda t: np.zeros_like(t))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["short_startup"]) == 1


def test_short_startup_missing_values_fail(tmp_path, monkeypatch):
    write_short_startup(tmp_path, lambda t: (t >= 3e-6) * 1.0)
    (tmp_path / "short_startup.txt").write_text("enable 1e-6\nstop 14e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["short_startup"]) == 1
