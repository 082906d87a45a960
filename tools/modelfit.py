# ==============================================================================
# modelfit.py  Model parameters from block-bench figures
# ==============================================================================
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.poles import REAL, PoleError, describe, fit  # noqa: E402

PHOTODIODE  = 0.3e-12
LOOP_ORDER  = 5
LOOP_FROM   = 2e6
LOOP_TO     = 20e9
LOOP_ERROR  = 0.15
STAGE_ORDER = 3
STAGE_ZEROS = 2
STAGE_FROM  = 1e6
STAGE_TO    = 10e9
STAGE_ERROR = 0.05
ALC_SWING   = 0.5


class ModelFitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------
def fit_poles(frequency, response, order, zeros=None):
    """Poles and zeros of a response, lowest first, all in the left half-plane.

    Returns (poles, zeros, error): poles as describe() entries, zeros as
    complex roots in rad/s.
    """
    try:
        result = fit(frequency, response, order, zeros)
    except PoleError as error:
        raise ModelFitError(f"fit: {error}") from error
    entries = describe(result.poles)
    unstable = [entry for entry in entries if not entry["stable"]]
    if unstable:
        raise ModelFitError(
            f"fit: a pole at {unstable[0]['hz'] / 1e6:.4g} MHz comes out "
            f"negative, in the right half-plane")
    return entries, result.zeros, result.error


def band(frequency, response, start, stop):
    """The points of a response from START to STOP."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise ModelFitError("fit: frequencies and values differ in shape")
    kept = (frequency >= start) & (frequency <= stop)
    return frequency[kept], response[kept]


def time_constant(entries):
    """First-order time constant of poles: 1/w for a real one, 1/(Q w) for a pair."""
    total = 0.0
    for entry in entries:
        omega = 2 * math.pi * entry["hz"]
        total += 1 / omega if entry["kind"] == "real" else 1 / (entry["q"] * omega)
    return total


def lead_time(zeros):
    """First-order time constant of zeros in rad/s, negative for a lag.

    Each zero r gives the factor 1 - s/r, so a left-half-plane zero at w
    leads by 1/w and a right-half-plane one lags by as much.
    """
    return float(np.sum(-1 / np.asarray(zeros, dtype=complex)).real)


def real_left(zero, name):
    """Frequency of a zero that must be real and in the left half-plane."""
    hz = abs(zero) / (2 * math.pi)
    if abs(zero.imag) > REAL * abs(zero):
        raise ModelFitError(f"{name}: the zero at {hz / 1e6:.4g} MHz is not real")
    if zero.real >= 0:
        raise ModelFitError(f"{name}: the zero at {hz / 1e6:.4g} MHz comes out "
                            f"negative, in the right half-plane")
    return hz


def amplifier_zero(frequency, gain, order=STAGE_ORDER, zeros=STAGE_ZEROS,
                   start=STAGE_FROM, stop=STAGE_TO, limit=STAGE_ERROR):
    """Pole and lead zero of the first stage from its response into the fT doubler.

    The fit has more poles and zeros than these two, for the fold nodes and
    the fT doubler's input, and keeps the lowest of each. The zero must be
    real, in the left half-plane and above the pole.
    """
    entries, found, error = fit_poles(*band(frequency, gain, start, stop), order, zeros)
    if error > limit:
        raise ModelFitError(f"stage fit: error {100 * error:.3g} % over "
                            f"{100 * limit:.3g} %")
    if entries[0]["kind"] != "real":
        raise ModelFitError("stage fit: the lowest pole is not real")
    if not len(found):
        raise ModelFitError("stage fit: no zero")
    pole = entries[0]["hz"]
    zero = real_left(sorted(found, key=abs)[0], "stage fit")
    if zero <= pole:
        raise ModelFitError(f"stage fit: swapped, the zero at {zero / 1e6:.4g} MHz "
                            f"lies below the pole at {pole / 1e6:.4g} MHz")
    return {"pole_hz": pole, "zero_hz": zero, "error": error}


def higher_pole(frequency, loop, order=LOOP_ORDER, start=LOOP_FROM, stop=LOOP_TO,
                limit=LOOP_ERROR):
    """One effective pole for the main loop above the poles and zeros the model holds.

    The two lowest poles must be real (pA and p_in), and so must the two
    lowest zeros (z and zA), in the left half-plane. The other poles and
    zeros, pairs and real ones alike, are lumped by their first-order time
    constants, a zero's against the poles', which keeps the phase that they
    add near the crossover.
    """
    entries, found, error = fit_poles(*band(frequency, loop, start, stop), order)
    if error > limit:
        raise ModelFitError(f"loop fit: error {100 * error:.3g} % over "
                            f"{100 * limit:.3g} %")
    low, high = entries[:2], entries[2:]
    if any(entry["kind"] != "real" for entry in low):
        raise ModelFitError("loop fit: the two lowest poles are not both real")
    if not high:
        raise ModelFitError("loop fit: no pole above the two low ones")
    found = sorted(found, key=abs)
    if len(found) < 2:
        raise ModelFitError(f"loop fit: {len(found)} zeros, expected z and zA")
    held = [real_left(zero, "loop fit") for zero in found[:2]]
    lag = time_constant(high) - lead_time(found[2:])
    if lag <= 0:
        raise ModelFitError("loop fit: the zeros above z and zA outweigh the "
                            "higher poles")
    return {"pole_amplifier_hz": low[0]["hz"], "pole_input_hz": low[1]["hz"],
            "zero_hz": held[0], "zero_amplifier_hz": held[1],
            "pole_higher_hz": 1 / (2 * math.pi * lag), "error": error}


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def least_squares_positive(matrix, target):
    """Least squares with no coefficient negative, over every subset of columns.

    Columns are scaled to unit norm first. Exact for the few columns here.
    """
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0) or not np.all(np.isfinite(norms)):
        raise ModelFitError("noise fit: a part has no effect on the fit")
    scaled = matrix / norms
    count = scaled.shape[1]
    best, best_residual = None, np.inf
    for mask in range(1, 2 ** count):
        kept = [column for column in range(count) if mask >> column & 1]
        solution, *_ = np.linalg.lstsq(scaled[:, kept], target, rcond=None)
        if np.any(solution < 0):
            continue
        residual = np.linalg.norm(scaled[:, kept] @ solution - target)
        if residual < best_residual:
            best = np.zeros(count)
            best[kept] = solution
            best_residual = residual
    if best is None:
        raise ModelFitError("noise fit: no fit with every part positive")
    return best / norms


def fit_noise(frequency, density, transimpedance, loop_unit):
    """Noise parts of the model from the transistors' output noise density.

    The output density is |Zt|^2 (flat + rise f^2 + flicker / f) from the
    input current, plus loop times LOOP_UNIT, the model's output density for
    a loop noise of 1 V^2/Hz. DENSITY and LOOP_UNIT are in V/sqrt(Hz) and
    TRANSIMPEDANCE is |Zt| in ohm, all at FREQUENCY. Returns (flat, rise,
    flicker, loop) in A^2/Hz, A^2/Hz^3, A^2 and V^2/Hz, fitted for relative
    error with none negative; a part that the others cover comes out zero.
    """
    arrays = [np.asarray(values, dtype=float)
              for values in (frequency, density, transimpedance, loop_unit)]
    frequency, density, transimpedance, loop_unit = arrays
    if any(values.shape != frequency.shape for values in arrays) or frequency.ndim != 1:
        raise ModelFitError("noise fit: frequencies and densities differ in shape")
    if len(frequency) < 5:
        raise ModelFitError(f"noise fit: {len(frequency)} points for 4 parts")
    if np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
        raise ModelFitError("noise fit: frequencies must be positive")
    for name, values in (("density", density), ("transimpedance", transimpedance),
                         ("loop response", loop_unit)):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ModelFitError(f"noise fit: {name} holds NaN, zero or negatives")
    power = density ** 2
    gain = transimpedance ** 2
    matrix = np.column_stack([gain, gain * frequency ** 2, gain / frequency,
                              loop_unit ** 2])
    flat, rise, flicker, loop = least_squares_positive(matrix / power[:, None],
                                                       np.ones_like(power))
    if flat <= 0:
        raise ModelFitError("noise fit: the flat part comes out zero")
    return flat, rise, flicker, loop


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
@dataclass
class Parameters:
    loop_gain:        float
    pole_amplifier:   float
    zero_amplifier:   float
    pole_higher:      float
    follower_ratio:   float
    r_follower:       float
    r_feedback:       float
    c_feedback:       float
    c_input:          float
    integrator_unity: float
    integrator_gain:  float
    alc_gm:           float
    alc_range:        float
    alc_pole:         float
    noise_flat:       float
    noise_rise:       float
    noise_flicker:    float
    noise_loop:       float

    @property
    def c_total(self):
        return self.c_input + self.c_feedback + PHOTODIODE

    @property
    def pole_input(self):
        """Low root of the feedback factor, R_F C_T with R_out's share."""
        side = self.c_input + PHOTODIODE
        first = self.r_feedback * self.c_total + self.r_follower * side
        lag = first - follower_lag(self.r_follower, self.r_feedback,
                                   self.c_feedback, side)
        return 1 / (2 * math.pi * lag)

    @property
    def zero(self):
        return 1 / (2 * math.pi * self.r_feedback * self.c_feedback)

    @property
    def pole_follower(self):
        lag = follower_lag(self.r_follower, self.r_feedback, self.c_feedback,
                           self.c_input + PHOTODIODE)
        return math.inf if lag == 0 else 1 / (2 * math.pi * lag)

    def check(self):
        """Refuses values that cannot describe this loop."""
        for item in fields(self):
            value = getattr(self, item.name)
            if not math.isfinite(value) or value < 0:
                raise ModelFitError(f"{item.name} = {value:.4g}, expected a "
                                    f"finite value, not negative")
        if not 0 < self.pole_amplifier < self.pole_input < self.pole_higher:
            raise ModelFitError(
                f"poles swapped: pA {self.pole_amplifier / 1e6:.4g} MHz, p_in "
                f"{self.pole_input / 1e6:.4g} MHz and ph "
                f"{self.pole_higher / 1e6:.4g} MHz must rise in that order")
        if not self.zero_amplifier > self.pole_amplifier:
            raise ModelFitError(
                f"zero swapped: zA {self.zero_amplifier / 1e6:.4g} MHz must lie "
                f"above pA {self.pole_amplifier / 1e6:.4g} MHz")
        if self.r_follower <= 0:
            raise ModelFitError(f"r_follower = {self.r_follower:.4g}, expected over 0")
        if self.loop_gain <= 1:
            raise ModelFitError(f"loop gain {self.loop_gain:.4g}, expected over 1")
        return self

    def card(self, name="gumtia_fit"):
        """ngspice .model card for the compiled module."""
        values = "\n".join(f"+ {item.name:<17} = {getattr(self, item.name):.6g}"
                           for item in fields(self))
        return f".model {name} gumtia_model\n{values}\n"


def alc_range(gm, current, swing=ALC_SWING):
    """Tail limit R of I = R tanh(gm v / R) through the current at v = swing."""
    linear = gm * swing
    if current <= 0 or gm <= 0:
        raise ModelFitError(f"ALC: gm {gm:.3g} S and current {current:.3g} A "
                            f"at {swing} V, expected positive")
    # A pair still linear at the swing shows no limit. Ten times its current
    # there keeps tanh within 0.3 % of a line over the swing.
    if current >= 0.999 * linear:
        return 10 * current
    low, high = current, 1e3 * current
    for _ in range(200):
        middle = math.sqrt(low * high)
        if middle * math.tanh(linear / middle) < current:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def follower_lag(r_follower, r_feedback, c_feedback, c_side):
    """Time constant of the high pole that the followers' output resistance adds.

    From the ideal follower through R_OUT and R_F parallel C_F to an input
    with C_SIDE to ground, the feedback factor is
    (1 + s R_F C_F) / (1 + s (R_F C_T + R_OUT C_SIDE) + s^2 R_OUT R_F C_SIDE C_F).
    The low root is the input pole, the high one R_OUT with C_F in series
    with C_SIDE, which the loop fit has already lumped into ph.
    """
    if min(r_follower, r_feedback, c_feedback, c_side) < 0:
        raise ModelFitError("follower lag: negative resistance or capacitance")
    first = r_feedback * (c_feedback + c_side) + r_follower * c_side
    second = r_follower * r_feedback * c_side * c_feedback
    if second == 0:
        return 0.0
    discriminant = first ** 2 - 4 * second
    if discriminant < 0:
        raise ModelFitError("follower lag: the input pole and the follower's "
                            "pole form a pair")
    return 2 * second / (first + math.sqrt(discriminant))


def higher_lag(loop_poles, zeros, follower):
    """Time constant of the model's ph from the loop fit's lumped lag.

    The fit's lag leaves out the lead of its own z and zA, while the model
    carries the block benches' ZEROS (Hz) and the followers' pole of time
    constant FOLLOWER. The lag moves by the difference, so that the model's
    loop keeps the fit's first-order delay. In low gain z comes near zA, and
    the fit splits their lead between them freely but keeps its sum.
    """
    def tau(hz):
        return 1 / (2 * math.pi * hz)
    try:
        fitted = [loop_poles[name] for name in ("pole_higher_hz", "zero_hz",
                                                "zero_amplifier_hz")]
    except KeyError as error:
        raise ModelFitError(f"loop fit: no {error.args[0]}") from None
    if min(*fitted, *zeros) <= 0:
        raise ModelFitError("loop fit: a pole or zero at zero or negative frequency")
    lag = (tau(fitted[0]) - tau(fitted[1]) - tau(fitted[2])
           + sum(tau(zero) for zero in zeros) - follower)
    if lag <= 0:
        raise ModelFitError("loop fit: the followers' output pole and the block "
                            "benches' zeros leave no lag for ph")
    return lag


def derive(figures, stage, loop_poles, noise):
    """Model parameters from the block benches' figures.

    FIGURES maps bench to its printed figures; STAGE is amplifier_zero()'s
    result and LOOP_POLES higher_pole()'s; NOISE is fit_noise()'s (flat,
    rise, flicker, loop), or zeros for a first card whose noise is yet to
    be fitted.
    """
    def get(bench, name):
        try:
            return figures[bench][name]
        except KeyError:
            raise ModelFitError(f"{bench}: no figure {name}") from None

    a1 = 10 ** (get("stage1", "a1_db") / 20)
    a2 = 10 ** (get("ftd", "a2_db") / 20)
    open_gain = get("followers", "afb_open")
    r_follower = get("followers", "fb_output_ohm")
    r_feedback = get("fbnet", "rf_ohm")
    c_feedback = get("fbnet", "cf_ff") * 1e-15
    c_input = get("input", "cin_ff") * 1e-15 - c_feedback
    gm = get("alcgm", "gm_us") * 1e-6
    flat, rise, flicker, loop = noise
    # The inputs draw nothing at DC, so T0 and the outputs take the feedback
    # followers' open-circuit gain, whose source drives R_F through R_out
    if open_gain <= 0:
        raise ModelFitError(f"followers: open gain {open_gain:.4g}, expected positive")
    if r_feedback <= 0 or c_feedback <= 0:
        raise ModelFitError(f"fbnet: R_F {r_feedback:.4g} ohm and C_F "
                            f"{c_feedback * 1e15:.4g} fF, expected positive")
    network_zero = 1 / (2 * math.pi * r_feedback * c_feedback)
    lag = higher_lag(loop_poles, (stage["zero_hz"], network_zero),
                     follower_lag(r_follower, r_feedback, c_feedback, c_input + PHOTODIODE))
    parameters = Parameters(
        loop_gain        = a1 * a2 * open_gain,
        pole_amplifier   = get("stage1", "pole_mhz") * 1e6,
        zero_amplifier   = stage["zero_hz"],
        pole_higher      = 1 / (2 * math.pi * lag),
        follower_ratio   = get("followers", "aout") / open_gain,
        r_follower       = r_follower,
        r_feedback       = r_feedback,
        c_feedback       = c_feedback,
        c_input          = c_input,
        integrator_unity = get("integrator", "unity_khz") * 1e3,
        integrator_gain  = 10 ** (get("integrator", "gain_1hz_db") / 20),
        alc_gm           = gm,
        alc_range        = alc_range(gm, get("alcgm", "high_ua") * 1e-6),
        alc_pole         = get("alcgm", "pole_khz") * 1e3,
        noise_flat       = flat,
        noise_rise       = rise,
        noise_flicker    = flicker,
        noise_loop       = loop)
    return parameters.check()
