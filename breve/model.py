# Loop model

import dataclasses
import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg
from scipy.signal import windows

from breve import extract

BAND_HZ = 2e3
# Coherent on bin 9 of 8,192 codes and bin 72 of 65,536, so that the second and third
# harmonics (1,125 and 1,687.5 Hz) lie in band
TONE_HZ = 562.5
LEVELS = (-1, 0, 1)


@dataclass
class LoopParameters:
    g1: float
    g2: float
    a1: float
    a2: float
    gbw1_hz: float
    gbw2_hz: float
    w1: float
    w2: float
    tau_adder_s: float
    dac_plus_v: float
    dac_minus_v: float
    vth_v: float
    offset_high_v: float
    offset_low_v: float
    delay_latch_s: float
    delay_driver_s: float
    delay_rhp_zero_s: float
    charge_error_plus_s: float
    charge_error_minus_s: float
    edge_slope_s: float
    edge_skew_s: float
    noise_white_v2_hz: float
    noise_flicker_v2_hz: float
    noise_flicker_exponent: float
    x1_limit_v: float
    x2_limit_v: float
    fs_hz: float = 512e3
    full_scale_v: float = 0.5

    @classmethod
    def from_dict(cls, values):
        fields = {}
        for field in dataclasses.fields(cls):
            if field.name not in values:
                if field.default is not dataclasses.MISSING:
                    fields[field.name] = field.default
                    continue
                raise ValueError(f"loop parameter {field.name} is missing")
            value = float(values[field.name])
            if not math.isfinite(value):
                raise ValueError(f"loop parameter {field.name} is {value}")
            fields[field.name] = value
        unknown = set(values) - {field.name for field in dataclasses.fields(cls)}
        if unknown:
            raise ValueError(f"unknown loop parameters: {', '.join(sorted(unknown))}")
        return cls(**fields)

    def to_dict(self):
        return dataclasses.asdict(self)

    @property
    def period_s(self):
        return 1.0 / self.fs_hz

    @property
    def dac_delay_s(self):
        return self.delay_latch_s + self.delay_driver_s + self.delay_rhp_zero_s

    @property
    def loop_delay_s(self):
        return self.dac_delay_s + self.tau_adder_s


# Continuous-time loop filter
# State z = (x1i, x1, x2i, x2, y): each integrator is a leaky integrator (finite DC gain)
# followed by the lag of its loop's unity-gain frequency, and y is the adder output with
# its pole. Inputs are the differential input and the DAC level, both in volts:
#   dx1i/dt = (g1/T) (vin - vdac) - (g1/T) x1i / a1
#   dx1/dt  = 2 pi gbw1 (x1i - x1)
#   dx2i/dt = (g2/T) x1 - (g2/T) x2i / a2
#   dx2/dt  = 2 pi gbw2 (x2i - x2)
#   dy/dt   = (w1 x1 + w2 x2 - y) / tau_adder

def state_matrices(params):
    period = params.period_s
    omega1 = params.g1 / period
    omega2 = params.g2 / period
    band1 = 2.0 * math.pi * params.gbw1_hz
    band2 = 2.0 * math.pi * params.gbw2_hz
    adder = 1.0 / params.tau_adder_s

    a = np.array([
        [-omega1 / params.a1, 0.0, 0.0, 0.0, 0.0],
        [band1, -band1, 0.0, 0.0, 0.0],
        [0.0, omega2, -omega2 / params.a2, 0.0, 0.0],
        [0.0, 0.0, band2, -band2, 0.0],
        [0.0, adder * params.w1, 0.0, adder * params.w2, -adder],
    ])
    b = np.array([
        [omega1, -omega1],
        [0.0, 0.0],
        [0.0, 0.0],
        [0.0, 0.0],
        [0.0, 0.0],
    ])
    return a, b


def hold_step(a, b, duration):
    """Exact step of dz/dt = A z + B w over `duration` with w held."""
    states, inputs = b.shape
    block = np.zeros((states + inputs, states + inputs))
    block[:states, :states] = a * duration
    block[:states, states:] = b * duration
    exponential = linalg.expm(block)
    return exponential[:states, :states], exponential[:states, states:]


def clock_steps(params):
    """Exact steps over the loop delay and over the rest of the clock period."""
    a, b = state_matrices(params)
    early = hold_step(a, b, params.dac_delay_s)
    late = hold_step(a, b, params.period_s - params.dac_delay_s)
    return early, late


def code_map(params):
    """One clock as z[n+1] = clock z[n] + current d[n] + previous d[n-1], d in codes."""
    (early_state, early_input), (late_state, late_input) = clock_steps(params)
    step = _dac_column(params)
    return (late_state @ early_state,
            late_input[:, 1] * step,
            late_state @ early_input[:, 1] * step)


def dac_level(params, code):
    return {1: params.dac_plus_v, 0: 0.0, -1: params.dac_minus_v}[code]


# Quantizer
# H decides y > +vth and L decides y > -vth, each with its own offset. H without L
# maps to zero, as the sequencer does.

def _code(high, low):
    if high and low:
        return 1
    if not high and not low:
        return -1
    return 0


def quantize(params, y):
    return _code(y > params.vth_v + params.offset_high_v, y > -params.vth_v + params.offset_low_v)


# DAC edge time
# A DAC control moves when its comparator has decided, later for a small overdrive and
# later for a rising than a falling control. Against its time at the reference overdrive,
# where the loop delay is measured, a toggle moves by
#   dt = edge_slope ln(V_ref / max(|y - V_th|, V_min)) +/- edge_skew / 2
# and the old DAC level is held for dt longer, so x1i gains omega1 (new level - old level) dt.
EDGE_REFERENCE_V = 10e-3
EDGE_FLOOR_V = 10e-6


def edge_delay(params, overdrive, rising):
    overdrive = max(abs(overdrive), EDGE_FLOOR_V)
    skew = 0.5 * params.edge_skew_s if rising else -0.5 * params.edge_skew_s
    return params.edge_slope_s * math.log(EDGE_REFERENCE_V / overdrive) + skew


def _level(params, high, low):
    return dac_level(params, _code(high, low))


# Input-referred noise
# Thermal and flicker density from .noise, drawn as one seeded sequence of clock-period
# means. A per-clock mean of continuous noise of one-sided density S has variance S fs / 2.

def noise_sequence(params, count, rng):
    length = 1 << max(1, int(math.ceil(math.log2(count))))
    frequency = np.fft.rfftfreq(length, d=params.period_s)
    density = np.zeros_like(frequency)
    density[1:] = (params.noise_white_v2_hz
                   + params.noise_flicker_v2_hz / frequency[1:] ** params.noise_flicker_exponent)
    scale = np.sqrt(density * params.fs_hz * length / 2.0)
    spectrum = scale * (rng.standard_normal(frequency.size)
                        + 1j * rng.standard_normal(frequency.size)) / math.sqrt(2.0)
    spectrum[-1] = scale[-1] * rng.standard_normal()
    return np.fft.irfft(spectrum, n=length)[:count]


# Time-domain loop
# Each clock: the comparators decide on y at the edge, the old DAC level holds for the
# loop delay, the new one for the rest of the period. The charge error of a pulse is
# added when a unit turns on, so it follows every transition into a nonzero code.

def simulate(params, input_v, seed=1, noise=True, initial=None):
    input_v = np.asarray(input_v, dtype=float)
    count = input_v.size
    period = params.period_s
    if not 0.0 < params.dac_delay_s < period:
        raise ValueError(f"DAC delay {params.dac_delay_s * 1e9:.1f} ns lies outside the clock period")

    (early_state, early_input), (late_state, late_input) = clock_steps(params)

    rng = np.random.default_rng(seed)
    drive = input_v + (noise_sequence(params, count, rng) if noise else 0.0)

    omega1 = params.g1 / period
    charge = {1: params.charge_error_plus_s, -1: params.charge_error_minus_s}
    limits = np.array([params.x1_limit_v, params.x1_limit_v,
                       params.x2_limit_v, params.x2_limit_v, np.inf])

    threshold_high = params.vth_v + params.offset_high_v
    threshold_low = -params.vth_v + params.offset_low_v

    state = np.zeros(5) if initial is None else np.array(initial, dtype=float)
    codes = np.zeros(count, dtype=int)
    trace = np.zeros((count, 5))
    previous = 0
    high_before, low_before = False, True
    for index in range(count):
        y = state[4]
        high, low = y > threshold_high, y > threshold_low
        code = _code(high, low)
        codes[index] = code
        trace[index] = state

        state = early_state @ state + early_input @ (drive[index], dac_level(params, previous))
        if code != previous and code != 0:
            state[0] -= omega1 * dac_level(params, code) * charge[code]

        # Move each toggled DAC control by its own edge delay
        if high != high_before:
            step = _level(params, high, low_before) - _level(params, high_before, low_before)
            state[0] += omega1 * step * edge_delay(params, y - threshold_high, high)
        if low != low_before:
            step = _level(params, high, low) - _level(params, high, low_before)
            state[0] += omega1 * step * edge_delay(params, y - threshold_low, low)
        high_before, low_before = high, low
        state = late_state @ state + late_input @ (drive[index], dac_level(params, code))
        np.clip(state, -limits, limits, out=state)
        previous = code

    return {"codes": codes, "x1": trace[:, 1], "x2": trace[:, 3], "y": trace[:, 4]}


# Inputs

def sine_input(params, level_dbfs, codes, frequency_hz=TONE_HZ):
    """Per-clock means of a sine of the given level."""
    amplitude = params.full_scale_v * 10.0 ** (level_dbfs / 20.0)
    omega = 2.0 * math.pi * frequency_hz
    period = params.period_s
    start = np.arange(codes) * period
    mean = (np.cos(omega * start) - np.cos(omega * (start + period))) / (omega * period)
    return amplitude * mean


def _settle(codes):
    # Drop the first codes, in which the loop leaves its reset state.
    return max(256, codes // 64)


def sine_run(params, level_dbfs=-3.0, codes=65536, seed=1, noise=True, frequency_hz=TONE_HZ,
             initial=None):
    skip = _settle(codes)
    drive = sine_input(params, level_dbfs, codes + skip, frequency_hz)
    run = simulate(params, drive, seed=seed, noise=noise, initial=initial)
    return {name: values[skip:] for name, values in run.items()}


# Figures

def sndr_db(params, level_dbfs=-3.0, codes=65536, seed=1, noise=True):
    run = sine_run(params, level_dbfs, codes, seed, noise)
    return extract.sndr_db(run["codes"], fs=params.fs_hz, band=BAND_HZ)


def output_spectrum(params, level_dbfs=-3.0, codes=65536, seed=1):
    """Frequency and PSD of the codes in dBFS per bin, with the window's power taken out."""
    run = sine_run(params, level_dbfs, codes, seed)
    window = windows.kaiser(codes, 18.0, sym=False)
    spectrum = np.abs(np.fft.rfft(run["codes"] * window)) ** 2
    full_scale = (np.sum(window) / 2.0) ** 2
    frequency = np.fft.rfftfreq(codes, d=params.period_s)
    return frequency, 10.0 * np.log10(np.maximum(spectrum / full_scale, 1e-30))


def sndr_sweep(params, levels_dbfs, codes=16384, seed=1):
    return [sndr_db(params, level, codes, seed) for level in levels_dbfs]


def spectrum_figures(params, level_dbfs=-3.0, codes=65536, seed=1, noise=True, initial=None):
    """SNDR, tone level and both harmonics of one sine run."""
    run = sine_run(params, level_dbfs, codes, seed, noise, initial=initial)
    return extract.spectrum_figures(run["codes"], fs=params.fs_hz, band=BAND_HZ)


def noiseless_spread(params, level_dbfs=-3.0, codes=8192, runs=10):
    """Spectrum figures of noiseless runs whose integrators start a few millivolts apart.

    A noiseless loop's SNDR moves by 1 to 2 dB from one record to the next, so a single
    transistor record is compared against the spread of these runs.
    """
    rng = np.random.default_rng(1)
    results = []
    for _ in range(runs):
        initial = np.zeros(5)
        initial[[0, 2]] = rng.uniform(-5e-3, 5e-3, size=2)
        results.append(spectrum_figures(params, level_dbfs, codes, noise=False, initial=initial))
    return results


def _inside_limits(params, level_dbfs, codes, seed, frequency_hz):
    run = sine_run(params, level_dbfs, codes, seed, frequency_hz=frequency_hz)
    return (np.max(np.abs(run["x1"])) < params.x1_limit_v
            and np.max(np.abs(run["x2"])) < params.x2_limit_v)


def msa_dbfs(params, codes=8192, seed=1, frequency_hz=TONE_HZ, highest_dbfs=1.0):
    """Highest input level at which neither integrator reaches its swing limit, or None."""
    def stable(level):
        return _inside_limits(params, level, codes, seed, frequency_hz)

    # Rise in 0.5 dB steps from -6 dBFS, or fall in 1 dB steps when -6 dBFS overloads
    if stable(-6.0):
        level = -6.0
        while level < highest_dbfs and stable(level + 0.5):
            level += 0.5
        return level
    for level in np.arange(-7.0, -30.5, -1.0):
        if stable(level):
            return float(level)
    return None


def dc_mean(params, input_fs, codes=256, release_clocks=16, seed=1):
    """Triangular-weighted mean of the codes after VALID, from integrators released at zero."""
    level = input_fs * params.full_scale_v * np.ones(release_clocks + codes)
    run = simulate(params, level, seed=seed)
    return extract.triangular_mean(run["codes"][release_clocks:])


# Linear loop
# The quantizer is taken as a gain of one code per 2 vth of y. G(z) maps codes to y at the
# sampling instants, with the DAC pulse delayed by the loop delay; H(s) maps the input.

def quantizer_gain(params):
    return 1.0 / (2.0 * params.vth_v)


def _dac_column(params):
    # The DAC's full-scale step, taken as the mean of the two outer levels.
    return 0.5 * (params.dac_plus_v - params.dac_minus_v)


def transfer_functions(params, frequency_hz):
    a, b = state_matrices(params)
    period = params.period_s

    # Code-to-y loop, with the previous code held for the delay
    clock_state, current_code, previous_code = code_map(params)
    output = np.zeros(5)
    output[4] = 1.0
    identity = np.eye(5)

    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    loop = np.zeros(frequency_hz.size, dtype=complex)
    filter_input = np.zeros(frequency_hz.size, dtype=complex)
    for index, frequency in enumerate(frequency_hz):
        z = np.exp(2j * math.pi * frequency * period)
        resolvent = np.linalg.solve(z * identity - clock_state,
                                    current_code + previous_code / z)
        loop[index] = output @ resolvent
        filter_input[index] = output @ np.linalg.solve(
            2j * math.pi * frequency * identity - a, b[:, 0])

    gain = quantizer_gain(params)
    ntf = 1.0 / (1.0 - gain * loop)
    stf = gain * filter_input * ntf * params.full_scale_v
    return stf, ntf


def stf_peak(params, points=400):
    """Largest STF magnitude in dB above its DC value, and its frequency."""
    frequency = np.logspace(0.0, math.log10(params.fs_hz / 2.0), points)
    stf, _ = transfer_functions(params, frequency)
    magnitude = np.abs(stf)
    index = int(np.argmax(magnitude))
    return 20.0 * math.log10(float(magnitude[index]) / abs(stf[0])), float(frequency[index])


def stf_peak_db(params, points=400):
    return stf_peak(params, points)[0]


# Out-of-band tones are searched up to 6 dB above full scale, twice the input pins' range
OUT_OF_BAND_HIGHEST_DBFS = 6.0


def out_of_band_limit_dbfs(params, codes=8192, seed=1):
    """Largest tone at the STF peak that the loop takes with both integrators inside their
    swing limits, by the same search as the maximum stable amplitude."""
    _, frequency = stf_peak(params)
    return msa_dbfs(params, codes, seed, frequency_hz=frequency,
                    highest_dbfs=OUT_OF_BAND_HIGHEST_DBFS)


def ntf_peak_db(params, points=400):
    frequency = np.linspace(params.fs_hz / 8.0, params.fs_hz / 2.0, points)
    _, ntf = transfer_functions(params, frequency)
    return 20.0 * math.log10(float(np.max(np.abs(ntf))))


def pole_magnitude(params):
    """Largest closed-loop pole magnitude of the linearised loop; above 1 it is unstable."""
    clock_state, current_code, previous_code = code_map(params)
    gain = np.zeros(5)
    gain[4] = quantizer_gain(params)

    # State (z, previous code), with the code taken as the quantizer gain times y
    loop = np.zeros((6, 6))
    loop[:5, :5] = clock_state + np.outer(current_code, gain)
    loop[:5, 5] = previous_code
    loop[5, :5] = gain
    return float(np.max(np.abs(np.linalg.eigvals(loop))))


# Coefficients
# The NRZ equivalent of NTF (1 - z^-1)^2 needs a1 g1 = 1.5 and a2 g1 g2 = 1, where the
# path weights a are taken with the input in full-scale units and y in units of 2 vth.
# They are chosen at the fastest RC of the corners and kept elsewhere.

def path_coefficients(params):
    scale = params.full_scale_v * quantizer_gain(params)
    return (scale * params.w1 * params.g1,
            scale * params.w2 * params.g1 * params.g2)


def design_weights(g1_fast, g2_fast, vth_v=0.025, full_scale_v=0.5):
    """Adder weights for the target NTF at the fastest RC."""
    scale = full_scale_v / (2.0 * vth_v)
    return 1.5 / (scale * g1_fast), 1.0 / (scale * g1_fast * g2_fast)


def report(params, seed=1, codes=65536):
    run = sine_run(params, -3.0, codes, seed)
    spectrum = extract.spectrum_figures(run["codes"], fs=params.fs_hz, band=BAND_HZ)
    first, second = path_coefficients(params)
    shares = {code: float(np.mean(run["codes"] == code)) for code in LEVELS}
    peak_db, peak_hz = stf_peak(params)
    figures = {
        "sndr_db": spectrum["sndr_db"],
        "signal_dbfs": spectrum["signal_dbfs"],
        "hd2_dbc": spectrum["hd2_dbc"],
        "hd3_dbc": spectrum["hd3_dbc"],
        "stf_peak_db": peak_db,
        "stf_peak_khz": peak_hz * 1e-3,
        "ntf_peak_db": ntf_peak_db(params),
        "pole_magnitude": pole_magnitude(params),
        "x1_peak_v": float(np.max(np.abs(run["x1"]))),
        "x2_peak_v": float(np.max(np.abs(run["x2"]))),
        "y_peak_v": float(np.max(np.abs(run["y"]))),
        "loop_delay_ns": params.loop_delay_s * 1e9,
        "loop_delay_pct_t": 100.0 * params.loop_delay_s / params.period_s,
        "a1_g1": first,
        "a2_g1_g2": second,
        "code_plus_share": shares[1],
        "code_zero_share": shares[0],
        "code_minus_share": shares[-1],
    }
    # The maximum stable amplitude is left out when the loop overloads down to -30 dBFS
    msa = msa_dbfs(params, seed=seed)
    if msa is not None:
        figures["msa_dbfs"] = msa
    limit = out_of_band_limit_dbfs(params, seed=seed)
    if limit is not None:
        figures["stf_peak_tone_limit_dbfs"] = limit
    return figures
