#======================================================================
# test_datasheet.py  datasheet figures, the stale check and records
#======================================================================

import numpy as np
import pytest

from measure import datasheet, post, records
from measure.waveform import MeasureError


#----------------------------------------------------------------------
# Printed figures
#----------------------------------------------------------------------

def test_three_significant_digits():
    assert datasheet.number(46.7968) == "46.8"
    assert datasheet.number(273.9) == "274"
    assert datasheet.number(-0.323277) == "-0.323"
    assert datasheet.number(0.0028035) == "0.0028"
    assert datasheet.number(0.0295, signed=True) == "+0.0295"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.number(float("nan"))


def test_conditions_in_words():
    assert datasheet.conditions("ss_hot load_ma=50.0 vin_level=1.51") == "50 mA, 1.51 V in"
    assert datasheet.conditions("tt high_range=1.0 loaded=0.0") == "1.5 V range, no load"


def test_last_digit():
    assert datasheet.last_digit("46.8") == pytest.approx(0.1)
    assert datasheet.last_digit("274") == 1.0
    assert datasheet.last_digit("-0.0028") == pytest.approx(1e-4)


#----------------------------------------------------------------------
# Stale check
#----------------------------------------------------------------------

COMMITTED = "PSRR 46.8 dB at ss_hot\nsettle 6.55 us\n"


def test_same_figures_pass():
    assert datasheet.compare(COMMITTED, COMMITTED, "sheet") == []


def test_one_step_of_the_last_digit_passes():
    fresh = "PSRR 46.9 dB at ss_hot\nsettle 6.54 us\n"
    assert datasheet.compare(COMMITTED, fresh, "sheet") == []


def test_two_steps_fail():
    fresh = "PSRR 47.0 dB at ss_hot\nsettle 6.55 us\n"
    problems = datasheet.compare(COMMITTED, fresh, "sheet")
    assert problems == ["sheet: committed 46.8, fresh 47.0"]


def test_changed_words_fail():
    fresh = "PSRR 46.8 dB at ss_cold\nsettle 6.55 us\n"
    problems = datasheet.compare(COMMITTED, fresh, "sheet")
    assert len(problems) == 1 and "text differs" in problems[0]


def test_added_line_fails():
    problems = datasheet.compare(COMMITTED, COMMITTED + "noise 61.7 uV\n", "sheet")
    assert len(problems) == 1


#----------------------------------------------------------------------
# Rows
#----------------------------------------------------------------------

SPEC = {"name": "psrr", "figure": "psrr.psrr_10k_db", "min": 40, "unit": "dB"}


def test_worst_is_nearest_the_limit():
    measured = {"psrr": [("tt high_range=0", 54.3, "layout"),
                         ("ss_hot high_range=1", 46.8, "layout")]}
    row = datasheet.Row("dill_boost", SPEC, measured, {})
    assert row.worst()[0] == "ss_hot high_range=1"
    assert row.where() == "ss_hot, 1.5 V range"
    assert row.source == "extracted"
    assert row.status() == "met"
    assert row.cell("ss_cold") == "--"


def test_unmet_row_is_open_only_when_pending():
    measured = {"psrr": [("ss_hot high_range=1", 38.0, "schematic")]}
    row = datasheet.Row("dill_boost", SPEC, measured, {})
    assert row.status() == "not met"
    row = datasheet.Row("dill_boost", SPEC, measured, {"dill_boost:spec:psrr": "reason"})
    assert row.status() == "open"


def test_row_without_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="no value"):
        datasheet.Row("dill_boost", SPEC, {}, {})


def test_unknown_corner_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of("nokit_corner high_range=1")


#----------------------------------------------------------------------
# Records
#----------------------------------------------------------------------

def test_run_folder_names():
    assert records.place("ss_hot_high_range_1.0_tone_100k") == (
        "ss_hot", {"high_range": "1.0", "tone": "100k"})
    assert records.place("ff_hot") == ("ff_hot", {})
    with pytest.raises(records.RecordError):
        records.place("nokit_high_range_1")


def test_ripple_tones(tmp_path):
    period = post.CLOCK_PERIOD
    time = np.arange(0, 2e-6, period / 200)
    vout = 1.5 + 100e-6 * np.sin(2 * np.pi * time / period) \
        + 300e-6 * np.sin(4 * np.pi * time / period)
    np.savetxt(tmp_path / "ripple.dat", np.column_stack([time, vout]),
               header="time v(vout)", comments=" ")
    (tmp_path / "ripple.txt").write_text("start 0\nstop 2e-06\n")
    figures = post.run_figures("ripple", tmp_path)
    assert figures["ripple_20mhz_uv"] == pytest.approx(100, rel=1e-3)
    assert figures["ripple_40mhz_uv"] == pytest.approx(300, rel=1e-3)
    assert 0.6 < figures["ripple_pp_mv"] < 0.8


def test_ripple_window_without_a_period_fails(tmp_path):
    np.savetxt(tmp_path / "ripple.dat", np.column_stack([[0, 1e-8], [1.5, 1.5]]),
               header="time v(vout)", comments=" ")
    (tmp_path / "ripple.txt").write_text("start 0\nstop 1e-08\n")
    with pytest.raises(MeasureError):
        post.run_figures("ripple", tmp_path)


#----------------------------------------------------------------------
# Short plot
#----------------------------------------------------------------------

def test_period_means_remove_the_clock():
    period = post.CLOCK_PERIOD
    time = np.arange(0, 1e-6 + 1e-12, period / 100)
    # 0.2 A held, with a clock-rate swing of 0.5 A that averages out
    current = 0.2 + 0.5 * np.sign(np.sin(2 * np.pi * time / period + 0.1))
    centres, means = datasheet.period_means(time, current)
    assert len(means) == 20
    assert centres[0] == pytest.approx(period / 2)
    assert np.allclose(means, 0.2, atol=0.02)


def test_period_means_follow_a_step():
    period = post.CLOCK_PERIOD
    time = np.arange(0, 4 * period + 1e-12, period / 100)
    current = np.where(time < 2 * period, 0.025, 0.2)
    _, means = datasheet.period_means(time, current)
    assert means[0] == pytest.approx(0.025, rel=1e-3)
    assert means[-1] == pytest.approx(0.2, rel=1e-3)


def test_period_means_shorter_than_a_period_fail():
    time = np.linspace(0, post.CLOCK_PERIOD / 2, 11)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.period_means(time, np.ones_like(time))


def test_conditions_of_a_sample_and_a_supply():
    assert datasheet.conditions("tt sample 12") == "sample 12"
    assert datasheet.conditions("tt high_range=1 vdd=1.98") == "1.5 V range, 1.98 V in"


def test_limit_without_a_unit():
    assert datasheet.limit_text({"max": 1}) == "1 or less"
    assert datasheet.limit_text({"min": 130, "unit": "mA"}) == "130 mA or more"
