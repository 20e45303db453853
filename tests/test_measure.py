import numpy as np
import pytest

from trawlib.spice.measure import MeasureError, crossings, edge_timing, integral, last_crossing, value_at


def ramp(start, stop, low, high, time):
    return np.interp(time, [start, stop], [low, high])


def test_crossing_of_a_straight_ramp_is_exact():
    time = np.linspace(0, 10, 101)
    value = ramp(2.0, 4.0, 0.0, 1.2, time)
    assert crossings(time, value, 0.6, +1) == pytest.approx([3.0])
    assert crossings(time, value, 0.6, -1).size == 0


def test_crossing_on_a_coarse_curved_edge():
    coarse = np.linspace(0, 5, 26)
    curve = 1.2 * (1 - np.exp(-np.clip(coarse - 1, 0, None)))
    exact = 1 + np.log(2)
    assert last_crossing(coarse, curve, 0.6, +1, 0, 5) == pytest.approx(exact, abs=2e-3)


def test_last_crossing_takes_the_last_in_the_window():
    time = np.linspace(0, 10, 1001)
    value = 0.6 + 0.5 * np.sin(time)
    found = crossings(time, value, 0.6, -1)
    assert last_crossing(time, value, 0.6, -1, 0, 10) == pytest.approx(found[-1])
    assert last_crossing(time, value, 0.6, -1, 0, 5) == pytest.approx(np.pi, abs=1e-4)


def test_missing_crossing_raises():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        last_crossing(time, np.zeros(11), 0.6, +1, 0, 1)


def test_garbled_waveforms_raise():
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1], 0.5, +1)
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, 0)


def test_integral_of_a_trapezoid():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert integral(time, value, 0.0, 4.0) == pytest.approx(6.0)
    assert integral(time, value, 0.5, 3.5) == pytest.approx(6.0 - 0.25 - 0.25)


def test_window_outside_the_run_raises():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        integral(time, time, 0.0, 1.5)
    with pytest.raises(MeasureError):
        value_at(time, time, -0.1)


def test_delay_and_transition_of_straight_edges():
    time = np.linspace(0, 10, 10001)
    v_in = ramp(1.0, 2.0, 0.0, 1.0, time)
    v_out = ramp(2.0, 4.0, 1.0, 0.0, time)
    delay, transition = edge_timing(time, v_in, v_out, 1.0, +1, -1, 0, 10)
    assert delay == pytest.approx(3.0 - 1.5, abs=1e-6)
    assert transition == pytest.approx(1.2, abs=1e-6)
