import math
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, wave

CASES = Path(__file__).parent / "cases" / "measure"
TONE_HZ = 2.44e9


def jittered_time(stop, step, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(1.2 * stop / step) + 10) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def test_read_table_of_wrdata():
    table = wave.read_table(CASES / "table.dat", ["time", "supply_a", "v(x)"])
    assert list(table) == ["time", "supply_a", "v(x)"]
    late = table["time"] >= 3e-9
    assert late.sum() > 10
    assert table["supply_a"][late] * 1e3 + table["v(x)"][late] == pytest.approx(2.5, abs=1e-6)
    assert table["supply_a"][late].min() > 0


def test_read_table_joins_a_complex_vector():
    table = wave.read_table(CASES / "complex.dat")
    assert np.iscomplexobj(table["v(x)"])
    assert table["v(x)"] == pytest.approx(1 / (1 + 2j * np.pi * table["frequency"] * 1e-9), abs=1e-8)


def test_read_table_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        wave.read_table(tmp_path / "absent.dat")
    with pytest.raises(MeasureError, match="no column 'v\\(y\\)'"):
        wave.read_table(CASES / "table.dat", ["time", "v(y)"])
    table = wave.read_table(CASES / "table.dat")
    with pytest.raises(MeasureError, match="no column 'rfout_v'"):
        table["rfout_v"]


@pytest.mark.parametrize("text, reason", [
    (" time v(a)\n 0 1\n 1e-9\n", ":3: 1 values"),
    (" time v(a)\n 0 1\n 1e-9 1 2\n", ":3: 3 values"),
    (" time v(a)\n 0 1\n 1e-9 x\n", "not a number"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "not finite"),
    (" 0 1\n 1e-9 2\n", "no header line"),
    (" time v(a)\n", "no rows"),
    ("\n", "empty"),
    (" time v(a) time\n 0 1 2\n", "twice apart"),
])
def test_read_table_garbled(tmp_path, text, reason):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        wave.read_table(path)


def test_tone_amplitude_of_a_sine_on_jittered_points():
    t = jittered_time(30e-9, 1 / TONE_HZ / 25)
    y = 0.05 + 0.3 * np.sin(2 * np.pi * TONE_HZ * t + 0.7) + 0.1 * np.sin(2 * np.pi * 3 * TONE_HZ * t)
    y += 0.2 * np.sin(2 * np.pi * 1.3 * TONE_HZ * t) * (t < 10e-9)
    assert wave.tone_amplitude(t, y, TONE_HZ, 10.3e-9, 30e-9) == pytest.approx(0.3, rel=2e-3)


def test_tone_amplitude_needs_three_periods_inside_the_record():
    t = jittered_time(10e-9, 1 / TONE_HZ / 25)
    y = np.sin(2 * np.pi * TONE_HZ * t)
    assert wave.tone_amplitude(t, y, TONE_HZ, 10e-9 - 3.01 / TONE_HZ, 10e-9) == pytest.approx(1, rel=5e-3)
    with pytest.raises(MeasureError, match="2 periods"):
        wave.tone_amplitude(t, y, TONE_HZ, 10e-9 - 2.99 / TONE_HZ, 10e-9)
    with pytest.raises(MeasureError, match="not inside the record"):
        wave.tone_amplitude(t, y, TONE_HZ, 5e-9, 11e-9)


def test_tone_amplitude_refuses_coarse_steps():
    t = np.linspace(0, 10e-9, 151)
    with pytest.raises(MeasureError, match="coarser than a tenth"):
        wave.tone_amplitude(t, np.sin(2 * np.pi * TONE_HZ * t), TONE_HZ, 2e-9, 10e-9)


def test_powers_in_dbm():
    assert wave.available_power_dbm(0.2) == pytest.approx(-10.0)
    assert wave.load_power_dbm(0.1) == pytest.approx(-10.0)
    assert wave.available_power_dbm(0.2, source_ohm=25) == pytest.approx(10 * math.log10(2) - 10)
    assert wave.load_power_dbm(0.1, load_ohm=100) == pytest.approx(10 * math.log10(0.5) - 10)
    with pytest.raises(MeasureError, match="positive"):
        wave.load_power_dbm(0.0)
    with pytest.raises(MeasureError, match="positive"):
        wave.available_power_dbm(-0.1)


def test_window_mean_is_time_weighted():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 1.0, 0.0])
    assert wave.window_mean(t, y, 0.0, 4.0) == pytest.approx(3.0 / 4.0)
    assert wave.window_mean(t, y, 0.5, 1.5) == pytest.approx((0.375 + 0.5) / 1.0)
    with pytest.raises(MeasureError, match="not inside"):
        wave.window_mean(t, y, 1.0, 5.0)


def cubic_sweep(steps):
    a1, a3 = 2.0, 72.5
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (steps / 10))
    gain = 20 * np.log10(a1 - 0.75 * a3 * emf ** 2) + 10 * math.log10(4)
    target = (a1 - 0.75 * a3 * emf[0] ** 2) * 10 ** (-1 / 20)
    expected = 10 * math.log10((a1 - target) / (0.75 * a3) / (8 * 50) / 1e-3)
    return gain, expected


def test_compression_point_of_a_cubic():
    pin = np.arange(-40.0, -15.0, 0.25)
    gain, expected = cubic_sweep(pin)
    assert expected == pytest.approx(-20.0, abs=0.05)
    assert wave.compression_point(pin, gain) == pytest.approx(expected, abs=0.01)
    assert wave.compression_point(pin, gain, drop_db=3.0) > expected + 1


def test_compression_point_of_a_tanh():
    pin = np.arange(-50.0, -10.0, 0.25)
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
    gain_lin, saturation = 4.0, 0.5
    load = saturation * np.tanh(gain_lin * emf / saturation)
    gain = 20 * np.log10(load / emf) + 10 * math.log10(4)

    ratio = (np.tanh(gain_lin * emf[0] / saturation) / (gain_lin * emf[0] / saturation)) * 10 ** (-1 / 20)
    low, high = 1e-6, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if math.tanh(middle) / middle > ratio else (low, middle)
    emf_1db = low * saturation / gain_lin
    expected = 10 * math.log10(emf_1db ** 2 / 400 / 1e-3)
    assert wave.compression_point(pin, gain) == pytest.approx(expected, abs=0.01)


def test_compression_point_after_expansion():
    pin = np.array([-30.0, -25.0, -20.0, -15.0])
    gain = np.array([10.0, 10.5, 9.5, 8.0])
    assert wave.compression_point(pin, gain) == pytest.approx(-20.0 + 5 * 0.5 / 1.5)


def test_compression_point_refuses_an_undecided_sweep():
    pin = np.arange(-40.0, -30.0, 1.0)
    with pytest.raises(MeasureError, match="short of the 1 dB"):
        wave.compression_point(pin, 12 - 0.05 * np.arange(pin.size))
    with pytest.raises(MeasureError, match="do not increase"):
        wave.compression_point(pin[::-1], 12 - 0.5 * np.arange(pin.size))
    with pytest.raises(MeasureError, match="two or more"):
        wave.compression_point([-30.0], [10.0])


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 3e-6, 3001)
    start, tau, final = 0.5e-6, 200e-9, 1.4e-3
    rising = np.where(t < start, 0, final * (1 - np.exp(-(t - start) / tau)))
    assert wave.settle_time(t, rising, start, final) == pytest.approx(tau * math.log(50), abs=0.2e-9)

    falling = np.where(t < start, 3 * final, final * (1 + 0.5 * np.exp(-(t - start) / tau)))
    assert wave.settle_time(t, falling, start, final) == pytest.approx(tau * math.log(25), abs=0.2e-9)
    assert wave.settle_time(t, falling, start, final, tolerance=0.01) == pytest.approx(tau * math.log(50), abs=0.2e-9)


def test_settle_time_refuses_an_unsettled_record():
    t = np.linspace(0, 1e-6, 1001)
    ramp = t * 1e3
    with pytest.raises(MeasureError, match="never settles"):
        wave.settle_time(t, ramp, 0.0, ramp[-1] * 0.5)
    late = np.where(t < 0.995e-6, 0.0, 1.0)
    with pytest.raises(MeasureError, match="too soon"):
        wave.settle_time(t, late, 0.0, 1.0)
    with pytest.raises(MeasureError, match="no tolerance band"):
        wave.settle_time(t, late, 0.0, 0.0)
    with pytest.raises(MeasureError, match="not inside the record"):
        wave.settle_time(t, late, 2e-6, 1.0)


def test_settle_time_of_a_settled_record_is_zero():
    t = np.linspace(0, 1e-6, 101)
    assert wave.settle_time(t, np.full(t.size, 2.0), 0.1e-6, 2.01) == 0.0


def test_plateaus_of_a_staircase():
    corners_t = [0, 1e-9, 1.5e-9, 5.5e-9, 6e-9, 7.5e-9, 8e-9, 12e-9, 12.5e-9, 20e-9]
    corners_y = [0, 0, 0.01, 0.01, 0.02, 0.02, 0.04, 0.04, 0, 0]
    t = jittered_time(20e-9, 0.02e-9)
    envelope = np.interp(t, corners_t, corners_y)
    envelope[(t > 2e-9) & (t < 3e-9)] *= 1.0008
    found = wave.plateaus(t, envelope)
    assert len(found) == 2
    for (start, stop, level), (want_start, want_stop, want_level) in zip(found, [(1.5e-9, 5.5e-9, 0.01), (8e-9, 12e-9, 0.04)]):
        assert start == pytest.approx(want_start, abs=0.05e-9)
        assert stop == pytest.approx(want_stop, abs=0.05e-9)
        assert level == pytest.approx(want_level, rel=1e-3)


def test_plateaus_split_at_a_step_above_the_tolerance():
    t = np.linspace(0, 10e-9, 1001)
    envelope = np.where(t < 5e-9, 0.1, 0.1003)
    levels = [level for _, _, level in wave.plateaus(t, envelope)]
    assert levels == pytest.approx([0.1, 0.1003])


@pytest.mark.parametrize("growth", [0.02, -0.02])
def test_settled_amplitude_refuses_a_drifting_tone(growth):
    t = np.linspace(0, 20e-9, 2001)
    y = 0.1 * (1 + growth * t / 1e-9) * np.sin(2 * np.pi * 2.44e9 * t)
    with pytest.raises(MeasureError, match="has not settled"):
        wave.settled_amplitude(t, y, 2.44e9, 10e-9, 20e-9)


def test_settled_amplitude_of_a_steady_tone():
    t = np.linspace(0, 20e-9, 2001)
    y = 0.1 * (1 - np.exp(-t / 1e-9)) * np.sin(2 * np.pi * 2.44e9 * t)
    assert wave.settled_amplitude(t, y, 2.44e9, 10e-9, 20e-9) == pytest.approx(0.1, rel=1e-3)
