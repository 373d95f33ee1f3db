import math

import numpy as np
from scipy import interpolate, optimize

BOLTZMANN = 1.380649e-23
NOISE_BAND_HZ = (100.0, 8e3)
TONE_HZ = 1e3
ATTACK_DB = 3.0                  # ANSI S3.22 attack and release tolerances
RELEASE_DB = 4.0
STEP_UP_DB = 12.0                # release stimulus about the knee, 35 dB in all
STEP_DOWN_DB = -23.0
CURRENT_FLOOR_A = 1e-21          # below any follower current the bench resolves

NODES = ("inp", "inn", "sump", "sumn", "outp", "outn")
GROUPS = ("fixed_p_s", "cross_p_s", "fixed_n_s", "cross_n_s")
# Fixed devices run INP to SUMP and INN to SUMN in MRC1, OUTN to SUMP and OUTP to SUMN in MRC2.
CONNECTIONS = {
    "mrc1": {"fixed_p_s": ("inp", "sump"), "cross_p_s": ("inp", "sumn"),
             "fixed_n_s": ("inn", "sumn"), "cross_n_s": ("inn", "sump")},
    "mrc2": {"fixed_p_s": ("outp", "sumn"), "cross_p_s": ("outp", "sump"),
             "fixed_n_s": ("outn", "sump"), "cross_n_s": ("outn", "sumn")},
}


class ModelError(ValueError):
    pass


# CHECKED INPUT

def field(table, key):
    try:
        return table[key]
    except (KeyError, TypeError):
        raise ModelError(f"parameter {key} is missing") from None


def number(table, key, positive=False):
    try:
        value = float(field(table, key))
    except (TypeError, ValueError):
        raise ModelError(f"parameter {key} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"parameter {key} is {value}")
    if positive and value <= 0:
        raise ModelError(f"parameter {key} must be positive, is {value:g}")
    return value


def series(table, key, increasing=False, least=2):
    try:
        values = np.asarray(field(table, key), dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {key} is not a table of numbers") from None
    if values.ndim != 1 or values.size < least:
        raise ModelError(f"parameter {key} needs at least {least} values")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"parameter {key} holds NaN or infinity")
    if increasing and not np.all(np.diff(values) > 0):
        raise ModelError(f"parameter {key} is not strictly increasing")
    return values


def lookup(axis, values, at, name):
    at = np.asarray(at, dtype=float)
    margin = 1e-6 * (axis[-1] - axis[0])
    if np.any(at < axis[0] - margin) or np.any(at > axis[-1] + margin):
        raise ModelError(f"{name} {np.min(at):.4g} to {np.max(at):.4g} lies outside the table "
                         f"({axis[0]:.4g} to {axis[-1]:.4g})")
    return np.interp(at, axis, values)


# QUADS

class Quad:
    """Conductances of one Czarnul quad's device groups at VDS = 0 against its cross-gate voltage.

    The table is interpolated rather than fitted, because it carries the lvt devices'
    mobility reduction and their subthreshold tail as the kit models them."""

    def __init__(self, table):
        self.gates = series(table, "gate_v", increasing=True, least=4)
        self.curves = {}
        for group in GROUPS:
            values = series(table, group, least=self.gates.size)
            if values.size != self.gates.size:
                raise ModelError(f"parameter {group} has {values.size} values for {self.gates.size} gates")
            # An off cross device reads some tens of pS either side of zero at 1 kHz (its channel
            # and overlap capacitances), so small negative values are taken as zero.
            if np.any(values < -1e-4 * np.max(np.abs(values))):
                raise ModelError(f"parameter {group} holds a negative conductance")
            self.curves[group] = interpolate.PchipInterpolator(self.gates, np.maximum(values, 0.0))

    def groups(self, gate):
        lookup(self.gates, self.gates, gate, "cross-gate voltage")
        return {group: float(curve(gate)) for group, curve in self.curves.items()}

    def halves(self, gate):
        group = self.groups(gate)
        return (group["fixed_p_s"] - group["cross_n_s"], group["fixed_n_s"] - group["cross_p_s"])

    def conductance(self, gate):
        return sum(self.halves(gate)) / 2

    def load(self, gate):
        group = self.groups(gate)
        return sum(group.values()) / 2

    def excess(self, gate):
        return excess_factor(self.load(gate), self.conductance(gate))

    def imbalance_pct(self, gate):
        positive, negative = self.halves(gate)
        return 200 * (positive - negative) / (positive + negative)


def excess_factor(load, conductance):
    """r = (g_A + g_B) / (g_A - g_B)."""
    if conductance <= 0:
        raise ModelError(f"quad conductance {conductance:.3g} S is not positive")
    return load / conductance


# GAIN LAW

def source_impedance(frequency, ohms, farads):
    if frequency <= 0:
        return complex(ohms)
    return complex(ohms, -1 / (2 * math.pi * frequency * farads))


def pair_law_gain(k_ratio, x):
    """A = (K1/K2) (1 + x) / (1 - x) for linear quads."""
    if not -1 < x < 1:
        raise ModelError(f"x = {x:.3g} lies outside (-1, 1)")
    return k_ratio * (1 + x) / (1 - x)


def steering(v1, v2, supply):
    """x and D of the gain control pair from its two load voltages."""
    drop = supply - (v1 + v2) / 2
    if drop <= 0:
        raise ModelError(f"V1 and V2 sit above VDD (D = {drop:.3g} V)")
    return (v2 - v1) / (2 * drop), drop


def network(input_groups, feedback_groups, ota_gain, impedance):
    """Nodal matrix of the closed loop. Rows are the KCL of INP, INN, SUMP and SUMN, then the OTA
    (v_od = a (v_SUMP - v_SUMN + v_n)) and the output common mode held at zero."""
    if impedance == 0:
        raise ModelError("the source impedance must not be zero")
    matrix = np.zeros((6, 6), dtype=complex)
    index = {node: position for position, node in enumerate(NODES)}
    for name, groups in (("mrc1", input_groups), ("mrc2", feedback_groups)):
        for group, (first, second) in CONNECTIONS[name].items():
            conductance = field(groups, group)
            for row, column in ((first, second), (second, first)):
                if index[row] < 4:
                    matrix[index[row], index[row]] += conductance
                    matrix[index[row], index[column]] -= conductance
    matrix[0, 0] += 1 / impedance
    matrix[1, 1] += 1 / impedance
    matrix[4, 4], matrix[4, 5], matrix[4, 2], matrix[4, 3] = 1, -1, -ota_gain, ota_gain
    matrix[5, 4], matrix[5, 5] = 1, 1
    return matrix


def differential_output(matrix, excitation):
    try:
        solution = np.linalg.solve(matrix, np.asarray(excitation, dtype=complex))
    except np.linalg.LinAlgError:
        raise ModelError("the closed-loop network is singular") from None
    return solution[4] - solution[5]


def closed_loop_gain(input_groups, feedback_groups, ota_gain, impedance):
    """v_od over the differential source voltage, half of it on each side."""
    matrix = network(input_groups, feedback_groups, ota_gain, impedance)
    excitation = np.zeros(6, dtype=complex)
    excitation[0], excitation[1] = 0.5 / impedance, -0.5 / impedance
    return differential_output(matrix, excitation)


def output_noise_psd(input_groups, feedback_groups, ota_gain, impedance, source_ohms, temperature_k,
                     ota_density):
    """Output noise power density (V^2/Hz) from the quads, the source resistors and the OTA."""
    matrix = network(input_groups, feedback_groups, ota_gain, impedance)
    thermal = 4 * BOLTZMANN * temperature_k
    index = {node: position for position, node in enumerate(NODES)}
    total = 0.0
    for name, groups in (("mrc1", input_groups), ("mrc2", feedback_groups)):
        for group, (first, second) in CONNECTIONS[name].items():
            excitation = np.zeros(6, dtype=complex)
            for node, sign in ((first, 1), (second, -1)):
                if index[node] < 4:
                    excitation[index[node]] = sign
            total += thermal * field(groups, group) * abs(differential_output(matrix, excitation)) ** 2
    for side in (0, 1):
        excitation = np.zeros(6, dtype=complex)
        excitation[side] = 1 / impedance
        total += thermal * source_ohms * abs(differential_output(matrix, excitation)) ** 2
    excitation = np.zeros(6, dtype=complex)
    excitation[4] = ota_gain
    total += ota_density ** 2 * abs(differential_output(matrix, excitation)) ** 2
    return total


def integrate_band(frequency, power, low, high):
    """Square root of the integral of a power density over [low, high], trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.size < 2 or frequency[0] > low or frequency[-1] < high:
        raise ModelError("the noise record does not cover the band")
    if not np.all(np.isfinite(power)) or np.any(power < 0):
        raise ModelError("the noise record holds a negative, NaN or infinite density")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(power, 1e-40))))
    return math.sqrt(float(np.trapezoid(values, points)))


# ENVELOPE

def envelope_rate(charge_current, release_current, hold_capacitance):
    """C_E dENV/dt = I_follower - I_REL."""
    return (charge_current - release_current) / hold_capacitance


class PeakDetector:
    def __init__(self, table):
        self.hold = number(table, "hold_f", positive=True)
        self.knees = series(table, "knee_v", increasing=True)
        self.replicas = series(table, "replica_v", least=self.knees.size)
        self.reference_knee = 0.25
        self.reference_threshold = number(table, "threshold_v")
        self.bleed_axis = series(table, "bleed_env_v", increasing=True, least=8)
        self.bleed = series(table, "bleed_a", least=self.bleed_axis.size)
        self.gate = series(table, "e_v", least=self.bleed_axis.size)
        if self.bleed.size != self.bleed_axis.size or self.gate.size != self.bleed_axis.size:
            raise ModelError("bleed and E tables differ in length from their ENV axis")
        self.follower_levels = series(table, "follower_env_v", increasing=True)
        self.follower_gates = series(table, "follower_gate_v", increasing=True, least=8)
        currents = np.asarray(field(table, "follower_a"), dtype=float)
        if currents.shape != (self.follower_levels.size, self.follower_gates.size):
            raise ModelError(f"follower table is {currents.shape}, expected "
                             f"{(self.follower_levels.size, self.follower_gates.size)}")
        if not np.all(np.isfinite(currents)):
            raise ModelError("follower table holds NaN or infinity")
        self.attack = float(np.min(currents[:, -1]))
        if self.attack <= 0:
            raise ModelError("the followers never conduct")
        self.log_current = np.log(np.maximum(currents, CURRENT_FLOOR_A))
        self.gate_step = (self.follower_gates[-1] - self.follower_gates[0]) / (self.follower_gates.size - 1)

    def threshold(self, knee):
        return float(lookup(self.knees, self.replicas, knee, "VTH"))

    def release_current(self, envelope):
        return lookup(self.bleed_axis, self.bleed, envelope, "ENV")

    def envelope_gate(self, envelope, knee=0.25):
        """E against ENV; the envelope amplifier sees ENV - VTHR, so another VTH shifts the table."""
        shift = self.threshold(knee) - self.reference_threshold
        shifted = np.clip(np.asarray(envelope, dtype=float) - shift, self.bleed_axis[0], self.bleed_axis[-1])
        return np.interp(shifted, self.bleed_axis, self.gate)

    def follower(self, gate, envelope):
        """One follower's current at gate voltage (outputs) against ENV, interpolated in log current."""
        gate = np.clip(np.asarray(gate, dtype=float), self.follower_gates[0], self.follower_gates[-1])
        level = np.clip(envelope, self.follower_levels[0], self.follower_levels[-1])
        upper = int(np.clip(np.searchsorted(self.follower_levels, level), 1, self.follower_levels.size - 1))
        weight = (level - self.follower_levels[upper - 1]) / (self.follower_levels[upper] - self.follower_levels[upper - 1])
        low = np.interp(gate, self.follower_gates, self.log_current[upper - 1])
        high = np.interp(gate, self.follower_gates, self.log_current[upper])
        current = np.exp(low + weight * (high - low))
        return np.where(current > 10 * CURRENT_FLOOR_A, current, 0.0)

    def charge(self, outputs_p, outputs_n, envelope):
        """Both followers share the attack limit, so their sum is capped at I_ATT."""
        return np.minimum(self.follower(outputs_p, envelope) + self.follower(outputs_n, envelope), self.attack)


# GAIN CONTROL

class GainControl:
    def __init__(self, table):
        self.controls = series(table, "vc_v", increasing=True, least=4)
        self.first = series(table, "v1_v", least=self.controls.size)
        self.second = series(table, "v2_v", least=self.controls.size)
        self.envelopes = series(table, "limit_env_v", increasing=True, least=4)
        self.limit_first = series(table, "limit_v1_v", least=self.envelopes.size)
        self.limit_second = series(table, "limit_v2_v", least=self.envelopes.size)
        self.rest = number(table, "rest_env_v")
        for values, axis in ((self.first, self.controls), (self.second, self.controls),
                             (self.limit_first, self.envelopes), (self.limit_second, self.envelopes)):
            if values.size != axis.size:
                raise ModelError("gain control tables differ in length from their axes")

    def gates(self, control):
        return (float(lookup(self.controls, self.first, control, "VC")),
                float(lookup(self.controls, self.second, control, "VC")))

    def limited_gates(self, envelope):
        """V1 and V2 at maximum volume with ENV held at envelope (VTH = 0.25 V); beyond the table
        the pair has fully steered, so the ends hold."""
        envelope = min(max(envelope, self.envelopes[0]), self.envelopes[-1])
        return (float(np.interp(envelope, self.envelopes, self.limit_first)),
                float(np.interp(envelope, self.envelopes, self.limit_second)))


# WHOLE AMPLIFIER

class Model:
    def __init__(self, parameters):
        self.parameters = parameters
        self.supply = number(parameters, "vdd_v", positive=True)
        self.common = number(parameters, "vcm_v", positive=True)
        self.temperature = number(parameters, "temperature_c") + 273.15
        self.source_ohms = number(parameters, "source_ohms", positive=True)
        self.coupling = number(parameters, "coupling_f", positive=True)
        quads = field(parameters, "quads")
        gates = field(quads, "gate_v")
        self.input_quad = Quad(dict(field(quads, "mrc1"), gate_v=gates))
        self.feedback_quad = Quad(dict(field(quads, "mrc2"), gate_v=gates))
        self.control = GainControl(field(parameters, "gain_control"))
        self.detector = PeakDetector(field(parameters, "peak_detector"))
        ota = field(parameters, "ota")
        self.ota_gates = series(ota, "v2_v")
        order = np.argsort(self.ota_gates)
        self.ota_gates = self.ota_gates[order]
        if not np.all(np.diff(self.ota_gates) > 0):
            raise ModelError("parameter v2_v of the OTA repeats a gate voltage")
        real = series(ota, "gain_re", least=self.ota_gates.size)[order]
        imaginary = series(ota, "gain_im", least=self.ota_gates.size)[order]
        self.ota_gains = real + 1j * imaginary
        self.response_frequency = series(ota, "response_frequency_hz", increasing=True, least=4)
        self.response = (series(ota, "response_re", least=self.response_frequency.size)
                         + 1j * series(ota, "response_im", least=self.response_frequency.size))
        if self.response.size != self.response_frequency.size:
            raise ModelError("the OTA response differs in length from its frequency axis")
        self.noise_frequency = series(ota, "noise_frequency_hz", increasing=True, least=8)
        self.noise_density = series(ota, "noise_v_per_rthz", least=self.noise_frequency.size)
        if np.any(self.noise_density <= 0):
            raise ModelError("the OTA noise density must be positive")
        self.pair_sigma = number(field(parameters, "mismatch"), "pair_sigma_v", positive=True)
        swing = field(parameters, "output_swing")
        self.upper = number(swing, "upper_v", positive=True)
        self.lower = number(swing, "lower_v", positive=True)
        if self.common + self.upper > self.supply or self.lower > self.common:
            raise ModelError(f"output swing of +{self.upper:.3g} V and -{self.lower:.3g} V about "
                             f"{self.common:.3g} V leaves the supply")

    # volume and gates
    def volume_control(self, volume):
        return self.supply * (0.5 + volume / 6)

    def ota_gain(self, feedback_gate, frequency=TONE_HZ):
        """a at 1 kHz interpolated in V2, scaled to other frequencies by the maximum-volume response."""
        gate = np.clip(feedback_gate, self.ota_gates[0], self.ota_gates[-1])
        gain = complex(np.interp(gate, self.ota_gates, self.ota_gains.real),
                       np.interp(gate, self.ota_gates, self.ota_gains.imag))
        if frequency == TONE_HZ:
            return gain
        return gain * self.response_at(frequency) / self.response_at(TONE_HZ)

    def response_at(self, frequency):
        logarithm = np.log(self.response_frequency)
        frequency = math.log(lookup(self.response_frequency, self.response_frequency, frequency, "frequency"))
        return complex(np.interp(frequency, logarithm, self.response.real),
                       np.interp(frequency, logarithm, self.response.imag))

    def gain_at_gates(self, first, second, frequency=TONE_HZ):
        impedance = source_impedance(frequency, self.source_ohms, self.coupling)
        return closed_loop_gain(self.input_quad.groups(first), self.feedback_quad.groups(second),
                                self.ota_gain(second, frequency), impedance)

    def volume_gates(self, volume):
        return self.control.gates(self.volume_control(volume))

    def gain_db(self, volume, frequency=TONE_HZ):
        return 20 * math.log10(abs(self.gain_at_gates(*self.volume_gates(volume), frequency)))

    def noise_gain(self, volume):
        first, second = self.volume_gates(volume)
        return ((self.input_quad.load(first) + self.feedback_quad.load(second))
                / self.input_quad.conductance(first))

    def feedback_factor(self, volume):
        first, second = self.volume_gates(volume)
        return (self.feedback_quad.conductance(second)
                / (self.input_quad.load(first) + self.feedback_quad.load(second)))

    # noise and offset
    def band(self):
        low, high = NOISE_BAND_HZ
        inside = self.noise_frequency[(self.noise_frequency > low) & (self.noise_frequency < high)]
        return np.concatenate(([low], inside, [high]))

    def ota_density(self, frequency):
        return float(np.exp(np.interp(math.log(frequency), np.log(self.noise_frequency), np.log(self.noise_density))))

    def noise_at_gates(self, first, second):
        """Input-referred and output noise (Vrms, 100 Hz to 8 kHz) at the given gate voltages."""
        frequencies = self.band()
        output, referred = [], []
        for frequency in frequencies:
            impedance = source_impedance(frequency, self.source_ohms, self.coupling)
            groups = (self.input_quad.groups(first), self.feedback_quad.groups(second))
            ota = self.ota_gain(second, frequency)
            power = output_noise_psd(*groups, ota, impedance, self.source_ohms, self.temperature,
                                     self.ota_density(frequency))
            output.append(power)
            referred.append(power / abs(closed_loop_gain(*groups, ota, impedance)) ** 2)
        low, high = NOISE_BAND_HZ
        return integrate_band(frequencies, referred, low, high), integrate_band(frequencies, output, low, high)

    def input_noise(self, volume=1.0):
        return self.noise_at_gates(*self.volume_gates(volume))[0]

    def offset_sigma(self, volume):
        """Input-referred offset sigma with the input DC-coupled through R_S, as in the offset bench.

        The quads carry no DC current while inputs, summing nodes and outputs share one common mode,
        so their half-to-half mismatch adds nothing here; only the OTA's offset is referred."""
        first, second = self.volume_gates(volume)
        groups = (self.input_quad.groups(first), self.feedback_quad.groups(second))
        loop = abs(self.ota_gain(second))
        matrix = network(*groups, loop, complex(self.source_ohms))
        excitation = np.zeros(6, dtype=complex)
        excitation[4] = loop
        output = abs(differential_output(matrix, excitation))
        gain = abs(closed_loop_gain(*groups, loop, complex(self.source_ohms)))
        return self.pair_sigma * output / gain

    # limiting
    def limited_gain(self, envelope, knee=0.25):
        """The envelope amplifier sees ENV - VTHR, so another VTH shifts the ENV axis."""
        shift = self.detector.threshold(knee) - self.detector.reference_threshold
        return abs(self.gain_at_gates(*self.control.limited_gates(envelope - shift)))

    def gain_table(self, knee=0.25):
        axis = self.detector.bleed_axis
        return axis, np.array([self.limited_gain(envelope, knee) for envelope in axis])

    def maximum_gain(self):
        return abs(self.gain_at_gates(*self.volume_gates(1.0)))

    def sides(self, wave):
        """Both outputs' excursions from the common mode for an unlimited per-side wave."""
        return min(max(wave, -self.lower), self.upper), min(max(-wave, -self.lower), self.upper)

    def output_peak(self, unlimited):
        """Differential output peak for an unlimited differential peak, each side held at its limit."""
        half = np.asarray(unlimited, dtype=float) / 2
        return np.minimum(half, self.upper) + np.minimum(half, self.lower)

    def knee_input(self, knee=0.25):
        """Differential input peak at which the unlimited per-side output peak equals VTH."""
        return 2 * knee / self.maximum_gain()


class Uniform:
    """Linear interpolation on an evenly spaced axis, for scalar calls inside the ODE loop."""

    def __init__(self, axis, values):
        axis = np.asarray(axis, dtype=float)
        self.start, self.step = float(axis[0]), float((axis[-1] - axis[0]) / (axis.size - 1))
        if not np.allclose(np.diff(axis), self.step, rtol=1e-3, atol=1e-9):
            raise ModelError("an ODE table axis is not evenly spaced")
        self.values = [float(value) for value in values]
        self.last = len(self.values) - 1

    def __call__(self, at):
        position = (at - self.start) / self.step
        if position <= 0:
            return self.values[0]
        if position >= self.last:
            return self.values[-1]
        index = int(position)
        fraction = position - index
        return self.values[index] + fraction * (self.values[index + 1] - self.values[index])


class Envelope:
    """The limiting loop at maximum volume: ENV drives E, E steers V1 and V2, and the gain sets the
    output peaks that the followers rectify."""

    LEVEL_STEP = 0.002           # V, ENV grid of the resampled follower table

    def __init__(self, model, knee=0.25):
        self.model = model
        self.detector = detector = model.detector
        self.knee = knee
        self.axis, self.gains = model.gain_table(knee)
        self.gain = Uniform(self.axis, self.gains)
        self.release = Uniform(detector.bleed_axis, detector.bleed)
        levels = detector.follower_levels
        grid = np.arange(levels[0], levels[-1] + self.LEVEL_STEP / 2, self.LEVEL_STEP)
        rows = np.array([[np.interp(level, levels, detector.log_current[:, column])
                          for column in range(detector.follower_gates.size)] for level in grid])
        self.level_start, self.level_last = float(grid[0]), grid.size - 1
        self.gate_start, self.gate_step = float(detector.follower_gates[0]), detector.gate_step
        self.gate_last = detector.follower_gates.size - 1
        self.rows = [[float(value) for value in row] for row in rows]
        self.floor = math.log(10 * CURRENT_FLOOR_A)

    def follower(self, gate, envelope):
        level = min(max((envelope - self.level_start) / self.LEVEL_STEP, 0.0), self.level_last - 1e-9)
        column = min(max((gate - self.gate_start) / self.gate_step, 0.0), self.gate_last - 1e-9)
        row, index = int(level), int(column)
        across, along = level - row, column - index
        low, high = self.rows[row], self.rows[row + 1]
        below = low[index] + along * (low[index + 1] - low[index])
        above = high[index] + along * (high[index + 1] - high[index])
        logarithm = below + across * (above - below)
        return math.exp(logarithm) if logarithm > self.floor else 0.0

    def swing(self, envelope, amplitude):
        """Half the differential output peak, with each side held at its measured limit."""
        return float(self.model.output_peak(self.gain(envelope) * amplitude)) / 2

    def charge(self, wave, envelope):
        positive, negative = self.model.sides(wave)
        common = self.model.common
        return min(self.follower(common + positive, envelope) + self.follower(common + negative, envelope),
                   self.detector.attack)

    def average_current(self, envelope, amplitude, points=256):
        phase = 2 * math.pi * (np.arange(points) + 0.5) / points
        waves = self.gain(envelope) * amplitude / 2 * np.sin(phase)
        charge = [self.charge(float(wave), envelope) for wave in waves]
        return float(np.mean(charge)) - self.release(envelope)

    def steady(self, amplitude):
        """ENV where the followers' mean current equals the bleed."""
        low, high = float(self.axis[1]), float(self.axis[-1])
        at_low, at_high = self.average_current(low, amplitude), self.average_current(high, amplitude)
        if at_low <= 0:
            raise ModelError(f"ENV would settle below {low:.3f} V, the bottom of the bleed table")
        if at_high >= 0:
            raise ModelError(f"ENV would settle above {high:.3f} V, the top of the bleed table")
        return optimize.brentq(lambda envelope: self.average_current(envelope, amplitude), low, high,
                               xtol=1e-6, maxiter=200)

    def run(self, amplitudes, durations, start_amplitude, step=5e-6):
        """Integrate the ENV ODE over tone segments; returns time, input amplitude, ENV and gain."""
        if len(amplitudes) != len(durations) or not durations:
            raise ModelError("one amplitude is needed for every segment")
        envelope = self.steady(start_amplitude)
        hold = self.detector.hold
        omega = 2 * math.pi * TONE_HZ
        times, levels, envelopes = [0.0], [amplitudes[0]], [envelope]
        time = 0.0
        for amplitude, duration in zip(amplitudes, durations):
            for _ in range(int(round(duration / step))):
                wave = self.gain(envelope) * amplitude / 2 * math.sin(omega * time)
                charge = self.charge(wave, envelope)
                envelope += step * envelope_rate(charge, self.release(envelope), hold)
                time += step
                times.append(time)
                levels.append(amplitude)
                envelopes.append(envelope)
        envelopes = np.array(envelopes)
        gains = np.array([self.gain(value) for value in envelopes])
        return np.array(times), np.array(levels), envelopes, gains


def settling_time(times, levels_db, start, stop, tolerance_db):
    """Time from start until the level stays within tolerance of its value at stop."""
    times = np.asarray(times, dtype=float)
    levels_db = np.asarray(levels_db, dtype=float)
    if times.shape != levels_db.shape or times.size < 3 or not np.all(np.diff(times) > 0):
        raise ModelError("level record is short, ragged or not in time order")
    if not np.all(np.isfinite(levels_db)):
        raise ModelError("level record holds NaN or infinity")
    if not times[0] <= start < stop <= times[-1]:
        raise ModelError("the segment lies outside the record")
    # The level at stop belongs to the next segment, so the final value is the last point before it.
    inside = (times >= start) & (times < stop)
    segment_times, segment = times[inside], levels_db[inside]
    if segment.size < 3:
        raise ModelError("too few points in the segment")
    final = float(segment[-1])
    outside = np.abs(segment - final) > tolerance_db
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == segment.size - 1:
        raise ModelError("the level never settles within the segment")
    # Interpolate the crossing of the tolerance band between the last point out and the next one in.
    before, after = segment[last] - final, segment[last + 1] - final
    bound = math.copysign(tolerance_db, before)
    fraction = (before - bound) / (before - after)
    return float(segment_times[last] + fraction * (segment_times[last + 1] - segment_times[last]) - start)


def release_stimulus(knee_input, before=20e-3, high=100e-3, after=0.5):
    low = knee_input * 10 ** (STEP_DOWN_DB / 20)
    up = knee_input * 10 ** (STEP_UP_DB / 20)
    return [low, up, low], [before, high, after]


def release_run(parameters, vth=0.25, step=5e-6):
    model = parameters if isinstance(parameters, Model) else Model(parameters)
    envelope = Envelope(model, vth)
    amplitudes, durations = release_stimulus(model.knee_input(vth))
    times, levels, envelopes, gains = envelope.run(amplitudes, durations, amplitudes[0], step)
    return times, levels, envelopes, gains, durations


def attack_release(parameters, vth=0.25):
    """ANSI S3.22 attack and release times (s) of the model at maximum volume."""
    model = parameters if isinstance(parameters, Model) else Model(parameters)
    times, levels, _, gains, durations = release_run(model, vth)
    output_db = 20 * np.log10(model.output_peak(gains * levels))
    up, down = durations[0], durations[0] + durations[1]
    attack = settling_time(times, output_db, up, down, ATTACK_DB)
    release = settling_time(times, output_db, down, times[-1], RELEASE_DB)
    return attack, release


def rest_envelope(detector, common):
    """ENV with no signal: both followers at the output common mode carry the bleed between them."""
    def balance(envelope):
        return 2 * float(detector.follower(common, envelope)) - float(detector.release_current(envelope))

    low, high = detector.follower_levels[0], detector.follower_levels[-1]
    if not balance(low) > 0 > balance(high):
        raise ModelError(f"the resting ENV lies outside the follower table ({low:.3f} to {high:.3f} V)")
    return optimize.brentq(balance, low, high, xtol=1e-6, maxiter=200)


# RECORDS

def steady_point(envelope, amplitude, noise=False):
    """Limited steady state of a 1 kHz tone of differential peak amplitude at maximum volume."""
    model = envelope.model
    level = envelope.steady(amplitude)
    output = 2 * envelope.swing(level, amplitude)
    point = {"env_v": level, "gain": output / amplitude, "output_peak_v": output}
    if noise:
        shift = model.detector.threshold(envelope.knee) - model.detector.reference_threshold
        point["output_noise_v"] = model.noise_at_gates(*model.control.limited_gates(level - shift))[1]
    return point


def transfer_record(parameters, levels_dbv, vth=0.25, noise=False):
    """Steady limiting transfer against differential input rms (dBV) at maximum volume."""
    model = parameters if isinstance(parameters, Model) else Model(parameters)
    envelope = Envelope(model, vth)
    rows = []
    for level in levels_dbv:
        amplitude = math.sqrt(2) * 10 ** (level / 20)
        point = steady_point(envelope, amplitude, noise)
        row = {"input_dbv": level, "output_dbv": 20 * math.log10(point["output_peak_v"] / math.sqrt(2)),
               "gain_db": 20 * math.log10(point["gain"])}
        if noise:
            row["snr_db"] = row["output_dbv"] - 20 * math.log10(point["output_noise_v"])
        rows.append(row)
    return rows
