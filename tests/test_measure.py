import math

import numpy as np
import pytest

from anolevel import measure


def sine(frequency=1e3, amplitude=0.3, cycles=6, points=400, phase=0.3):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


# SPECTRUM

def test_harmonics_give_amplitudes():
    time, wave = sine()
    wave = wave + 0.003 * np.sin(2 * np.pi * 3e3 * time)
    levels = measure.harmonics(time, wave, 1e3, cycles=4)
    assert levels[0] == pytest.approx(0.3, rel=1e-3)
    assert levels[2] == pytest.approx(0.003, rel=1e-2)
    assert levels[1] < 1e-5


def test_thd_of_known_mixture():
    time, wave = sine()
    wave = wave + 0.3e-3 * np.sin(2 * np.pi * 2e3 * time) + 0.4e-3 * np.sin(2 * np.pi * 5e3 * time)
    assert measure.thd_db(time, wave, 1e3, cycles=4) == pytest.approx(20 * math.log10(0.5e-3 / 0.3), abs=0.05)


def test_thd_of_clean_sine_is_low():
    time, wave = sine()
    assert measure.thd_db(time, wave, 1e3, cycles=4) < -80


def test_cycle_mean_of_offset_sine():
    time, wave = sine()
    assert measure.cycle_mean(time, wave + 0.012, 1e3, cycles=4) == pytest.approx(0.012, abs=1e-5)
    assert measure.cycle_mean(time, wave - 0.012, 1e3, cycles=4) == pytest.approx(-0.012, abs=1e-5)


def test_cycle_mean_needs_whole_cycles():
    time, wave = sine(cycles=2)
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, wave, 1e3, cycles=4)
    time, wave = sine()
    wave[3] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, wave, 1e3, cycles=4)


def test_short_record_fails():
    time, wave = sine(cycles=2)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, wave, 1e3, cycles=4)


def test_garbled_record_fails():
    time, wave = sine()
    wave[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, wave, 1e3, cycles=4)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time[::-1], wave, 1e3, cycles=4)


def test_third_harmonic_level():
    time, wave = sine()
    for level_db in (-60, -54):
        third = 0.3 * 10 ** (level_db / 20)
        mixed = wave + 0.01 * np.sin(4 * np.pi * 1e3 * time) + third * np.sin(6 * np.pi * 1e3 * time + 1)
        assert measure.harmonic_db(time, mixed, 1e3, cycles=4, order=3) == pytest.approx(level_db, abs=0.05)


def test_harmonic_of_clean_sine_is_low():
    time, wave = sine()
    assert measure.harmonic_db(time, wave, 1e3, cycles=4, order=3) < -100


def test_harmonic_order_and_garbled_record_fail():
    time, wave = sine()
    with pytest.raises(measure.MeasureError):
        measure.harmonic_db(time, wave, 1e3, cycles=4, order=1)
    wave[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.harmonic_db(time, wave, 1e3, cycles=4, order=3)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_db(time[:100], wave[:100], 1e3, cycles=4, order=3)


# QUAD BENCH

def test_cross_drop_inside_range():
    assert measure.cross_drop(1.8, 0.45, 1.52) == pytest.approx(0.28)
    assert measure.cross_drop(1.62, 0.49, 1.42) == pytest.approx(0.20)


def test_cross_drop_outside_range_fails():
    for gate in (1.85, 0.40, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.cross_drop(1.8, 0.45, gate)


# PEAKS AND SETTLING

def test_peaks_find_both_signs_and_height():
    time, wave = sine(amplitude=0.25, points=40, phase=0.0)
    times, values = measure.peaks(time, wave)
    assert len(times) == 12
    assert np.allclose(values, 0.25, rtol=2e-3)
    assert times[0] == pytest.approx(0.25e-3, abs=2e-6)
    assert times[1] == pytest.approx(0.75e-3, abs=2e-6)


def test_peaks_follow_a_growing_envelope():
    time = np.linspace(0, 10e-3, 4001)
    wave = (1 - np.exp(-time / 2e-3)) * np.sin(2 * np.pi * 1e3 * time)
    times, values = measure.peaks(time, wave)
    assert np.all(np.diff(values) > 0)


def test_settle_time_after_step():
    times = np.arange(1, 41) * 0.5e-3
    values = np.where(times < 5e-3, 0.2, 0.3 * (1 + 0.5 * np.exp(-(times - 5e-3) / 2e-3)))
    settle = measure.settle_time(times, values, 5e-3, 0.5)
    expected = 2e-3 * math.log(0.5 / (10 ** (0.5 / 20) - 1))
    assert settle == pytest.approx(expected, abs=0.6e-3)


def test_settle_time_takes_the_last_excursion():
    times = np.arange(1, 21) * 1e-3
    early = np.array([1.0] * 3 + [1.3] + [1.0] * 8 + [1.2] + [1.0] * 7)
    late = np.array([1.0] * 3 + [1.2] + [1.0] * 16)
    assert measure.settle_time(times, early, 0.0, 0.5) == pytest.approx(14e-3)
    assert measure.settle_time(times, late, 0.0, 0.5) == pytest.approx(5e-3)


def test_settle_time_fails_when_unsettled():
    times = np.arange(1, 11) * 1e-3
    values = np.linspace(1, 2, 10)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, values, 0.0, 0.5)


def test_worst_peak_error_picks_largest_either_side():
    times = np.array([0.1, 0.2, 0.3, 0.4])
    assert measure.worst_peak_error_db(times, [5.0, 0.9, 1.2, 1.0], 0.15, 1.0) == pytest.approx(20 * math.log10(1.2))
    assert measure.worst_peak_error_db(times, [5.0, 1.2, 0.8, 1.0], 0.15, 1.0) == pytest.approx(-20 * math.log10(0.8))
    with pytest.raises(measure.MeasureError):
        measure.worst_peak_error_db(times, [1, 1, 1, 1], 0.5, 1.0)



def test_swing_envelope_ignores_a_moving_offset_of_either_sign():
    time = np.linspace(0, 20e-3, 1001)
    for sign in (1, -1):
        wave = 0.3 * np.sin(2 * np.pi * 1e3 * time) + sign * 0.02 * np.exp(-time / 20e-3)
        centres, swings = measure.swing_envelope(time, wave, 1e3, 2e-3)
        assert centres[0] == pytest.approx(2.5e-3)
        assert np.diff(centres) == pytest.approx(np.full(centres.size - 1, 0.5e-3))
        assert swings == pytest.approx(np.full(swings.size, 0.3), rel=2e-3)


def test_swing_envelope_follows_a_step_and_a_decay():
    time = np.linspace(0, 20e-3, 2001)
    amplitude = np.where(time < 10e-3, 0.02, 0.2 * np.exp(-(time - 10e-3) / 4e-3))
    centres, swings = measure.swing_envelope(time, amplitude * np.sin(2 * np.pi * 1e3 * time), 1e3, 4e-3)
    before = centres < 9.5e-3
    assert swings[before] == pytest.approx(np.full(np.count_nonzero(before), 0.02), rel=2e-3)
    after = centres > 10.5e-3
    crests = np.exp(-0.75e-3 / 4e-3)
    assert swings[after] * np.exp((centres[after] - 10.5e-3) / 4e-3) == pytest.approx(
        np.full(np.count_nonzero(after), 0.2 * (np.exp(-0.25e-3 / 4e-3) + crests) / 2), rel=3e-3)


def test_swing_envelope_fails_on_sparse_short_or_garbled_records():
    time, wave = sine(points=10)
    with pytest.raises(measure.MeasureError):
        measure.swing_envelope(time, wave, 1e3, 0.0)
    time, wave = sine()
    with pytest.raises(measure.MeasureError):
        measure.swing_envelope(time, wave, 1e3, 5.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.swing_envelope(time, wave, 1e3, -1e-3)
    with pytest.raises(measure.MeasureError):
        measure.swing_envelope(time, wave, 0.0, 0.0)
    wave[40] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.swing_envelope(time, wave, 1e3, 0.0)


def envelope(step_time, start_db, slope_db_per_ms, count=400, final=0.2):
    """Peaks every 0.5 ms whose level moves linearly in dB from start_db towards the final value."""
    times = step_time + 0.25e-3 + np.arange(count) * 0.5e-3
    level = start_db + slope_db_per_ms * (times - step_time) * 1e3
    level = np.where(np.sign(level) == np.sign(start_db), level, 0.0)
    return times, final * 10 ** (level / 20)


def test_envelope_entry_falling_from_above():
    times, values = envelope(10e-3, 12.0, -6.0)
    assert measure.envelope_entry(times, values, 10e-3, 0.2, 3.0) == pytest.approx(1.5e-3, abs=1e-9)
    assert measure.envelope_entry(times, values, 10e-3, 0.2, 6.0) == pytest.approx(1.0e-3, abs=1e-9)
    assert measure.envelope_entry(times, values, 9e-3, 0.2, 3.0) == pytest.approx(2.5e-3, abs=1e-9)


def test_envelope_entry_rising_from_below():
    times, values = envelope(0.0, -11.0, 0.1)
    assert measure.envelope_entry(times, values, 0.0, 0.2, 4.0) == pytest.approx(70e-3, abs=1e-9)


def test_envelope_entry_takes_the_last_exit():
    times, values = envelope(0.0, 12.0, -6.0, count=20)
    late = values.copy()
    late[8] = 0.2 * 10 ** (4 / 20)
    assert measure.envelope_entry(times, late, 0.0, 0.2, 3.0) == pytest.approx(4.25e-3 + 0.5e-3 / 4, abs=1e-9)
    early = values.copy()
    early[1] = 0.2 * 10 ** (2 / 20)
    assert measure.envelope_entry(times, early, 0.0, 0.2, 3.0) == pytest.approx(1.5e-3, abs=1e-9)


def test_envelope_entry_already_inside_takes_the_first_peak():
    times, values = envelope(0.0, 2.0, -1.0, count=20)
    assert measure.envelope_entry(times, values, 0.0, 0.2, 3.0) == pytest.approx(0.25e-3)


def test_envelope_entry_fails_unsettled_short_or_garbled():
    times, values = envelope(0.0, -11.0, 0.1, count=142)
    with pytest.raises(measure.MeasureError):
        measure.envelope_entry(times, values, 0.0, 0.2, 4.0)
    times, values = envelope(0.0, 12.0, -6.0, count=20)
    with pytest.raises(measure.MeasureError):
        measure.envelope_entry(times, values, times[-3], 0.2, 3.0)
    for final in (0.0, -0.2, math.nan):
        with pytest.raises(measure.MeasureError):
            measure.envelope_entry(times, values, 0.0, final, 3.0)
    garbled = values.copy()
    garbled[5] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.envelope_entry(times, garbled, 0.0, 0.2, 3.0)
    with pytest.raises(measure.MeasureError):
        measure.envelope_entry(times[::-1], values, 0.0, 0.2, 3.0)
    with pytest.raises(measure.MeasureError):
        measure.envelope_entry(times, values[:-1], 0.0, 0.2, 3.0)


def test_steady_level_is_the_mean_inside_the_window():
    times = np.arange(1, 21) * 0.5e-3
    values = np.where(times < 5e-3, 0.05, 0.2)
    values[-1] = 0.3
    assert measure.steady_level(times, values, 5e-3, 9.6e-3, 0.1) == pytest.approx(0.2)
    assert measure.steady_level(times, values, 0.0, 4.9e-3, 0.1) == pytest.approx(0.05)


def test_steady_level_refuses_a_moving_record_in_either_order():
    times = np.arange(1, 9) * 0.5e-3
    for values in ([1.0] * 7 + [1.2], [1.2] + [1.0] * 7):
        with pytest.raises(measure.MeasureError):
            measure.steady_level(times, values, 0.0, 1.0, 0.5)
        assert measure.steady_level(times, values, 0.0, 1.0, 2.0) == pytest.approx(1.025)


def test_steady_level_fails_on_few_or_bad_peaks():
    times = np.arange(1, 9) * 0.5e-3
    values = np.ones(8)
    with pytest.raises(measure.MeasureError):
        measure.steady_level(times, values, 0.0, 1.2e-3, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.steady_level(times, -values, 0.0, 1.0, 0.5)
    garbled = values.copy()
    garbled[2] = math.inf
    with pytest.raises(measure.MeasureError):
        measure.steady_level(times, garbled, 0.0, 1.0, 0.5)


# START-UP

def test_entry_time_of_exponential():
    time = np.linspace(0, 10e-3, 20001)
    value = 0.8 * (1 - np.exp(-time / 1e-3))
    entered = measure.entry_time(time, value, 0.8, 0.008)
    assert entered == pytest.approx(1e-3 * math.log(100), rel=1e-3)


def test_entry_time_from_above_and_below_a_negative_final():
    time = np.linspace(0, 10e-3, 20001)
    falling = -0.5 + 0.5 * np.exp(-time / 2e-3)
    rising = -0.5 - 0.5 * np.exp(-time / 2e-3)
    for value in (falling, rising):
        assert measure.entry_time(time, value, -0.5, 0.005) == pytest.approx(2e-3 * math.log(100), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.entry_time(time, falling, 0.5, 0.005)


def test_entry_time_takes_the_last_exit():
    time = np.arange(11) * 1e-4
    value = np.array([0.0, 1.0, 1.0, 1.2, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert measure.entry_time(time, value, 1.0, 0.1) == pytest.approx(3.5e-4)
    assert measure.entry_time(time, value, 1.0, 0.3) == pytest.approx(0.7e-4)


def test_entry_time_fails_when_unsettled_or_garbled():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.entry_time(time, time * 1e3, 0.5, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.entry_time(time, np.ones(101), 1.0, 0.01, hold=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.entry_time(time, np.ones(101), 1.0, 0.0)
    value = np.ones(101)
    value[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.entry_time(time, value, 1.0, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.entry_time(time[::-1], np.ones(101), 1.0, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.entry_time(time, np.ones(50), 1.0, 0.01)


def test_slowest_entry_picks_the_slower_record_in_either_order():
    time = np.linspace(0, 10e-3, 20001)
    fast = 0.45 * (1 - np.exp(-time / 0.5e-3))
    slow = 0.7 * (1 - np.exp(-time / 1.5e-3))
    finals = {"fast": 0.45, "slow": 0.7}
    times, slowest = measure.slowest_entry(time, {"fast": fast, "slow": slow}, finals, 0.01)
    assert slowest == "slow"
    assert times["slow"] == pytest.approx(1.5e-3 * math.log(100), rel=1e-3)
    assert times["fast"] == pytest.approx(0.5e-3 * math.log(100), rel=1e-3)
    times, slowest = measure.slowest_entry(time, {"slow": fast, "fast": slow},
                                           {"slow": 0.45, "fast": 0.7}, 0.01)
    assert slowest == "fast"


def test_slowest_entry_fails_on_missing_final():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(measure.MeasureError):
        measure.slowest_entry(time, {"vbn": np.ones(11)}, {"vbp": 1.0}, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.slowest_entry(time, {}, {}, 0.01)


# THRESHOLD

def triode(gate, threshold=0.45, gain=20e-6, theta=0.5):
    overdrive = np.maximum(gate - threshold, 0)
    return gain * overdrive / (1 + theta * overdrive)


def test_linear_threshold_of_a_degraded_triode():
    gate = np.arange(0, 301) * 5e-3
    assert measure.linear_threshold(gate, triode(gate)) == pytest.approx(0.45, abs=1e-3)
    assert measure.linear_threshold(gate, triode(gate, threshold=0.6, gain=40e-6)) == pytest.approx(0.6, abs=1e-3)


def test_linear_threshold_fails_without_a_steepest_point():
    gate = np.arange(0, 301) * 5e-3
    with pytest.raises(measure.MeasureError):
        measure.linear_threshold(gate, triode(gate, theta=0.0) + 1e-6 * gate ** 2)
    with pytest.raises(measure.MeasureError):
        measure.linear_threshold(gate, -triode(gate))
    with pytest.raises(measure.MeasureError):
        measure.linear_threshold(gate[::-1], triode(gate))
    conductance = triode(gate)
    conductance[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.linear_threshold(gate, conductance)


# KNEE

def test_knee_of_a_soft_limiter():
    knee = 0.02

    def compression(amplitude):
        return 0.0 if amplitude < knee else 20 * math.log10(amplitude / knee) * 0.8

    found = measure.find_knee(compression, 1e-3, 1.0, target_db=1.0, steps=20)
    assert found == pytest.approx(knee * 10 ** (1.0 / 0.8 / 20), rel=1e-3)


def test_knee_not_bracketed_fails():
    with pytest.raises(measure.MeasureError):
        measure.find_knee(lambda amplitude: 0.0, 1e-3, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.find_knee(lambda amplitude: 3.0, 1e-3, 1.0)


def test_log_interpolate_between_neighbours_in_any_order():
    points = [(1.0, 10.0), (100.0, 30.0), (10.0, 20.0), (1000.0, 0.0)]
    assert measure.log_interpolate(points, math.sqrt(10)) == pytest.approx(15.0)
    assert measure.log_interpolate(list(reversed(points)), math.sqrt(10)) == pytest.approx(15.0)
    assert measure.log_interpolate(points, 10.0) == pytest.approx(20.0)
    assert measure.log_interpolate(points, 10 ** 2.5) == pytest.approx(15.0)


def test_log_interpolate_fails_outside_or_on_bad_points():
    with pytest.raises(measure.MeasureError):
        measure.log_interpolate([(1.0, 1.0), (2.0, 2.0)], 3.0)
    with pytest.raises(measure.MeasureError):
        measure.log_interpolate([], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.log_interpolate([(0.0, 1.0), (2.0, 2.0)], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.log_interpolate([(1.0, float("nan")), (2.0, 2.0)], 1.5)


# NOISE

def test_white_noise_integrates_to_root_bandwidth():
    frequency = np.logspace(1, 5, 200)
    density = np.full_like(frequency, 50e-9)
    assert measure.integrated_noise(frequency, density, 100, 8e3) == pytest.approx(50e-9 * math.sqrt(7900), rel=1e-3)


def test_flicker_noise_integrates_to_log_ratio():
    frequency = np.logspace(1, 5, 200)
    density = 1e-6 / np.sqrt(frequency)
    assert measure.integrated_noise(frequency, density, 100, 8e3) == pytest.approx(1e-6 * math.sqrt(math.log(80)), rel=1e-3)


def test_noise_band_outside_record_fails():
    frequency = np.logspace(3, 5, 50)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(frequency, np.ones(50), 100, 8e3)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(frequency[::-1], np.ones(50), 2e3, 8e3)


# LOOP

def test_middlebrook_recovers_a_loaded_loop():
    gain, source, load = -50.0, 2e3, 10e3
    tv = -gain + source / load
    ti = load * (1 - gain) / source
    assert measure.middlebrook(tv, ti) == pytest.approx(-gain * load / (load + source))


def one_pole(dc_gain, pole, frequency):
    return dc_gain / (1 + 1j * frequency / pole)


def test_open_loop_of_one_pole_amplifier():
    frequency = np.logspace(1, 8, 141)
    gain, bandwidth = measure.open_loop(frequency, one_pole(1e5, 100.0, frequency))
    assert gain == pytest.approx(20 * math.log10(1e5 / math.sqrt(1 + 100)), abs=0.05)
    assert bandwidth == pytest.approx(1e7, rel=0.01)


def test_open_loop_takes_the_worse_record_in_either_order():
    frequency = np.logspace(1, 8, 141)
    strong = (frequency, one_pole(1e5, 100.0, frequency))
    weak = (frequency, one_pole(3e4, 150.0, frequency))
    for records in ([strong, weak], [weak, strong]):
        gain, bandwidth = measure.worst_open_loop(records)
        assert gain == pytest.approx(20 * math.log10(3e4 / math.sqrt(1 + (1e3 / 150) ** 2)), abs=0.05)
        assert bandwidth == pytest.approx(4.5e6, rel=0.01)


def test_open_loop_rejects_inverted_missing_or_short_records():
    frequency = np.logspace(1, 8, 141)
    with pytest.raises(measure.MeasureError):
        measure.open_loop(frequency, -one_pole(1e5, 100.0, frequency))
    with pytest.raises(measure.MeasureError):
        measure.worst_open_loop([])
    with pytest.raises(measure.MeasureError):
        measure.open_loop(frequency[:40], one_pole(1e5, 100.0, frequency[:40]))
    broken = one_pole(1e5, 100.0, frequency)
    broken[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.open_loop(frequency, broken)


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 8, 2000)
    s = 2j * np.pi * frequency
    loop = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e6)))
    crossing, margin = measure.phase_margin(frequency, loop)
    expected_crossing = 7.86e5
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(crossing / 1e6)), abs=0.3)


def _crossings(frequency, loop):
    above = np.abs(loop) > 1
    changes = np.flatnonzero(above[:-1] != above[1:])
    return frequency[changes], 180 + np.degrees(np.unwrap(np.angle(loop)))[changes]


def test_phase_margin_takes_the_worst_of_several_crossings():
    # A dip below unity near 1 kHz and a bump back above it give three crossings.
    frequency = np.logspace(0, 8, 4000)
    s = 2j * np.pi * frequency
    lead = (1 + s / (2 * np.pi * 5e3)) ** 2 / (1 + s / (2 * np.pi * 1e5)) ** 2
    # the last crossing, near 170 kHz with two poles above it, has the smallest margin
    late = 1e3 / (1 + s / (2 * np.pi)) * lead / (1 + s / (2 * np.pi * 2e5)) ** 2
    where, margins = _crossings(frequency, late)
    assert len(where) == 3 and np.argmin(margins) == 2
    crossing, margin = measure.phase_margin(frequency, late)
    assert crossing == pytest.approx(where[2], rel=0.01)
    assert margin == pytest.approx(margins[2], abs=0.5)
    # a record drawn by hand: the first crossing (near 32 Hz) has 30 degrees, the last 80
    decades = np.linspace(0, 6, 601)
    frequency = 10 ** decades
    gain_db = np.interp(decades, [0, 3, 4, 6], [20, -20, 10, -30])
    phase = np.interp(decades, [0, 1, 3, 4, 6], [0, -150, -150, -100, -100])
    early = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    where, margins = _crossings(frequency, early)
    assert len(where) == 3 and np.argmin(margins) == 0
    crossing, margin = measure.phase_margin(frequency, early)
    assert crossing == pytest.approx(10 ** 1.5, rel=0.01)
    assert margin == pytest.approx(30, abs=0.5)


def test_phase_margin_reads_a_late_bump_by_its_distance_from_180_degrees():
    # After the first crossing (60 degrees) the phase turns a whole turn and a bump rises
    # above one near 1 MHz: at -380 degrees it is 160 degrees from -540, at -520 only 20.
    decades = np.linspace(0, 7, 701)
    frequency = 10 ** decades
    gain_db = np.interp(decades, [0, 2, 5, 6, 7], [40, 0, -40, 6, -30])
    for bump_phase, expected in ((-380, 160), (-520, 20)):
        phase = np.interp(decades, [0, 2, 5, 6, 7], [0, -120, -200, bump_phase, bump_phase])
        loop = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
        crossing, margin = measure.phase_margin(frequency, loop)
        worst = min(60, expected)
        assert margin == pytest.approx(worst, abs=1)
        assert (crossing > 1e5) == (expected < 60)


def test_phase_margin_rejects_positive_feedback_and_missing_crossing():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -10 / (1 + 1j * frequency / 10))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(50, 10 + 0j))



def test_crossing_margin_reads_a_loop_negative_at_dc():
    # Two poles at 1 Hz, one of them in the right half plane in the second case, and a zero at
    # 20 kHz: the margin is that of the crossover, whatever the sign far below it.
    frequency = np.logspace(-1, 7, 1601)
    s = 2j * np.pi * frequency
    pole, zero, scale = 2 * np.pi, 2 * np.pi * 20e3, (2 * np.pi * 30e3) ** 2
    for unstable in (pole, -pole):
        loop = scale * (1 + s / zero) / ((s + pole) * (s + unstable))
        assert (loop[0].real > 0) == (unstable > 0)
        crossing, margin = measure.crossing_margin(frequency, loop)
        assert crossing == pytest.approx(48.65e3, rel=0.02)
        assert margin == pytest.approx(math.degrees(math.atan(crossing / 20e3)), abs=0.5)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop)


def test_crossing_margin_takes_the_worst_crossing_in_either_order():
    decades = np.linspace(0, 7, 701)
    frequency = 10 ** decades
    gain_db = np.interp(decades, [0, 2, 5, 6, 7], [40, 0, -40, 6, -30])
    for first, bump, expected in ((-150, -380, 30), (-120, -520, 20)):
        phase = np.interp(decades, [0, 2, 5, 6, 7], [-170, first, -200, bump, bump])
        loop = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
        crossing, margin = measure.crossing_margin(frequency, loop)
        assert margin == pytest.approx(expected, abs=1)
        assert (crossing > 1e5) == (expected == 20)


def test_crossing_margin_refuses_a_loop_without_gain_or_crossing():
    frequency = np.logspace(0, 3, 50)
    with pytest.raises(measure.MeasureError):
        measure.crossing_margin(frequency, 0.5 / (1 + 1j * frequency / 10))
    with pytest.raises(measure.MeasureError):
        measure.crossing_margin(frequency, np.full(50, -10 + 0j))
    broken = 10 / (1 + 1j * frequency / 10)
    broken[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossing_margin(frequency, broken)


# RINGING

def step_response(zeta, frequency=30e3, start=20e-6, stop=400e-6, spike=0.0):
    """Output of a second-order band-pass loop for a step at start: a damped sine, with a short spike."""
    time = np.linspace(0, stop, 8001)
    after = np.clip(time - start, 0, None)
    natural = 2 * np.pi * frequency
    damped = natural * math.sqrt(1 - zeta ** 2)
    wave = np.exp(-zeta * natural * after) * np.sin(damped * after) * 1e-3
    wave += spike * np.exp(-after / 0.3e-6) * (time >= start)
    return time, wave


@pytest.mark.parametrize("zeta", [0.1, 0.23, 0.4])
def test_ringing_recovers_the_damping_of_a_second_order_loop(zeta):
    time, wave = step_response(zeta)
    damping, lobes = measure.ringing(time, wave, 20e-6, 1e-6)
    assert damping == pytest.approx(zeta, abs=0.01)
    assert lobes >= 4


def test_ringing_of_a_growing_record_is_negative():
    time, wave = step_response(-0.05, stop=200e-6)
    damping, _ = measure.ringing(time, wave, 20e-6, 1e-6)
    assert damping == pytest.approx(-0.05, abs=0.01)


def test_ringing_under_the_floor_gives_a_lower_bound():
    # At 0.8 each lobe is 1.5 % of the one before, so after the undershoot the next peak lies under
    # a 1e-6 floor and the bound comes from the undershoot alone.
    time, wave = step_response(0.8)
    undershoot = -wave.min()
    damping, lobes = measure.ringing(time, wave, 20e-6, 1e-6)
    decrement = math.log(undershoot / 1e-6)
    assert lobes == 2
    assert damping == pytest.approx(decrement / math.sqrt(math.pi ** 2 + decrement ** 2), rel=1e-6)
    assert damping < 0.8
    damping, lobes = measure.ringing(time, wave, 20e-6, undershoot * 1.01)
    decrement = math.log(wave.max() / (undershoot * 1.01))
    assert lobes == 1
    assert damping == pytest.approx(decrement / math.sqrt(math.pi ** 2 + decrement ** 2), rel=1e-6)


def test_ringing_ignores_jitter_about_zero():
    time, wave = step_response(0.23)
    jitter = 3e-7 * np.sin(2 * np.pi * 2e6 * time)
    damping, lobes = measure.ringing(time, wave + jitter, 20e-6, 1e-6)
    assert damping == pytest.approx(0.23, abs=0.01)


@pytest.mark.parametrize("start, floor", [(20e-6, 0.0), (20e-6, math.nan), (399.99e-6, 1e-6), (20e-6, 1.0)])
def test_ringing_refuses_a_bad_floor_a_short_or_a_quiet_record(start, floor):
    time, wave = step_response(0.23)
    with pytest.raises(measure.MeasureError):
        measure.ringing(time, wave, start, floor)


# READING

def test_read_table(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(out)\n 0 1\n 1 2\n 2 3\n")
    table = measure.read_table(path, ["time", "v(out)"])
    assert list(table["v(out)"]) == [1, 2, 3]


def test_read_table_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.dat", ["time"])
    path = tmp_path / "wave.dat"
    path.write_text(" time v(out)\n 0 1\n 1 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "v(out)"])
    path.write_text(" time v(out)\n 0 1\n 1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "v(in)"])
