# ----------------------------------------------------------------------------
# test_waveform.py  Crossing, period, stage-delay and current tests
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from judro.core import waveform
from judro.core.waveform import MeasureError, ShortRun

import synthetic


def square(periods, period=100e-12, vdd=1.8):
    time = np.linspace(0, periods * period, periods * 400 + 1)
    value = vdd / 2 * (1 + np.sin(2 * np.pi * time / period))
    return time, value


# ----------------------------------------------------------------------------
# Crossings and periods
# ----------------------------------------------------------------------------

def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.4, 1.6, 1.8])
    assert waveform.crossings(time, value, 0.9, "rise") == pytest.approx([1.0 + 0.5 / 1.2])
    assert len(waveform.crossings(time, value, 0.9, "fall")) == 0


def test_period_of_sine():
    time, value = square(8)
    period, first, last = waveform.period(time, value, 0.9, 150e-12, 4)
    assert period == pytest.approx(100e-12, rel=1e-6)
    assert first == pytest.approx(200e-12, rel=1e-6)
    assert last == pytest.approx(600e-12, rel=1e-6)


def test_period_count_limit():
    # Rising crossings at 0, 100, ... 700 ps; after 250 ps there are five.
    time, value = square(8)
    waveform.period(time, value, 0.9, 250e-12, 4)
    with pytest.raises(ShortRun):
        waveform.period(time, value, 0.9, 350e-12, 4)


@pytest.mark.parametrize("time, value", [
    (None, [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], None),
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0]),
    ([[0.0, 1.0, 2.0]], [[0.0, 1.0, 2.0]]),
])
def test_missing_garbled_or_short_waveform_fails(time, value):
    with pytest.raises(MeasureError):
        waveform.crossings(time, value, 0.9, "rise")


def test_unknown_edge_fails():
    with pytest.raises(ValueError):
        waveform.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.9, "both")


# ----------------------------------------------------------------------------
# Stage delay
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(30e-12, 20e-12), (20e-12, 30e-12)])
def test_stage_delay_unequal_edges_both_orders(rise, fall):
    vectors = synthetic.chain(rise, fall, 1.8, 3, 50e-12, 400e-12, 1e-9)
    found = waveform.stage_delay(vectors["time"], vectors["v(c1)"], vectors["v(c2)"], 0.9, 0, 1e-9)
    assert found["rise"] == pytest.approx(rise, abs=1e-15)
    assert found["fall"] == pytest.approx(fall, abs=1e-15)
    assert found["delay"] == pytest.approx((rise + fall) / 2, abs=1e-15)
    assert found["edges"] == 1


def test_stage_delay_without_output_edges_is_short():
    vectors = synthetic.chain(30e-12, 20e-12, 1.8, 3, 50e-12, 400e-12, 1e-9)
    with pytest.raises(ShortRun):
        waveform.stage_delay(vectors["time"], vectors["v(c1)"], vectors["v(c2)"], 0.9, 0, 60e-12)


def test_stage_delay_with_uneven_edges_fails():
    vectors = synthetic.chain(30e-12, 20e-12, 1.8, 3, 50e-12, 400e-12, 1e-9)
    with pytest.raises(MeasureError):
        waveform.stage_delay(vectors["time"], vectors["v(c1)"], vectors["v(c2)"], 0.9, 0, 300e-12)


def test_output_edge_before_any_input_edge_fails():
    time = np.linspace(0, 1e-9, 1001)
    output = np.where(time < 0.2e-9, 1.8, 0.0)
    output = np.where(time > 0.6e-9, 1.8, output)
    held = np.zeros_like(time)
    with pytest.raises(MeasureError):
        waveform.stage_delay(time, held, output, 0.9, 0, 1e-9)


# ----------------------------------------------------------------------------
# Mean current
# ----------------------------------------------------------------------------

def test_mean_of_ramp_over_window():
    time = np.linspace(0, 10, 11)
    assert waveform.mean_value(time, 2 * time, 2.5, 7.5) == pytest.approx(10.0)


def test_mean_window_outside_run_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        waveform.mean_value(time, time, 5.0, 10.5)
    with pytest.raises(MeasureError):
        waveform.mean_value(time, time, 6.0, 5.0)
