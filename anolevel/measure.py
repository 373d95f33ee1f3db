"""Measurements on ngspice results: spectra, peaks, settling, start-up, knee, noise and loop margin."""
import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    """A record that cannot give the figure asked for."""


# READING

def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}: empty file")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: ragged or short table")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinity in the table")
    return {name: data[:, header.index(name)] for name in names}


def _checked_record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal 1-D records of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("record holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


# SPECTRUM

def harmonics(time, value, frequency, cycles, count=10, points_per_cycle=256):
    """Amplitudes of the fundamental and its harmonics over the last whole cycles of a record."""
    time, value = _checked_record(time, value)
    span = cycles / frequency
    if cycles < 1 or time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {cycles} cycles")
    if count * 2 >= points_per_cycle:
        raise MeasureError("too few points per cycle for the harmonics asked")
    samples = int(cycles * points_per_cycle)
    grid = time[-1] - span + np.arange(samples) * (span / samples)
    window = np.interp(grid, time, value)
    spectrum = np.fft.rfft(window) / samples * 2
    return np.abs(spectrum[[cycles * order for order in range(1, count + 1)]])


def harmonic_db(time, value, frequency, cycles, order):
    """Level of one harmonic in dB of the fundamental."""
    if order < 2:
        raise MeasureError(f"harmonic order {order} is not above the fundamental")
    levels = harmonics(time, value, frequency, cycles, order)
    if levels[0] <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(max(levels[-1], 1e-30) / levels[0])


def cycle_mean(time, value, frequency, cycles, points_per_cycle=256):
    """Mean of a record over its last whole cycles."""
    time, value = _checked_record(time, value)
    span = cycles / frequency
    if cycles < 1 or time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {cycles} cycles")
    samples = int(cycles * points_per_cycle)
    grid = time[-1] - span + np.arange(samples) * (span / samples)
    return float(np.mean(np.interp(grid, time, value)))


def thd_db(time, value, frequency, cycles, count=10):
    """Total harmonic distortion, harmonics 2 to count, in dB of the fundamental."""
    levels = harmonics(time, value, frequency, cycles, count)
    if levels[0] <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(math.sqrt(np.sum(levels[1:] ** 2)) / levels[0])


# QUAD BENCH

def cross_drop(supply, common, gate):
    """VDD minus the cross-gate level, which must lie between VCM and VDD."""
    levels = np.array([supply, common, gate], dtype=float)
    if not np.all(np.isfinite(levels)):
        raise MeasureError("gate levels hold NaN or infinity")
    if not 0 < supply - gate < supply - common:
        raise MeasureError(f"cross gate {gate:.3f} V is not between VCM {common:.3f} V and VDD {supply:.3f} V")
    return supply - gate


# PEAKS AND SETTLING

def peaks(time, value, start=None, floor=0.0):
    """Times and magnitudes of the positive and negative peaks above floor, vertex-interpolated."""
    time, value = _checked_record(time, value)
    found = []
    for sign in (1.0, -1.0):
        wave = sign * value
        middle = np.flatnonzero((wave[1:-1] > wave[:-2]) & (wave[1:-1] >= wave[2:]) & (wave[1:-1] > floor)) + 1
        for index in middle:
            t1, y1 = time[index], wave[index]
            left, right = time[index - 1] - t1, time[index + 1] - t1
            slope_left = (wave[index - 1] - y1) / left
            slope_right = (wave[index + 1] - y1) / right
            curve = (slope_left - slope_right) / (left - right)
            if curve < 0:
                tilt = slope_left - curve * left
                offset = min(max(-tilt / (2 * curve), left), right)
                found.append((t1 + offset, y1 + tilt * offset + curve * offset * offset))
            else:
                found.append((t1, y1))
    found.sort()
    result = np.array(found).reshape(-1, 2)
    if start is not None:
        result = result[result[:, 0] >= start]
    if result.shape[0] == 0:
        raise MeasureError("no peak in the record")
    return result[:, 0], result[:, 1]


def settle_time(peak_times, peak_values, step_time, tolerance_db, hold=6):
    """Time after step_time until every later peak lies within tolerance_db of the last one.

    At least hold peaks must lie in the settled stretch, so a record that ends while still moving fails.
    """
    peak_times = np.asarray(peak_times, dtype=float)
    peak_values = np.asarray(peak_values, dtype=float)
    after = peak_times > step_time
    if np.count_nonzero(after) < 3:
        raise MeasureError("fewer than three peaks after the step")
    times, values = peak_times[after], peak_values[after]
    if np.any(values <= 0):
        raise MeasureError("peak magnitudes must be positive")
    error = np.abs(20 * np.log10(values / values[-1]))
    outside = np.flatnonzero(error > tolerance_db)
    if outside.size == 0:
        return times[0] - step_time
    if outside[-1] >= len(times) - hold:
        raise MeasureError("still unsettled at the end of the record")
    return times[outside[-1] + 1] - step_time


def worst_peak_error_db(peak_times, peak_values, start, final):
    """Largest departure in dB of any peak at or after start from the final amplitude."""
    peak_times = np.asarray(peak_times, dtype=float)
    peak_values = np.asarray(peak_values, dtype=float)
    chosen = peak_values[peak_times >= start]
    if chosen.size == 0:
        raise MeasureError("no peak after the start time")
    if final <= 0 or np.any(chosen <= 0):
        raise MeasureError("amplitudes must be positive")
    return float(np.max(np.abs(20 * np.log10(chosen / final))))


def _vertex(time, wave, index):
    """Height of a parabola through a sample and its neighbours, kept within one sample either side."""
    if index == 0 or index == time.size - 1:
        return wave[index]
    t1, y1 = time[index], wave[index]
    left, right = time[index - 1] - t1, time[index + 1] - t1
    slope_left = (wave[index - 1] - y1) / left
    slope_right = (wave[index + 1] - y1) / right
    curve = (slope_left - slope_right) / (left - right)
    if curve >= 0:
        return y1
    tilt = slope_left - curve * left
    offset = min(max(-tilt / (2 * curve), left), right)
    return y1 + tilt * offset + curve * offset * offset


def swing_envelope(time, value, frequency, start, stop=None, least_points=16):
    """Half the peak-to-peak swing in windows of one period stepped by half a period from start.

    Each window holds one crest of either sign when start lies on a zero crossing of the tone, so a
    slowly moving offset drops out. The windows' centre times are returned with the swings.
    """
    time, value = _checked_record(time, value)
    if not frequency > 0:
        raise MeasureError("a positive frequency is needed")
    period = 1 / frequency
    stop = time[-1] if stop is None else min(stop, time[-1])
    if start < time[0] or stop - start < period * (1 - 1e-9):
        raise MeasureError(f"{start:.4g} to {stop:.4g} s does not hold one period inside the record")
    count = int(math.floor((stop - start) / (period / 2) + 1e-6)) - 1
    centres, swings = [], []
    for number in range(count):
        low = start + number * period / 2
        inside = np.flatnonzero((time >= low) & (time <= low + period))
        if inside.size < least_points:
            raise MeasureError(f"{inside.size} points in the period from {low:.4g} s, {least_points} needed")
        top = _vertex(time, value, inside[np.argmax(value[inside])])
        bottom = -_vertex(time, -value, inside[np.argmin(value[inside])])
        centres.append(low + period / 2)
        swings.append((top - bottom) / 2)
    return np.array(centres), np.array(swings)


def _checked_peaks(peak_times, peak_values):
    peak_times = np.asarray(peak_times, dtype=float)
    peak_values = np.asarray(peak_values, dtype=float)
    if peak_times.ndim != 1 or peak_times.shape != peak_values.shape:
        raise MeasureError("peak times and values must be equal 1-D records")
    if not (np.all(np.isfinite(peak_times)) and np.all(np.isfinite(peak_values))):
        raise MeasureError("peak record holds NaN or infinity")
    if np.any(np.diff(peak_times) <= 0):
        raise MeasureError("peak times must rise strictly")
    return peak_times, peak_values


def steady_level(peak_times, peak_values, start, stop, tolerance_db, least=4):
    """Mean peak magnitude between start and stop, refused unless every peak there lies within tolerance_db of it."""
    peak_times, peak_values = _checked_peaks(peak_times, peak_values)
    chosen = peak_values[(peak_times >= start) & (peak_times <= stop)]
    if chosen.size < least:
        raise MeasureError(f"{chosen.size} peaks between {start:.4g} and {stop:.4g} s, {least} needed")
    if np.any(chosen <= 0):
        raise MeasureError("peak magnitudes must be positive")
    level = float(np.mean(chosen))
    spread = float(np.max(np.abs(20 * np.log10(chosen / level))))
    if spread > tolerance_db:
        raise MeasureError(f"peaks spread {spread:.3g} dB about their mean, more than {tolerance_db:g} dB: not steady")
    return level


def envelope_entry(peak_times, peak_values, step_time, final, tolerance_db, hold=4):
    """Time after step_time from which every later peak lies within tolerance_db of final.

    The entry is interpolated in dB between the last peak outside the band and the next one. If the
    first peak after the step is already inside, its own time is taken. At least hold peaks must lie
    inside the band at the end, so a record that stops before the envelope has settled fails.
    """
    peak_times, peak_values = _checked_peaks(peak_times, peak_values)
    if not (math.isfinite(final) and final > 0 and tolerance_db > 0):
        raise MeasureError("a positive final value and tolerance are needed")
    after = peak_times > step_time
    times, values = peak_times[after], peak_values[after]
    if times.size < hold + 1:
        raise MeasureError(f"{times.size} peaks after the step, {hold + 1} needed")
    if np.any(values <= 0):
        raise MeasureError("peak magnitudes must be positive")
    error = np.abs(20 * np.log10(values / final))
    outside = np.flatnonzero(error > tolerance_db)
    if outside.size == 0:
        return float(times[0] - step_time)
    last = outside[-1]
    if last >= times.size - hold:
        raise MeasureError(f"envelope is {error[-1]:.3g} dB from its final value near the end of the record")
    share = (error[last] - tolerance_db) / (error[last] - error[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - step_time)


# START-UP

def entry_time(time, value, final, tolerance, hold=0.0):
    """Time from which a record stays within final +- tolerance to its end.

    The entry is interpolated on the last crossing into the band. At least hold seconds of the record
    must lie inside the band, so a record that ends while still moving fails.
    """
    time, value = _checked_record(time, value)
    if not (math.isfinite(final) and math.isfinite(tolerance)) or tolerance <= 0:
        raise MeasureError("final value and a positive tolerance are needed")
    error = np.abs(value - final)
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        entered = time[0]
    else:
        last = outside[-1]
        if last == time.size - 1:
            raise MeasureError(f"record ends {error[-1]:.3g} away from {final:.4g}, outside +-{tolerance:.3g}")
        share = (error[last] - tolerance) / (error[last] - error[last + 1])
        entered = time[last] + share * (time[last + 1] - time[last])
    if time[-1] - entered < hold:
        raise MeasureError(f"record holds only {time[-1] - entered:.3g} s inside the band, {hold:.3g} s asked")
    return float(entered)


def slowest_entry(time, records, finals, fraction, hold=0.0):
    """Entry time of each named record into a band of fraction times its final value, and the slowest name."""
    if not records or set(records) != set(finals):
        raise MeasureError("each record needs exactly one final value")
    times = {}
    for name, value in records.items():
        final = finals[name]
        try:
            times[name] = entry_time(time, value, final, abs(final) * fraction, hold)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    slowest = max(times, key=times.get)
    return times, slowest


# THRESHOLD

def linear_threshold(gate, conductance):
    """Threshold by linear extrapolation of a triode conductance from its steepest point."""
    gate, conductance = _checked_record(gate, conductance)
    slope = np.gradient(conductance, gate)
    steepest = int(np.argmax(slope))
    if slope[steepest] <= 0:
        raise MeasureError("the conductance never rises")
    if steepest in (0, gate.size - 1):
        raise MeasureError("the steepest point lies at an end of the sweep")
    return float(gate[steepest] - conductance[steepest] / slope[steepest])


# KNEE

def find_knee(compression_db, low, high, target_db=1.0, steps=8):
    """Input amplitude where compression_db(amplitude) reaches target_db, by bisection in log amplitude."""
    if not 0 < low < high:
        raise MeasureError("the knee search needs 0 < low < high")
    at_low, at_high = compression_db(low), compression_db(high)
    if not at_low < target_db < at_high:
        raise MeasureError(f"knee not bracketed: {at_low:.2f} dB at {low:.4g}, {at_high:.2f} dB at {high:.4g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if compression_db(middle) < target_db:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def log_interpolate(points, at):
    """Value at an abscissa, interpolated linearly in log abscissa between the nearest points on either side."""
    points = sorted((float(x), float(y)) for x, y in points)
    if any(x <= 0 or not (math.isfinite(x) and math.isfinite(y)) for x, y in points):
        raise MeasureError("points must have positive abscissae and finite values")
    below = [point for point in points if point[0] <= at]
    above = [point for point in points if point[0] >= at]
    if not below or not above:
        raise MeasureError(f"{at:.4g} is not bracketed by the points")
    (x1, y1), (x2, y2) = below[-1], above[0]
    if x1 == x2:
        return y1
    share = math.log(at / x1) / math.log(x2 / x1)
    return y1 + share * (y2 - y1)


# NOISE

def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density must be equal 1-D records")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise record holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("frequency must rise and density must not be negative")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"record {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return math.sqrt(np.trapezoid(power, grid))


# LOOP

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def _checked_response(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != response.shape:
        raise MeasureError("frequency and response must be equal 1-D records")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("response record holds NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rise")
    return frequency, response


def level_db(frequency, response, at):
    """Magnitude in dB of a response at one frequency, interpolated in log frequency."""
    frequency, response = _checked_response(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the record")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("response has a zero magnitude")
    return float(np.interp(math.log(at), np.log(frequency), 20 * np.log10(magnitude)))


def open_loop(frequency, response, at=1e3, single_pole=1e5):
    """Gain in dB at a frequency, and the gain-bandwidth product read at a frequency in the one-pole stretch."""
    frequency, response = _checked_response(frequency, response)
    if response[0].real <= 0:
        raise MeasureError("open-loop gain is not positive at low frequency")
    bandwidth = 10 ** (level_db(frequency, response, single_pole) / 20) * single_pole
    return level_db(frequency, response, at), bandwidth


def worst_open_loop(records):
    """Lowest gain and lowest gain-bandwidth product over several (frequency, response) records."""
    figures = [open_loop(frequency, response) for frequency, response in records]
    if not figures:
        raise MeasureError("no open-loop record")
    return min(gain for gain, _ in figures), min(bandwidth for _, bandwidth in figures)


def _distance_from_odd_half_turn(degrees):
    """Distance in degrees of a phase from the nearest odd multiple of 180 degrees."""
    return 180 - abs((degrees + 180) % 360 - 180)


def _unity_crossings(frequency, loop_gain):
    """Each unity crossing of a loop gain above one at its low end, as (frequency, unwrapped phase),
    interpolated in log frequency and log magnitude, with the mask of points above one and the phase."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above one")
    above = magnitude > 1
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size == 0:
        raise MeasureError("no unity-gain crossing in the record")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossings = []
    for index in changes + 1:
        share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
        crossing = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
        crossings.append((crossing, phase[index - 1] + share * (phase[index] - phase[index - 1])))
    return crossings, above, phase


def phase_margin(frequency, loop_gain):
    """Crossover frequency and phase margin in degrees of a loop gain positive at low frequency.

    The first unity crossing gives the usual margin, 180 degrees plus the phase unwrapped from
    low frequency. A loop gain can rise above one again after it (a bump above the first fall);
    there the phase may have turned by whole turns, so each later crossing, and each point above
    one after the first crossing, counts by its distance from the nearest odd multiple of
    180 degrees. The crossing or point with the smallest margin is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != loop_gain.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("bad loop-gain record")
    if loop_gain[0].real <= 0 and abs(loop_gain[0]) > 1:
        raise MeasureError("loop gain is not positive at low frequency: the feedback is not negative")
    crossings, above, phase = _unity_crossings(frequency, loop_gain)
    worst = None
    for number, (crossing, crossing_phase) in enumerate(crossings):
        margin = 180 + crossing_phase if number == 0 else _distance_from_odd_half_turn(crossing_phase)
        if worst is None or margin < worst[1]:
            worst = (crossing, margin)
    first = int(np.flatnonzero(above[:-1] != above[1:])[0]) + 1
    for index in np.flatnonzero(above[first:]) + first:
        if _distance_from_odd_half_turn(phase[index]) < worst[1]:
            worst = (frequency[index], _distance_from_odd_half_turn(phase[index]))
    return worst


def crossing_margin(frequency, loop_gain):
    """Worst crossover frequency and phase margin in degrees over every unity crossing of a loop gain.

    Each crossing counts by the distance of its phase from the nearest odd multiple of 180 degrees,
    so the sign of the loop gain at low frequency does not matter. It reads a loop that is opened
    where the rest of the path regenerates at DC, whose return ratio is negative far below the
    crossover although the closed loop is stable.
    """
    frequency, loop_gain = _checked_response(frequency, loop_gain)
    if np.any(np.abs(loop_gain) <= 0):
        raise MeasureError("loop gain has a zero magnitude")
    crossings, _, _ = _unity_crossings(frequency, loop_gain)
    crossing, crossing_phase = min(crossings, key=lambda item: _distance_from_odd_half_turn(item[1]))
    return crossing, _distance_from_odd_half_turn(crossing_phase)


# RINGING

def ringing(time, value, start, floor):
    """Damping ratio of a record that rings about zero after start, and the number of lobes that gave it.

    The record after start splits into lobes of alternate sign, each lasting until the value passes
    floor on the other side, so jitter about zero starts no lobe. The first lobe is the disturbance's
    own response. The peaks of the later lobes fall by a decrement d a half cycle, read from a straight
    line through their logarithms, and the damping is d / sqrt(pi^2 + d^2), that of a second-order
    loop; a growing record gives a negative one. When fewer than two later lobes pass the floor, the
    next peak lies under it, and the damping at which it would just reach the floor is returned, a
    lower bound.
    """
    time, value = _checked_record(time, value)
    if not (math.isfinite(floor) and floor > 0):
        raise MeasureError("a positive floor is needed")
    after = time >= start
    if np.count_nonzero(after) < 3:
        raise MeasureError(f"fewer than three points after {start:.4g} s")
    lobes = []
    for sample in value[after]:
        if abs(sample) <= floor:
            continue
        sign = 1 if sample > 0 else -1
        if not lobes or lobes[-1][0] != sign:
            lobes.append([sign, abs(sample)])
        else:
            lobes[-1][1] = max(lobes[-1][1], abs(sample))
    if not lobes:
        raise MeasureError(f"the record never passes the floor of {floor:.3g} after {start:.4g} s")
    peaks = np.array([peak for _, peak in lobes[1:]])
    if peaks.size >= 2:
        decrement = -np.polyfit(np.arange(peaks.size), np.log(peaks), 1)[0]
    else:
        decrement = math.log(lobes[-1][1] / floor)
    return decrement / math.sqrt(math.pi ** 2 + decrement ** 2), len(lobes)
