import numpy as np
import pytest

from haavi.settling import (crossings, line_settle_time, quick_charge_end, step_edges, wake_edge,
                            window_settle_time)


def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, True) == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, False) == pytest.approx([1.75, 3.75])


def test_exponential_settling_on_a_coarse_grid():
    tau, edge = 30e-9, 5e-9
    t = np.linspace(0, 800e-9, 801)
    v = 0.9 - 0.1 * np.exp(-np.clip(t - edge, 0, None) / tau)

    # 0.1 exp(-x / tau) falls to 1 mV at x = tau ln(100)
    assert line_settle_time(t, v, edge, 1e-3) == pytest.approx(tau * np.log(100), rel=1e-3)


def test_trace_that_never_leaves_the_band():
    t = np.linspace(0, 1e-6, 11)
    assert line_settle_time(t, np.full_like(t, 0.5), 0.0, 1e-3) == 0.0


def test_record_that_ends_outside_the_band():
    t = np.linspace(0, 1e-6, 11)
    v = np.zeros_like(t)
    v[-1] = 1.0
    with pytest.raises(ValueError):
        line_settle_time(t, v, 0.0, 1e-3, final=0.0)


def test_wake_edge_is_the_last_rising_edge():
    t = np.linspace(0, 100e-9, 1001)
    en = np.where((t > 10e-9) & (t < 20e-9) | (t > 50e-9), 1.2, 0.0)
    assert wake_edge(t, en) == pytest.approx(50e-9, abs=0.2e-9)
    with pytest.raises(ValueError):
        wake_edge(t, np.zeros_like(t))


def test_quick_charge_end_after_the_edge():
    t = np.linspace(0, 100e-9, 1001)
    qc = np.where((t > 5e-9) & (t < 8e-9) | (t > 50e-9) & (t < 80e-9), 2.4, 0.0)
    assert quick_charge_end(t, qc, 2.4, 50e-9) == pytest.approx(80e-9, abs=0.2e-9)
    with pytest.raises(ValueError):
        quick_charge_end(t, qc, 2.4, 85e-9)


def test_step_edges_keep_their_order():
    t = np.linspace(0, 100e-9, 1001)
    step = np.where((t > 10e-9) & (t < 60e-9), 1.08, 0.0)
    rise, fall = step_edges(t, step)
    assert rise == pytest.approx(10e-9, abs=0.2e-9)
    assert fall == pytest.approx(60e-9, abs=0.2e-9)


@pytest.mark.parametrize("step", [
    lambda t: np.zeros_like(t),
    lambda t: np.where(t > 10e-9, 1.08, 0.0),
    lambda t: np.where(t < 60e-9, 1.08, 0.0),
    lambda t: np.where((t > 10e-9) & (t < 30e-9) | (t > 50e-9) & (t < 70e-9), 1.08, 0.0),
], ids=["flat", "rise only", "fall only", "two pulses"])
def test_step_edges_reject_other_shapes(step):
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        step_edges(t, step(t))


def test_window_settle_time_takes_the_window_end_as_final():
    tau = 20e-9
    t = np.linspace(0, 400e-9, 4001)
    # up by 50 mv after 10 ns and down again after 210 ns, each with tau
    up = 0.05 * (1 - np.exp(-np.clip(t - 10e-9, 0, None) / tau))
    down = 0.05 * (1 - np.exp(-np.clip(t - 210e-9, 0, None) / tau))
    v = 1.0 + up - down
    expected = tau * np.log(50)
    assert window_settle_time(t, v, 10e-9, 209e-9, 1e-3) == pytest.approx(expected, rel=1e-2)
    assert window_settle_time(t, v, 210e-9, 400e-9, 1e-3) == pytest.approx(expected, rel=1e-2)


def test_window_settle_time_rejects_a_window_outside_the_record():
    t = np.linspace(0, 100e-9, 101)
    v = np.zeros_like(t)
    with pytest.raises(ValueError):
        window_settle_time(t, v, 50e-9, 150e-9, 1e-3)
    with pytest.raises(ValueError):
        window_settle_time(t, v, 60e-9, 50e-9, 1e-3)
