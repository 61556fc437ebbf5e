import numpy as np
import pytest

from redtankvco import measure
from redtankvco.measure import MeasureError


def sine(frequency=2.4e9, amplitude=0.6, stop=60e-9, points_per_cycle=40, phase=0.0):
    t = np.arange(0, stop, 1 / (frequency * points_per_cycle))
    return t, amplitude * np.sin(2 * np.pi * frequency * t + phase)


# FREQUENCY AND AMPLITUDE

def test_frequency_of_a_sine():
    t, x = sine(frequency=2.4e9)
    assert measure.frequency(t, x, start=10e-9) == pytest.approx(2.4e9, rel=1e-4)


def test_frequency_needs_fifty_cycles():
    t, x = sine(frequency=2.4e9, stop=20e-9)
    with pytest.raises(MeasureError, match="cycles"):
        measure.frequency(t, x, start=0)


def test_crossing_edges_are_not_swapped():
    t, x = sine(frequency=1e9, stop=3e-9, points_per_cycle=1000)
    rising = measure.crossings(t, x, edge="rise")
    falling = measure.crossings(t, x, edge="fall")
    assert rising[0] == pytest.approx(1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_crossing_level_sign():
    t = np.linspace(0, 1, 1001)
    assert measure.crossings(t, t, level=0.25)[0] == pytest.approx(0.25)
    assert len(measure.crossings(t, t, level=-0.25)) == 0


def test_amplitude_of_a_sine():
    t, x = sine(amplitude=0.6)
    assert measure.amplitude(t, x, start=10e-9) == pytest.approx(0.6, rel=2e-3)


def test_amplitude_rejects_a_drifting_envelope():
    t, x = sine(amplitude=1.0)
    x = x * (0.5 + t / t[-1])
    with pytest.raises(MeasureError, match="drifts"):
        measure.amplitude(t, x, start=10e-9)


def test_noise_cycles_are_left_out():
    t = np.arange(0, 4e-9, 10e-12)
    x = np.where(t < 1e-9, 1e-6 * (-1.0) ** np.arange(len(t)), 0.5 * np.sin(2 * np.pi * 2.4e9 * t))
    middles, amplitudes = measure.cycle_amplitude(t, x)
    assert middles[0] > 1e-9
    assert amplitudes[middles > 1.5e-9] == pytest.approx(0.5, rel=0.01)


def test_cycle_amplitude_needs_a_cycle():
    t = np.arange(0, 1e-9, 10e-12)
    with pytest.raises(MeasureError, match="no cycle"):
        measure.cycle_amplitude(t, 1e-6 * (-1.0) ** np.arange(len(t)))


# START-UP AND SETTLING

def test_time_to_ninety_percent_of_a_growing_envelope():
    frequency, tau, start = 2.4e9, 100e-9, 200e-9
    t = np.arange(0, 1.5e-6, 1 / (frequency * 40))
    envelope = np.where(t < start, 1e-3, 1 - np.exp(-(t - start) / tau))
    x = envelope * np.sin(2 * np.pi * frequency * t)
    expected = tau * np.log(10)
    assert measure.time_to_fraction(t, x, start, final=1.0) == pytest.approx(expected, rel=0.01)


def test_time_to_fraction_fails_when_never_reached():
    t, x = sine(amplitude=0.5)
    with pytest.raises(MeasureError, match="end of the record"):
        measure.time_to_fraction(t, x, 0, final=1.0)


def test_settle_time_of_an_rc_step():
    tau, start = 50e-9, 100e-9
    t = np.linspace(0, 1e-6, 20001)
    x = np.where(t < start, 0.0, 0.7 * (1 - np.exp(-(t - start) / tau)))
    settled = measure.settle_time(t, x, start, tolerance=0.01, final=0.7)
    assert settled == pytest.approx(tau * np.log(100), rel=0.01)


def test_settle_time_of_a_falling_step():
    tau = 80e-9
    t = np.linspace(0, 1e-6, 20001)
    x = 0.2 + 0.5 * np.exp(-t / tau)
    assert measure.settle_time(t, x, 0, final=0.2) == pytest.approx(tau * np.log(250), rel=0.01)


def test_settle_time_fails_when_still_moving():
    t = np.linspace(0, 1e-6, 1001)
    x = 1 - np.exp(-t / 400e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(t, x, 0, final=1.0)


# WORST CASES

def test_largest_in_both_orders():
    assert measure.largest({"a": 1.2, "b": 1.9}) == ("b", 1.9)
    assert measure.largest({"b": 1.9, "a": 1.2}) == ("b", 1.9)
    assert measure.largest({"a": 1.9, "b": 1.2}) == ("a", 1.9)


def test_peak_difference_is_signless():
    a = np.array([0.0, 1.0, 2.5])
    b = np.array([0.5, 0.0, 0.0])
    assert measure.peak_difference(a, b) == pytest.approx(2.5)
    assert measure.peak_difference(b, a) == pytest.approx(2.5)


# FILES

def write(path, text):
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    path = write(tmp_path / "run.txt", " time v(tp) \n 0 0.1\n 1e-9 0.2\n 1e-9 0.25\n 2e-9 0.3\n")
    table = measure.read_table(path)
    assert list(table) == ["time", "v(tp)"]
    assert np.allclose(table["time"], [0, 1e-9, 2e-9])
    assert np.allclose(table["v(tp)"], [0.1, 0.25, 0.3])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "time v(tp)\n0 0.1\n1e-9 nan\n2e-9 0.3\n",
    "time v(tp)\n0 0.1\n1e-9\n2e-9 0.3\n",
    "time v(tp)\n0 0.1\n1e-9 abc\n2e-9 0.3\n",
    "time v(tp)\n",
    "time v(tp)\n0 0.1\n2e-9 0.2\n1e-9 0.3\n",
])
def test_read_table_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "run.txt", text))


def test_column_missing():
    with pytest.raises(MeasureError, match="no column"):
        measure.column({"time": np.zeros(2)}, "v(tn)")


# STEPPED RUNS

def test_plateaus_of_a_stepped_source():
    t = np.array([0, 1, 2, 2.1, 3, 4, 4.1, 6]) * 1e-9
    x = np.array([0.3, 0.3, 0.3, 0.5, 0.5, 0.5, 0.7, 0.7])
    found = measure.plateaus(t, x)
    assert [level for _, _, level in found] == pytest.approx([0.3, 0.5, 0.7])
    assert found[1][:2] == pytest.approx((2.1e-9, 4e-9))
    assert found[2][:2] == pytest.approx((4.1e-9, 6e-9))


def test_plateaus_of_a_falling_step_keep_time_order():
    t = np.array([0, 1, 1.1, 2]) * 1e-9
    found = measure.plateaus(t, np.array([1.5, 1.5, 0.3, 0.3]))
    assert [level for _, _, level in found] == pytest.approx([1.5, 0.3])


def test_plateaus_fail_on_a_ramp():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.plateaus(t, t * 1e9)


def test_frequency_between_start_and_stop():
    t = np.arange(0, 100e-9, 5e-12)
    x = np.where(t < 50e-9, np.sin(2 * np.pi * 2.0e9 * t), np.sin(2 * np.pi * 2.5e9 * t))
    assert measure.frequency(t, x, 5e-9, stop=45e-9) == pytest.approx(2.0e9, rel=1e-4)
    assert measure.frequency(t, x, 55e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_amplitude_between_start_and_stop():
    t = np.arange(0, 100e-9, 5e-12)
    x = np.where(t < 50e-9, 0.5, 1.0) * np.sin(2 * np.pi * 2.4e9 * t)
    assert measure.amplitude(t, x, 10e-9, stop=45e-9) == pytest.approx(0.5, rel=1e-2)
    assert measure.amplitude(t, x, 60e-9) == pytest.approx(1.0, rel=1e-2)


def test_period_average_removes_the_ripple():
    t = np.arange(0, 20e-9, 3e-12)
    ripple = 0.2 * np.sin(2 * np.pi * 4.8e9 * t) + 0.1 * np.sin(2 * np.pi * 2.4e9 * t)
    grid, averaged = measure.period_average(t, 0.7 + ripple, 1 / 2.4e9)
    assert np.max(np.abs(averaged - 0.7)) < 2e-3
    assert grid[0] == pytest.approx(63 / 64 / 2.4e9)


def test_period_average_keeps_a_slow_step():
    t = np.arange(0, 20e-9, 3e-12)
    x = np.where(t < 10e-9, 0.5, 1.0)
    grid, averaged = measure.period_average(t, x, 1 / 2.4e9)
    assert averaged[grid < 9e-9] == pytest.approx(0.5)
    assert averaged[grid > 11e-9] == pytest.approx(1.0)


def test_period_average_needs_a_period():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.period_average(t, t, 2e-9)
    with pytest.raises(MeasureError):
        measure.period_average(t, t, 0)


# TRAPEZOIDAL RULE

def trapezoid_oscillator(f_hz, steps):
    """x'' = -w^2 x integrated by the trapezoidal rule over the given steps."""
    omega = 2 * np.pi * f_hz
    system = np.array([[0.0, 1.0], [-omega ** 2, 0.0]])
    state = np.array([0.0, omega])
    times, values = [0.0], [0.0]
    for h in steps:
        left = np.eye(2) - 0.5 * h * system
        right = np.eye(2) + 0.5 * h * system
        state = np.linalg.solve(left, right @ state)
        times.append(times[-1] + h)
        values.append(state[0])
    return np.array(times), np.array(values)


def test_trapezoid_correction_restores_a_fixed_step_oscillator():
    t, x = trapezoid_oscillator(2.6e9, np.full(20000, 10e-12))
    simulated = measure.frequency(t, x, 20e-9)
    assert simulated / 2.6e9 - 1 == pytest.approx(-(2 * np.pi * 2.6e9 * 10e-12) ** 2 / 12, rel=0.02)
    corrected, error = measure.corrected_frequency(t, x, 20e-9, t[-1])
    assert corrected == pytest.approx(2.6e9, rel=2e-5)
    assert error == pytest.approx(0.00222, rel=0.02)


def test_trapezoid_correction_weights_uneven_steps():
    steps = np.random.default_rng(1).uniform(4e-12, 10e-12, 30000)
    t, x = trapezoid_oscillator(2.2e9, steps)
    corrected, error = measure.corrected_frequency(t, x, 20e-9, t[-1])
    assert corrected == pytest.approx(2.2e9, rel=2e-5)
    # the mean step alone would understate the error
    assert error > (2 * np.pi * 2.2e9 * steps.mean()) ** 2 / 12


def test_trapezoid_error_needs_time_points_and_a_frequency():
    with pytest.raises(MeasureError, match="three time points"):
        measure.trapezoid_error(np.array([0.0, 1e-9]), 0, 1e-9, 2e9)
    with pytest.raises(MeasureError, match="positive"):
        measure.trapezoid_error(np.linspace(0, 1e-9, 11), 0, 1e-9, -2e9)
