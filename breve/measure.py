# Loop parameters from transistor runs

import math
import os
import re
import subprocess
from pathlib import Path
from time import monotonic

import numpy as np
from scipy import optimize

from breve.model import LoopParameters

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
PERIOD_S = 1.0 / 512e3

# Lines of an ngspice log that void a run. A failed measure keeps its old value, so its
# "failed!" line and the errors of the lines that use it are caught here.
FAILURES = re.compile(
    r"\berror\b|failed!|checkvalid|aborted|timestep too small|singular matrix|"
    r"unknown subckt|could not find",
    re.IGNORECASE,
)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")

# Phases of int1_slope.sp and int2_slope.sp, in seconds: each window starts after its
# step has settled and ends at the next step
INT1_WINDOWS = {"plus": (2.7e-6, 4.5e-6), "dac_plus": (4.85e-6, 5.3e-6),
                "minus": (5.5e-6, 7.3e-6), "dac_minus": (7.65e-6, 8.1e-6)}
INT1_INPUT_V = 0.1
INT2_WINDOWS = {"plus": (2.7e-6, 4.5e-6), "minus": (4.7e-6, 6.5e-6)}
INT2_INPUT_V = 0.05

# The swing decks ramp their input from 2 us
SWING_START_S = 2.1e-6

# Edges of quantizer.sp: a ramp of `clocks` + 1 edges across each threshold, then the
# overdrive steps
QUANTIZER_CLOCKS = 24
QUANTIZER_SPAN_V = 3e-3
LARGE_OVERDRIVE_V = 10e-3
SMALL_OVERDRIVE_V = 1e-3
Y_BEFORE_EDGE_S = 5e-9
DECISION_AFTER_EDGE_S = 200e-9

NOISE_BAND_HZ = (1.0, 2e3)
NOISE_FIT_TOLERANCE = 0.05
LINEAR_RESIDUAL = 0.02


class MeasureError(RuntimeError):
    pass


# Deck writing and running

def deck_text(name, header, netlist, values=None):
    """A deck of benches/model with signoff's header and netlist and the project's root."""
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    body = body.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
    for parameter, value in (values or {}).items():
        pattern = re.compile(rf"^\.param {parameter}=.*$", re.M)
        if not pattern.search(body):
            raise MeasureError(f"{name}: deck has no parameter {parameter}")
        body = pattern.sub(f".param {parameter}={value:.9g}", body)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def check_log(name, text):
    bad = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if bad:
        raise MeasureError(f"{name}: ngspice reported: " + " | ".join(bad[:5]))


def parse_figures(text):
    """Every 'name = number' line of a log; a later line replaces an earlier one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def pick(name, figures, *wanted):
    values = []
    for key in wanted:
        if key not in figures:
            raise MeasureError(f"{name}: no figure {key} in the log")
        value = figures[key]
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {key} is {value}")
        values.append(value)
    return values if len(values) > 1 else values[0]


def read_table(path):
    """Columns of a wrdata file: the first abscissa, then each vector's values."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0 or data.shape[1] % 2:
        raise MeasureError(f"{path.name} has no data or an odd column count")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds NaN or infinity")
    return data[:, 0], data[:, 1::2]


class Runner:
    def __init__(self, run_dir, header, netlist):
        self.run_dir = Path(run_dir)
        self.header = header
        self.netlist = netlist

    def run(self, name, values=None):
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(deck_text(name, self.header, self.netlist, values))
        start = monotonic()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.run_dir,
                                capture_output=True, text=True)
        print(f"model: {name} ran in {monotonic() - start:.1f} s", flush=True)
        text = result.stdout + result.stderr
        (self.run_dir / f"{name}.log").write_text(text)
        if result.returncode != 0:
            tail = " | ".join(text.strip().splitlines()[-5:])
            raise MeasureError(f"{name}: ngspice exited {result.returncode}: {tail}")
        check_log(name, text)
        return parse_figures(text)


# Waveform measurements

def window_slope(time, values, window, what):
    """Least-squares slope in a window, refused when the trace bends inside it."""
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"{what}: too few points in {window}")
    fit = np.polyfit(time[inside], values[inside], 1)
    residual = values[inside] - np.polyval(fit, time[inside])
    change = abs(fit[0]) * (window[1] - window[0])
    if change == 0 or np.std(residual) > LINEAR_RESIDUAL * change:
        raise MeasureError(f"{what}: not a straight ramp in {window} "
                           f"(residual {np.std(residual):.3g} V against {change:.3g} V)")
    return fit[0], float(np.mean(values[inside]))


def half_gain_swing(output, gate, what):
    """Output swing where the incremental gain d(output)/d(gate) has halved, the smaller side."""
    if np.any(np.diff(gate) <= 0):
        raise MeasureError(f"{what}: the OTA input does not rise along the sweep")
    gain = np.gradient(output, gate)
    centre = int(np.argmin(np.abs(output)))
    half = gain[centre] / 2.0
    if half <= 0:
        raise MeasureError(f"{what}: gain at zero output is {gain[centre]:.3g}")

    limits = []
    for direction in (1, -1):
        index = centre
        while 0 < index + direction < gain.size and gain[index + direction] > half:
            index += direction
        beyond = index + direction
        if not 0 <= beyond < gain.size:
            raise MeasureError(f"{what}: gain did not halve within the sweep")
        share = (gain[index] - half) / (gain[index] - gain[beyond])
        limits.append(abs(output[index] + share * (output[beyond] - output[index])))
    return min(limits), gain[centre]


def rising_edges(time, values, level):
    above = values > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, values, level, after, rising):
    start = np.searchsorted(time, after)
    segment = values[start:] > level if rising else values[start:] < level
    hits = np.flatnonzero(segment)
    if hits.size == 0 or hits[0] == 0:
        return None
    index = start + hits[0]
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def ramp_threshold(y, decisions, what):
    """Threshold of a rising ramp, from the count of high decisions along it."""
    if decisions[0] or not decisions[-1]:
        raise MeasureError(f"{what}: the ramp did not cross the threshold")

    # Near the threshold a decision can follow its predecessor (at ff_hot, one high and two
    # lows within 0.75 mV), so the crossing is read from the count of high decisions, which
    # equals the crossing's index for a clean ramp. A band of mixed decisions wider than
    # a third of the ramp's span is refused.
    highs = np.flatnonzero(decisions)
    lows = np.flatnonzero(~decisions.astype(bool))
    if y[lows[-1]] - y[highs[0]] > QUANTIZER_SPAN_V / 3:
        raise MeasureError(f"{what}: decisions are mixed over "
                           f"{(y[lows[-1]] - y[highs[0]]) * 1e3:.2f} mV of the ramp")
    step = (y[-1] - y[0]) / (y.size - 1)
    return y[0] + (y.size - highs.size - 0.5) * step


def fit_noise(frequency, density):
    """White, flicker at 1 Hz and exponent of a V^2/Hz density, least squares in log."""
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive")

    def residual(values):
        white, flicker, exponent = np.exp(values[0]), np.exp(values[1]), values[2]
        return np.log(white + flicker / frequency ** exponent) - np.log(density)

    start = [math.log(density[-1]), math.log(density[0]), 1.0]
    fit = optimize.least_squares(residual, start)
    if not fit.success:
        raise MeasureError(f"noise fit failed: {fit.message}")
    return math.exp(fit.x[0]), math.exp(fit.x[1]), float(fit.x[2])


def noise_integral(white, flicker, exponent, low, high):
    if abs(exponent - 1.0) < 1e-9:
        flicker_part = flicker * math.log(high / low)
    else:
        flicker_part = flicker * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return white * (high - low) + flicker_part


# Each block

def swing(runner, name):
    runner.run(name)
    time, columns = read_table(runner.run_dir / f"{name}.txt")
    ramp = time >= SWING_START_S
    return half_gain_swing(columns[ramp, 0], columns[ramp, 1], name)


def loop_gain(runner, deck, gain, unity, margin, result):
    figures = runner.run(deck)
    gain_db, unity_hz = pick(deck, figures, "dc_gain_db", "ugf_hz")
    result[gain] = positive(gain, 10 ** (gain_db / 20))
    result[unity] = positive(unity, unity_hz)
    result[margin] = pick(deck, figures, "pm_deg")


def first_integrator(runner, result):
    loop_gain(runner, "int1_loop", "a1", "gbw1_hz", "int1_pm_deg", result)

    runner.run("int1_slope")
    time, columns = read_table(runner.run_dir / "int1_slope.txt")
    x1, vsum, current = columns.T
    slopes = {}
    levels = {}
    means = {}
    for phase, window in INT1_WINDOWS.items():
        slopes[phase], levels[phase] = window_slope(time, x1, window, f"int1_slope {phase}")
        inside = (time >= window[0]) & (time <= window[1])
        means[phase] = (np.mean(vsum[inside]), np.mean(current[inside]))

    # g1, the offset and the DAC levels from dx1/dt = (g1/T) (vin + vos - vdac - x1/a1)
    # Each window's leak is taken out at its own mean x1. Left in, the leak of the
    # finite gain read as a DAC level mismatch of 7e-4, which the model counts again.
    leak = {phase: level / result["a1"] for phase, level in levels.items()}
    span = 2 * INT1_INPUT_V - (leak["plus"] - leak["minus"])
    g1 = PERIOD_S * (slopes["plus"] - slopes["minus"]) / span
    if g1 == 0:
        raise MeasureError("int1_slope: x1 does not follow the input")
    offset = 0.5 * (slopes["plus"] + slopes["minus"]) * PERIOD_S / g1 \
        + 0.5 * (leak["plus"] + leak["minus"])
    result["g1"] = g1
    result["dac_plus_v"] = offset - leak["dac_plus"] - slopes["dac_plus"] * PERIOD_S / g1
    result["dac_minus_v"] = offset - leak["dac_minus"] - slopes["dac_minus"] * PERIOD_S / g1

    # Input resistance per side from the source to the summing node
    summing = means["plus"][0] - means["minus"][0]
    current = means["plus"][1] - means["minus"][1]
    resistance = (2 * INT1_INPUT_V - summing) / current
    result["r_in_ohm"] = positive("R_in", resistance)

    result["x1_limit_v"], result["a1_sweep"] = swing(runner, "int1_swing")

    figures = runner.run("ota1_gm")
    gm1_us, ip_ua, in_ua = pick("ota1_gm", figures, "gm1_us", "ip_ua", "in_ua")
    result["gm1_s"] = positive("gm1", gm1_us * 1e-6)
    result["c1_f"] = PERIOD_S / (abs(g1) * result["r_in_ohm"])
    result["delay_rhp_zero_s"] = result["c1_f"] / result["gm1_s"]
    result["ip_ua"] = positive("Ip", ip_ua)
    result["in_ua"] = positive("In", in_ua)


def second_integrator(runner, result):
    loop_gain(runner, "int2_loop", "a2", "gbw2_hz", "int2_pm_deg", result)

    # g2 with each window's leak taken out, as for g1
    runner.run("int2_slope")
    time, columns = read_table(runner.run_dir / "int2_slope.txt")
    x2 = columns[:, 0]
    plus, plus_level = window_slope(time, x2, INT2_WINDOWS["plus"], "int2_slope plus")
    minus, minus_level = window_slope(time, x2, INT2_WINDOWS["minus"], "int2_slope minus")
    span = 2 * INT2_INPUT_V - (plus_level - minus_level) / result["a2"]
    result["g2"] = PERIOD_S * (plus - minus) / span

    result["x2_limit_v"], result["a2_sweep"] = swing(runner, "int2_swing")


def adder(runner, result):
    figures = runner.run("adder")
    result["w1"], result["w2"] = pick("adder", figures, "w1", "w2")
    tau_x1, tau_x2 = pick("adder", figures, "tau_x1_ns", "tau_x2_ns")
    result["tau_adder_s"] = positive("tau_adder", max(tau_x1, tau_x2) * 1e-9)


def _quantizer_run(runner, w1, vdd, overdrive):
    runner.run("quantizer", {"w1": w1, "overdrive": overdrive})
    time, columns = read_table(runner.run_dir / "quantizer.txt")
    clock, high, low, y, thresholds = columns.T

    edges = rising_edges(time, clock, vdd / 2)
    count = 2 * QUANTIZER_CLOCKS + 7
    if edges.size < count:
        raise MeasureError(f"quantizer: {edges.size} clock edges, {count} expected")
    edges = edges[:count]
    return {
        "time": time, "high": high, "low": low, "thresholds": thresholds, "edges": edges,
        "y_edge": np.interp(edges - Y_BEFORE_EDGE_S, time, y),
        "high_edge": np.interp(edges + DECISION_AFTER_EDGE_S, time, high) > vdd / 2,
        "low_edge": np.interp(edges + DECISION_AFTER_EDGE_S, time, low) > vdd / 2,
    }


# Overdrive steps of quantizer.sp: the comparator that moves, the direction of its DAC
# control, and the H and L it must leave
DECISIONS = (
    (0, None, None, False, True),
    (1, "high", True, True, True),
    (2, "high", False, False, True),
    (3, "low", False, False, False),
    (4, "low", True, False, True),
)


def _decision_delays(run, vdd, high_threshold, low_threshold):
    """Delay of the DAC control after each overdrive step's clock edge, with its direction
    and the overdrive against the measured threshold."""
    steps = 2 * (QUANTIZER_CLOCKS + 1)
    delays = []
    for step, name, rising, high_wanted, low_wanted in DECISIONS:
        edge = steps + step
        if run["high_edge"][edge] != high_wanted or run["low_edge"][edge] != low_wanted:
            raise MeasureError(f"quantizer: wrong decision at overdrive step {step}")
        if name is None:
            continue
        threshold = high_threshold if name == "high" else low_threshold
        crossing = first_crossing(run["time"], run[name], vdd / 2, run["edges"][edge], rising)
        if crossing is None or crossing > run["edges"][edge] + DECISION_AFTER_EDGE_S:
            raise MeasureError(f"quantizer: no decision after overdrive step {step}")
        overdrive = abs(run["y_edge"][edge] - threshold)
        delays.append((crossing - run["edges"][edge], rising, overdrive))
    return delays


def quantizer(runner, result, vdd):
    if result["w1"] <= 0:
        raise MeasureError(f"quantizer: y cannot be steered from x1 with w1 = {result['w1']:.3g}")
    run = _quantizer_run(runner, result["w1"], vdd, LARGE_OVERDRIVE_V)
    y_edge, high_edge, low_edge = run["y_edge"], run["high_edge"], run["low_edge"]

    # Thresholds from the ladder, offsets from the ramps
    ramp = QUANTIZER_CLOCKS + 1
    result["vth_v"] = positive("vth", float(np.mean(
        np.interp(run["edges"] - Y_BEFORE_EDGE_S, run["time"], run["thresholds"]))))
    high_threshold = ramp_threshold(y_edge[:ramp], high_edge[:ramp], "comparator H")
    low_threshold = ramp_threshold(y_edge[ramp:2 * ramp], low_edge[ramp:2 * ramp], "comparator L")
    result["offset_high_v"] = high_threshold - result["vth_v"]
    result["offset_low_v"] = low_threshold + result["vth_v"]
    for what, value in (("H", result["offset_high_v"]), ("L", result["offset_low_v"])):
        if abs(value) > QUANTIZER_SPAN_V:
            raise MeasureError(f"quantizer: comparator {what} threshold lies outside the ramp")

    # Decision delay at the large overdrive, the DAC edge's direction skew, and its growth
    # per e-fold fall of the overdrive from a second run at a small overdrive
    large = _decision_delays(run, vdd, high_threshold, low_threshold)
    small_run = _quantizer_run(runner, result["w1"], vdd, SMALL_OVERDRIVE_V)
    small = _decision_delays(small_run, vdd, high_threshold, low_threshold)
    result["delay_latch_s"] = positive("delay_latch", max(delay for delay, _, _ in large))
    result["edge_skew_s"] = (float(np.mean([delay for delay, rising, _ in large if rising]))
                             - float(np.mean([delay for delay, rising, _ in large if not rising])))
    slopes = []
    for (delay_large, _, drive_large), (delay_small, _, drive_small) in zip(large, small):
        if not 0 < drive_small < drive_large:
            raise MeasureError(f"quantizer: overdrive {drive_small * 1e3:.3g} mV at the small step "
                               f"is not below {drive_large * 1e3:.3g} mV")
        slopes.append((delay_small - delay_large) / math.log(drive_large / drive_small))
    result["edge_slope_s"] = float(np.mean(slopes))


def dac_switch(runner, result):
    figures = runner.run("dac_switch")
    delay_ns = pick("dac_switch", figures, "driver_delay_ns")
    errors = pick("dac_switch", figures, "in_error_ns", "ip_error_ns",
                  "in_error_minus_ns", "ip_error_minus_ns")
    result["delay_driver_s"] = positive("delay_driver", delay_ns * 1e-9)
    result["charge_error_plus_s"] = 0.5e-9 * (errors[0] + errors[1])
    result["charge_error_minus_s"] = 0.5e-9 * (errors[2] + errors[3])


def noise(runner, result):
    figures = runner.run("noise_density")
    bench_uvrms = positive("vn_uvrms", pick("noise_density", figures, "vn_uvrms"))
    frequency, columns = read_table(runner.run_dir / "noise_density.txt")
    white, flicker, exponent = fit_noise(frequency, columns[:, 0] ** 2)
    fit_v2 = noise_integral(white, flicker, exponent, *NOISE_BAND_HZ)
    bench_v2 = (bench_uvrms * 1e-6) ** 2
    if abs(fit_v2 / bench_v2 - 1) > NOISE_FIT_TOLERANCE:
        raise MeasureError(f"noise: the fit integrates to {math.sqrt(fit_v2) * 1e6:.3f} uVrms "
                           f"against the bench's {bench_uvrms:.3f} uVrms")
    result["noise_white_v2_hz"] = positive("noise white", white)
    result["noise_flicker_v2_hz"] = positive("noise flicker", flicker)
    result["noise_flicker_exponent"] = positive("noise exponent", exponent)
    result["vn_uvrms"] = bench_uvrms
    result["vn_fit_uvrms"] = math.sqrt(fit_v2) * 1e6


def positive(what, value):
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{what} is {value:.6g}, not a positive number")
    return float(value)


# Whole bench

def measure(run_dir, header=None, netlist=None, vdd=None):
    """Every loop parameter and the bench's other figures, from decks run in run_dir."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    vdd = vdd or os.environ.get("SIGNOFF_VDD")
    if not header or not netlist or not vdd:
        raise MeasureError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    runner = Runner(run_dir, header, netlist)

    result = {}
    first_integrator(runner, result)
    second_integrator(runner, result)
    adder(runner, result)
    quantizer(runner, result, float(vdd))
    dac_switch(runner, result)
    noise(runner, result)

    fields = LoopParameters.__dataclass_fields__
    params = LoopParameters.from_dict({key: value for key, value in result.items() if key in fields})
    extras = {key: value for key, value in result.items() if key not in fields}
    return params, extras


def measure_parameters(run_dir):
    return measure(run_dir)[0]
