# ============================================================================
# fit.py : model parameter fits from the block runs
# ============================================================================
"""Least-squares fits of the Chevlo model's equations to block simulations.

Every equation here has its twin in model/chevlo.va, with the same names.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import odeint
from scipy.optimize import brentq, least_squares


class FitError(RuntimeError):
    """A fit that did not converge or does not describe its data."""


# --- Shared forms --------------------------------------------------------------

BOLTZMANN_Q = 8.617333262e-5
PASS_SLOPE = 1.35
PASS_CENTRE = 0.9
PASS_SPAN = 0.4
PASS_VSD0 = 0.6
PASS_VSG_LOW = 0.45
PASS_VSG_HIGH = 1.3
BOOST_SLOPE = 1.3
BOOST_VSAT = 0.1
PASS_XLOW = (PASS_VSG_LOW - PASS_CENTRE) / PASS_SPAN
PASS_XHIGH = (PASS_VSG_HIGH - PASS_CENTRE) / PASS_SPAN
AMP_IREF = 1e-3
AMP_IFLOOR = 1e-7


def thermal_voltage(temp_c):
    return BOLTZMANN_Q * (temp_c + 273.15)


def ekv(v, ut, slope):
    """EKV interpolation ln^2(1 + exp(v / 2 n Ut)), weak to strong inversion."""
    return np.logaddexp(0.0, v / (2.0 * slope * ut)) ** 2


# --- Pass array -------------------------------------------------------------------
# ln I = P(x) + (k0 + k1 x)(vsd - vsd0) + ln tanh(vsd / vdsat), x = (vsg - vc) / vw,
# with P a sixth-order polynomial inside the fitted span, its tangent below it and
# its tangent against ln(1 + x - xhi) above it.

def _poly_extended(coef, x):
    deriv = np.polyder(coef)
    x = np.asarray(x, dtype=float)
    inside = np.polyval(coef, np.clip(x, PASS_XLOW, PASS_XHIGH))
    below = np.polyval(deriv, PASS_XLOW) * np.minimum(x - PASS_XLOW, 0.0)
    above = np.polyval(deriv, PASS_XHIGH) * np.log1p(np.maximum(x - PASS_XHIGH, 0.0))
    return inside + below + above


def clamp(v, low, high, width):
    """v held inside [low, high] by a clamp smooth over `width`."""
    return low + width * (np.logaddexp(0.0, (v - low) / width) - np.logaddexp(0.0, (v - high) / width))


def pass_current(params, vsg, vsd, ut):
    coef = params[:7]
    k0, k1, a, b, vt = params[7:12]
    vsg, vsd = np.asarray(vsg, float), np.asarray(vsd, float)
    x = (vsg - PASS_CENTRE) / PASS_SPAN
    xk = clamp(x, PASS_XLOW, PASS_XHIGH, 0.02)
    vsdk = clamp(vsd, 0.1, 1.1, 0.01)
    vdsat = a * 2.0 * PASS_SLOPE * ut * np.logaddexp(0.0, (vsg - vt) / (2.0 * PASS_SLOPE * ut)) + b
    return np.exp(_poly_extended(coef, x) + (k0 + k1 * xk) * (vsdk - PASS_VSD0)) * np.tanh(vsd / vdsat)


def fit_pass(vsg, vsd, current, ut):
    """Fit the pass I-V; returns (12 parameters, rms and worst relative error)."""
    vsg, vsd, current = (np.asarray(a, dtype=float) for a in (vsg, vsd, current))
    use = (vsg >= PASS_VSG_LOW) & (vsg <= PASS_VSG_HIGH) & (vsd > 0.15) & (current > 0)
    if use.sum() < 30:
        raise FitError(f"pass I-V: {use.sum()} usable points, at least 30 needed")
    x = (vsg[use] - PASS_CENTRE) / PASS_SPAN
    start = list(np.polyfit(x, np.log(current[use]), 6)) + [0.5, 0.0, 1.0, 0.05, 0.6]
    lower = [-np.inf] * 7 + [-5, -5, 0.05, 0.01, 0.2]
    upper = [np.inf] * 7 + [5, 5, 5, 0.5, 1.2]

    def residual(p):
        return np.log(pass_current(p, vsg[use], vsd[use], ut)) - np.log(current[use])

    result = least_squares(residual, start, bounds=(lower, upper))
    error = np.abs(result.fun)
    if not result.success or not np.isfinite(error).all():
        raise FitError("pass I-V: least squares failed")
    return result.x, float(np.sqrt(np.mean(error ** 2))), float(error.max())


# --- Gate charge --------------------------------------------------------------------
# C(vsg) = c0 + c1 tanh((vsg - vc) / w), charge c0 vsg + c1 w ln cosh((vsg - vc) / w)

def gate_capacitance(params, vsg):
    c0, c1, vc, width = params
    return c0 + c1 * np.tanh((np.asarray(vsg) - vc) / width)


def fit_gate_capacitance(vsg, capacitance):
    """Robust fit: one reading may sit in the switches' notch and is let go."""
    vsg, capacitance = np.asarray(vsg, float), np.asarray(capacitance, float)
    if len(vsg) < 5 or (capacitance <= 0).any():
        raise FitError("gate capacitance: fewer than 5 points or a value not above zero")
    scale = capacitance.max()
    relative = capacitance / scale
    start = [float(np.median(relative)), max((relative.max() - relative.min()) / 2, 1e-3),
             float(np.median(vsg)), 0.2]
    result = least_squares(lambda p: gate_capacitance(p, vsg) - relative, start,
                           bounds=([0, 0, 0, 0.02], [2, 2, 2, 2]), loss="soft_l1", f_scale=0.002)
    error = np.sort(np.abs(result.fun))
    if error[-2] > 0.05:
        raise FitError(f"gate capacitance: second worst error {100 * error[-2]:.1f} %")
    c0, c1, centre, width = result.x
    return np.array([c0 * scale, c1 * scale, centre, width])


# --- Amplifier ---------------------------------------------------------------------
# I = Isrc tanh(gm (vd - vos) / Isrc) above zero and Isnk tanh(...) below, because
# hot at full load the output sources less than it sinks; ln gm, ln Isrc and
# ln Isnk are quadratic in ln(Ip / 1 mA)

def amplifier_current(isource, isink, gm, vos, vd):
    drive = gm * (np.asarray(vd, float) - vos)
    return np.where(drive > 0, isource * np.tanh(drive / isource), isink * np.tanh(drive / isink))


def fit_tanh(vd, current):
    """One load: (Isrc, Isnk, gm, vos) of a tanh through the swept output current."""
    vd, current = np.asarray(vd, float), np.asarray(current, float)
    if len(vd) < 7 or not (current.max() > 0 > current.min()):
        raise FitError("amplifier sweep: fewer than 7 points, or the output does not change sign")
    centre = np.argmin(np.abs(vd))
    slope = np.polyfit(vd[max(centre - 1, 0):centre + 2], current[max(centre - 1, 0):centre + 2], 1)[0]
    scale = np.abs(current).max()
    start = [current.max() * 1.2, -current.min() * 1.2, max(slope, 1e-9), 0.0]
    result = least_squares(lambda p: (amplifier_current(*p, vd) - current) / scale, start,
                           bounds=([1e-10, 1e-10, 1e-9, -0.02], [1e-2, 1e-2, 1.0, 0.02]))
    if np.abs(result.fun).max() > 0.15:
        raise FitError(f"amplifier sweep: worst error {100 * np.abs(result.fun).max():.0f} % of full scale")
    return result.x


def output_rest(vgate, current, drive):
    """(go, vg0) of I = drive - go (vg - vg0) through one output sweep, where
    drive is the amplifier's own output current at that input and load."""
    slope, intercept = np.polyfit(np.asarray(vgate, float), np.asarray(current, float), 1)
    go = max(-slope, 1e-10)
    return go, (intercept - drive) / go


def load_law(load, values):
    """Coefficients of ln value = c0 + c1 L + c2 L^2, L = ln(load / 1 mA)."""
    load, values = np.asarray(load, float), np.asarray(values, float)
    if len(load) < 3 or (values <= 0).any():
        raise FitError("load law: fewer than 3 loads or a value not above zero")
    level = np.log(np.hypot(load, AMP_IFLOOR) / AMP_IREF)
    return np.polyfit(level, np.log(values), 2)[::-1]


def load_law_value(coef, load):
    level = np.log(np.hypot(np.asarray(load, float), AMP_IFLOOR) / AMP_IREF)
    return np.exp(coef[0] + coef[1] * level + coef[2] * level ** 2)


# --- Booster -----------------------------------------------------------------------------
# Pull-down half: sense node u and diode node d (volts from their idle levels),
# mirror node y and hold node h (volts from their rest rails)
#   (Cs + Cx) du/dt = -Cs dVs/dt - (Ic(u) - I0),  Ic(u) = Ks ekv(u + Vst tanh(A u / Vst) + us)
#   Cd dd/dt = Ic(u) - Id(d),  Id(d) = Ks ekv(d + us)
#   Cy dy/dt = 2 Id(d) - (Idz + Ih(h)) tanh(y / Vsat) - Iout(y) / M,  Iout(y) = Ko ekv(y - Vto)
#   Ch dh/dt = Rh Iout'(y') / M' tanh((Vin - h) / Vsat) - Irec tanh(h / Vsat) - Kc ekv(h - Vh) - Gh h
#   Ih(h) = Kh ln(1 + exp((h - Vh) / 2 n Ut))
# The pull-up half is the same with dVs/dt of the other sign; its output sources
# current into the gate line. Primed terms are the other half's: a half that
# fires discharges the other's hold node through Rh units of its output
# mirror, and the hold device then swamps that half's mirror node. A diode
# (Kc) clamps the hold node a threshold from its rest rail, so the node
# recovers from about the same level however hard the other half fired. The
# hold device works in triode, so its current grows with its overdrive, not
# with the square of it. Hold device and diode take the half's Vto where the
# hold is fitted as their threshold Vh. Between the rails both currents on a
# hold node can saturate, so Gh (1 nS) gives the node a conductance there,
# without which an operating point finds it floating.
# Each half's stage moves the common-gate device's gate against the sense
# node, by A times the node's move up to the stage's swing Vst, so the sense
# node's conductance is (1 + A) times the diode's until the stage runs out of
# swing. The diode node takes the common-gate device's law at the same I0,
# and Cd gives it a pole of its own.

# The fit varies the dead zone as dz = Idz / 2 I0, which must stay above one:
# below it the mirror idles on and the half drives the gate line at rest.
# Its residual has nearby minima, so it starts from each output threshold of
# BOOST_VTO_STARTS and keeps the better result.
BOOST_NAMES = ("cs", "cx", "ks", "i0", "dz", "cy", "ko", "vto", "m", "a", "cd", "vst")
BOOST_START = {"cs": 2.4e-12, "cx": 0.3e-12, "ks": 5e-6, "i0": 4e-6, "dz": 1.25,
               "cy": 0.2e-12, "ko": 150e-6, "vto": 0.6, "m": 15.0, "a": 4.0, "cd": 0.2e-12,
               "vst": 0.3}
BOOST_LOWER = {"cs": 0.5e-12, "cx": 0.01e-12, "ks": 0.1e-6, "i0": 0.5e-6, "dz": 1.02,
               "cy": 0.01e-12, "ko": 1e-6, "vto": 0.1, "m": 3.0, "a": 0.0, "cd": 0.005e-12,
               "vst": 0.01}
BOOST_UPPER = {"cs": 10e-12, "cx": 5e-12, "ks": 200e-6, "i0": 20e-6, "dz": 3.0,
               "cy": 5e-12, "ko": 10e-3, "vto": 1.0, "m": 60.0, "a": 20.0, "cd": 5e-12,
               "vst": 2.0}
BOOST_VTO_STARTS = (0.6, 0.45)

# Hold-off of each half: Ch, Kh and Kc are fitted to the turns, Rh and Irec
# come from the netlist, and only the high range has turns. The edges never
# end a firing half, so the halves are fitted without the hold. The turns'
# residual compares tanh(I / HOLD_SPAN), which weighs when a held half fires
# and not how hard it then drives, because its drive is the edges' to set.
# The turns fix that moment better than the three values, since a stronger
# hold device can stand in for a slower hold node. Each fit starts from each
# hold node capacitance of HOLD_CH_STARTS and keeps the better result.
HOLD_NAMES = ("ch", "kh", "kc")
HOLD_START = {"ch": 40e-15, "kh": 5e-6, "kc": 0.1e-6, "rh": 1.0, "irec": 0.4e-6}
HOLD_KEYS = ("ch", "kh", "kc", "vh", "rh", "irec")
HOLD_LOWER = {"ch": 5e-15, "kh": 0.05e-6, "kc": 1e-9}
HOLD_UPPER = {"ch": 0.5e-12, "kh": 500e-6, "kc": 10e-6}
HOLD_SPAN = 0.05e-3
HOLD_CH_STARTS = (40e-15, 20e-15)
HOLD_WINDOW = 100e-9
HOLD_LEAK = 1e-9
NOMINAL_VIN = 1.8


@dataclass(frozen=True)
class BoostRange:
    window: float
    bias: float
    sink_window: float


# The low range runs the booster at a fifth of its bias against a load step a
# hundred times slower, so its idle current and the residuals' units scale
# with the bias, and its runs are read over a window ten times longer.
BOOST_RANGES = {
    #                  window  bias  sink_window
    "high": BoostRange(45e-9,  1.0,  0.5e-6),
    "low":  BoostRange(450e-9, 0.2,  1.5e-6),
}


def vsns_rate(accel, turn=0.0, stop=False):
    """dVs/dt of a run: accel t from the edge, turned down at `turn` when it is
    above zero, and held at zero from 2 turn on for a run that stops."""
    def rate(t):
        if t <= 0.0:
            return 0.0
        if turn <= 0.0 or t < turn:
            return accel * t
        if stop and t > 2.0 * turn:
            return 0.0
        return accel * (2.0 * turn - t)
    return rate


def sense_offset(half, ut):
    """us such that Id(0) = I0."""
    root = np.sqrt(half["i0"] / half["ks"])
    return 2.0 * BOOST_SLOPE * ut * np.log(np.expm1(root))


def regulated(half, u):
    """The stage's move of the common-gate device's gate for a sense node move u."""
    return half["vst"] * math.tanh(half["a"] * u / half["vst"])


def mirror_idle(half, ut):
    sink = half["idz"] + half["kh"] * np.logaddexp(0.0, -half["vh"] / (2.0 * BOOST_SLOPE * ut))

    def balance(y):
        return (2 * half["i0"] - sink * np.tanh(y / BOOST_VSAT)
                - half["ko"] * ekv(y - half["vto"], ut, BOOST_SLOPE) / half["m"])
    if balance(0.0) < 0:
        return 0.0
    return brentq(balance, 0.0, 2.0)


def _softplus(x):
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


def idle_output(half, ut):
    return half["ko"] * ekv(mirror_idle(half, ut) - half["vto"], ut, BOOST_SLOPE)


def booster_states(down, up, ut, time, rate, vin=NOMINAL_VIN, hold=True):
    """Both halves' nodes and output currents for a VSNS rate(t), with the
    gate current (positive into the gate line) and the sense-pin current.
    Without `hold` the hold nodes stay at rest, which the edges cannot tell
    apart, and the run takes half the time."""
    us_down, us_up = float(sense_offset(down, ut)), float(sense_offset(up, ut))
    inverse = 1.0 / (2.0 * BOOST_SLOPE * ut)

    # Scalar math on Python floats with every parameter bound once, because
    # the fits spend most of their time in this function: unpacking odeint's
    # array gave numpy scalars, whose arithmetic took several times longer for
    # the same IEEE results.
    softplus, tanh = _softplus, math.tanh
    ks_d, ks_u, i0_d, i0_u = down["ks"], up["ks"], down["i0"], up["i0"]
    cs_d, cs_u, cx_d, cx_u = down["cs"], up["cs"], down["cx"], up["cx"]
    cd_d, cd_u, cy_d, cy_u = down["cd"], up["cd"], down["cy"], up["cy"]
    ko_d, ko_u, vto_d, vto_u = down["ko"], up["ko"], down["vto"], up["vto"]
    m_d, m_u, idz_d, idz_u = down["m"], up["m"], down["idz"], up["idz"]
    kh_d, kh_u, vh_d, vh_u = down["kh"], up["kh"], down["vh"], up["vh"]
    if hold:
        kc_d, kc_u, rh_d, rh_u = down["kc"], up["kc"], down["rh"], up["rh"]
        irec_d, irec_u, ch_d, ch_u = down["irec"], up["irec"], down["ch"], up["ch"]

    def derivative(state, t):
        u, w, ddown, dup, ydown, yup, *nodes = state.tolist()
        hdown, hup = nodes if hold else (0.0, 0.0)
        slope = rate(t)
        ic_down = ks_d * softplus((u + regulated(down, u) + us_down) * inverse) ** 2
        ic_up = ks_u * softplus((w + regulated(up, w) + us_up) * inverse) ** 2
        id_down = ks_d * softplus((ddown + us_down) * inverse) ** 2
        id_up = ks_u * softplus((dup + us_up) * inverse) ** 2
        out_down = ko_d * softplus((ydown - vto_d) * inverse) ** 2
        out_up = ko_u * softplus((yup - vto_u) * inverse) ** 2
        held_down = idz_d + kh_d * softplus((hdown - vh_d) * inverse)
        held_up = idz_u + kh_u * softplus((hup - vh_u) * inverse)
        du = (-cs_d * slope - (ic_down - i0_d)) / (cs_d + cx_d)
        dw = (cs_u * slope - (ic_up - i0_u)) / (cs_u + cx_u)
        ddd = (ic_down - id_down) / cd_d
        ddu = (ic_up - id_up) / cd_u
        dyd = (2 * id_down - held_down * tanh(ydown / BOOST_VSAT) - out_down / m_d) / cy_d
        dyu = (2 * id_up - held_up * tanh(yup / BOOST_VSAT) - out_up / m_u) / cy_u
        if not hold:
            return [du, dw, ddd, ddu, dyd, dyu]
        clamp_down = kc_d * softplus((hdown - vh_d) * inverse) ** 2
        clamp_up = kc_u * softplus((hup - vh_u) * inverse) ** 2
        dhd = (rh_d * out_up / m_u * tanh((vin - hdown) / BOOST_VSAT)
               - irec_d * tanh(hdown / BOOST_VSAT) - clamp_down - HOLD_LEAK * hdown) / ch_d
        dhu = (rh_u * out_down / m_d * tanh((vin - hup) / BOOST_VSAT)
               - irec_u * tanh(hup / BOOST_VSAT) - clamp_up - HOLD_LEAK * hup) / ch_u
        return [du, dw, ddd, ddu, dyd, dyu, dhd, dhu]

    # the hold nodes swing rail to rail within a nanosecond, so they take
    # a ten times looser tolerance than the other nodes
    count = 8 if hold else 6
    state0 = [0.0, 0.0, 0.0, 0.0, mirror_idle(down, ut), mirror_idle(up, ut), 0.0, 0.0][:count]
    states, info = odeint(derivative, state0, time, rtol=([1e-6] * 6 + [1e-5] * 2)[:count],
                          atol=([1e-7] * 6 + [1e-6] * 2)[:count],
                          hmax=(time[-1] - time[0]) / 90, full_output=True)
    if info["message"] != "Integration successful.":
        raise FitError(f"booster response: {info['message']}")
    u, w, ddown, dup, ydown, yup = states.T[:6]
    hdown, hup = states.T[6:] if hold else np.zeros((2, len(time)))
    slope = np.array([rate(t) for t in time])
    out_down = down["ko"] * ekv(ydown - down["vto"], ut, BOOST_SLOPE)
    out_up = up["ko"] * ekv(yup - up["vto"], ut, BOOST_SLOPE)
    return {"u": u, "w": w, "ddown": ddown, "dup": dup, "ydown": ydown, "yup": yup,
            "hdown": hdown, "hup": hup,
            "out_down": out_down, "out_up": out_up, "gate": out_up - out_down,
            "sense": down["cs"] * (slope + np.gradient(u, time)) + up["cs"] * (slope - np.gradient(w, time))}


def booster_response(down, up, ut, time, rate, vin=NOMINAL_VIN, hold=True):
    """Gate current (positive into the gate line) and sense-pin current for a VSNS rate(t)."""
    states = booster_states(down, up, ut, time, rate, vin, hold)
    return states["gate"], states["sense"]


def booster_half(**values):
    """One half's parameters, with the dead zone given as its sink current Idz
    and the hold device's threshold Vh at the output's Vto unless given."""
    half = dict(BOOST_START, **HOLD_START)
    half.update(values)
    half.setdefault("vh", half["vto"])
    half["idz"] = 2 * half["i0"] * half.pop("dz")
    return half


def _halves(vector):
    count = len(BOOST_NAMES)
    return (booster_half(**dict(zip(BOOST_NAMES, vector[:count]))),
            booster_half(**dict(zip(BOOST_NAMES, vector[count:]))))


def fit_booster(runs, ut, sense_capacitance, tag="high", vin=NOMINAL_VIN):
    """Fit both halves of one range's booster to runs of (acceleration, time,
    gate current, sense current).

    Time counts from the start of the edge, and VSNS moves as a t^2 / 2 with
    the run's signed acceleration a. Currents are normalised by 1 mA (gate) and
    20 uA (sense) times the range's bias, and the pin's low-frequency
    capacitance ties Cs + Cs'. Each half's own idle output is held near zero,
    because the runs show only the difference of the two, and the bound shuts
    the pull-up half at light load.
    """
    if len(runs) < 4 or not any(a < 0 for a, *_ in runs) or not any(a > 0 for a, *_ in runs):
        raise FitError("booster: at least four runs, with droops and rises, are needed")
    window, bias = BOOST_RANGES[tag].window, BOOST_RANGES[tag].bias
    start_values = dict(BOOST_START, i0=BOOST_START["i0"] * bias)
    lower_values = dict(BOOST_LOWER, i0=BOOST_LOWER["i0"] * bias)
    upper_values = dict(BOOST_UPPER, i0=BOOST_UPPER["i0"] * bias)
    scale = np.array([start_values[n] for n in BOOST_NAMES] * 2)
    lower = np.array([lower_values[n] for n in BOOST_NAMES] * 2) / scale
    upper = np.array([upper_values[n] for n in BOOST_NAMES] * 2) / scale

    def residual(coded):
        down, up = _halves(coded * scale)
        parts = []
        for accel, time, gate, sense in runs:
            use = (time >= 0) & (time <= window)
            model_gate, model_sense = booster_response(down, up, ut, time[use], vsns_rate(accel), vin, hold=False)
            parts.append((model_gate - gate[use]) / (1e-3 * bias))
            parts.append((model_sense - sense[use]) / (20e-6 * bias))
            parts.append(np.array([(model_gate[0] - gate[use][0]) / (10e-9 * bias)]))
        parts.append(np.array([idle_output(half, ut) / (10e-9 * bias) for half in (down, up)]))
        parts.append(np.array([50.0 * (down["cs"] + up["cs"] - sense_capacitance) / sense_capacitance]))
        return np.concatenate(parts)

    results = []
    for vto in BOOST_VTO_STARTS:
        start = np.ones(len(scale))
        start[len(BOOST_NAMES)] = 4.3 / 2.4
        start[[BOOST_NAMES.index("vto"), len(BOOST_NAMES) + BOOST_NAMES.index("vto")]] = vto / BOOST_START["vto"]
        result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=300)
        if np.isfinite(result.fun).all():
            results.append(result)
    if not results:
        raise FitError("booster: least squares gave no finite residual")
    best = min(results, key=lambda result: result.cost)
    down, up = _halves(best.x * scale)
    return down, up, float(np.sqrt(np.mean(best.fun ** 2)))


def fit_hold(runs, down, up, ut, vin=NOMINAL_VIN):
    """Fit each half's hold node (Ch, Kh, Kc) to high-range turns of
    (acceleration, turn, time, gate current), with the halves as fitted to the
    edges and their Rh and Irec as given. A droop that turns holds the pull-up
    half and a rise that turns the pull-down half, so each half's hold is
    fitted to its own turns. Returns the two halves with their hold filled in,
    and the rms of the residual over every turn."""
    if not any(a < 0 for a, *_ in runs) or not any(a > 0 for a, *_ in runs):
        raise FitError("hold-off: turns of both signs are needed, one for each half's hold")
    scale = np.array([HOLD_START[n] for n in HOLD_NAMES])
    lower = np.array([HOLD_LOWER[n] for n in HOLD_NAMES]) / scale
    upper = np.array([HOLD_UPPER[n] for n in HOLD_NAMES]) / scale
    halves = {"down": dict(down), "up": dict(up)}
    parts = []
    for name, sign in (("up", -1.0), ("down", 1.0)):
        turns = [run for run in runs if run[0] * sign > 0]

        def residual(coded, name=name, turns=turns):
            trial = dict(halves, **{name: dict(halves[name], **dict(zip(HOLD_NAMES, coded * scale)))})
            errors = []
            for accel, turn, time, gate in turns:
                use = (time >= 0) & (time <= HOLD_WINDOW)
                model_gate, _ = booster_response(trial["down"], trial["up"], ut, time[use], vsns_rate(accel, turn), vin)
                errors.append(np.tanh(model_gate / HOLD_SPAN) - np.tanh(gate[use] / HOLD_SPAN))
            return np.concatenate(errors)

        results = []
        for capacitance in HOLD_CH_STARTS:
            start = np.ones(len(scale))
            start[HOLD_NAMES.index("ch")] = capacitance / HOLD_START["ch"]
            result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", diff_step=1e-4, max_nfev=100)
            if np.isfinite(result.fun).all():
                results.append(result)
        if not results:
            raise FitError(f"hold-off: least squares gave no finite residual for the {name} half")
        best = min(results, key=lambda result: result.cost)
        halves[name].update(zip(HOLD_NAMES, best.x * scale))
        parts.append(best.fun)
    return halves["down"], halves["up"], float(np.sqrt(np.mean(np.concatenate(parts) ** 2)))


# --- Output sink ---------------------------------------------------------------------------
# Drive node s in volts above VSS, fed by Rd units of the pull-up mirror through a
# source bounded at Ib and cleared by Rk units of the pull-down mirror:
#   Csk ds/dt = Ib tanh(Rd Iout_u / (M_u Ib)) - (Iz + Rk Iout_d / M_d) tanh(s / Vsat) - Kd ekv(s - Vtd)
#   Isink = N Kd ekv(s - Vtd), from VOUT to VSS
# The sink loads neither half, so it is fitted after them to the sink runs.
# Its current spans three decades as it decays, so the residual weighs the
# logarithm of the current above a floor beside the current itself.
SINK_NAMES = ("c", "kd", "vt", "ib")
SINK_START = {"c": 0.3e-12, "kd": 2e-6, "vt": 0.5, "ib": 20e-6, "iz": 1e-6, "n": 60.0, "rd": 1.0, "rk": 2.0}
SINK_LOWER = {"c": 0.02e-12, "kd": 0.05e-6, "vt": 0.1, "ib": 1e-6}
SINK_UPPER = {"c": 10e-12, "kd": 200e-6, "vt": 1.5, "ib": 100e-6}
SINK_FLOOR = 1e-6


def output_sink(**values):
    return dict(SINK_START, **values)


def sink_response(sink, down, up, ut, time, states):
    """Sink current from VOUT for the halves' output currents in `states`."""
    inverse = 1.0 / (2.0 * BOOST_SLOPE * ut)
    drive = sink["rd"] * states["out_up"] / up["m"]
    clear = sink["rk"] * states["out_down"] / down["m"]

    def derivative(state, t):
        s = state[0]
        feed = sink["ib"] * math.tanh(np.interp(t, time, drive) / sink["ib"])
        off = (sink["iz"] + np.interp(t, time, clear)) * math.tanh(s / BOOST_VSAT)
        diode = sink["kd"] * _softplus((s - sink["vt"]) * inverse) ** 2
        return [(feed - off - diode) / sink["c"]]

    level, info = odeint(derivative, [0.0], time, rtol=1e-9, atol=1e-12,
                         hmax=(time[-1] - time[0]) / 200, full_output=True)
    if info["message"] != "Integration successful.":
        raise FitError(f"sink response: {info['message']}")
    return sink["n"] * sink["kd"] * ekv(level[:, 0] - sink["vt"], ut, BOOST_SLOPE)


def fit_sink(runs, down, up, ut, tag="high", vin=NOMINAL_VIN, **fixed):
    """Fit the sink's (Csk, Kd, Vtd, Ib) to sink runs of (acceleration, turn,
    time, sink current), with the halves as fitted and the netlist's ratios
    and off current in `fixed`. Returns the sink and the rms of the residual,
    whose current part is in units of N Ib at its start."""
    if len(runs) < 2:
        raise FitError("sink: at least two sink runs are needed")
    window, bias = BOOST_RANGES[tag].sink_window, BOOST_RANGES[tag].bias
    start_values = output_sink(**fixed)
    start_values["ib"] = SINK_START["ib"] * bias
    full_scale = start_values["n"] * start_values["ib"]
    floor = SINK_FLOOR * bias
    scale = np.array([start_values[n] for n in SINK_NAMES])
    lower = np.array([dict(SINK_LOWER, ib=SINK_LOWER["ib"] * bias)[n] for n in SINK_NAMES]) / scale
    upper = np.array([dict(SINK_UPPER, ib=SINK_UPPER["ib"] * bias)[n] for n in SINK_NAMES]) / scale
    # a sink run never turns, so no half is held in it
    driven = []
    for accel, turn, time, current in runs:
        use = (time >= 0) & (time <= window)
        states = booster_states(down, up, ut, time[use], vsns_rate(accel, turn, stop=True), vin, hold=False)
        driven.append((time[use], states, current[use]))

    def residual(coded):
        sink = dict(start_values, **dict(zip(SINK_NAMES, coded * scale)))
        parts = []
        for time, states, current in driven:
            model = sink_response(sink, down, up, ut, time, states)
            parts.append((model - current) / full_scale)
            parts.append(0.1 * np.log((model + floor) / (np.maximum(current, 0.0) + floor)))
        return np.concatenate(parts)

    result = least_squares(residual, np.ones(len(scale)), bounds=(lower, upper), x_scale="jac",
                           diff_step=1e-4, max_nfev=200)
    if not np.isfinite(result.fun).all():
        raise FitError("sink: least squares gave no finite residual")
    sink = dict(start_values, **dict(zip(SINK_NAMES, result.x * scale)))
    return sink, float(np.sqrt(np.mean(result.fun ** 2)))


# --- Bound of the pull-up half ---------------------------------------------------------------
# f = (1 + tanh(ln(Ip / Ibound) / 2w)) / 2 scales the pull-up output; Ibound is
# the array current at which the replica finger carries its sink current.

BOUND_WIDTH = 0.1


def bound_factor(current, bound):
    level = np.log(np.hypot(np.asarray(current, float), AMP_IFLOOR) / bound)
    return 0.5 * (1.0 + np.tanh(level / (2.0 * BOUND_WIDTH)))


# --- Divider --------------------------------------------------------------------------------
# A tapped string: six units Ru above and below 32 trim units r. Code c puts
# 6 Ru + c r above the tap and 6 Ru + (32 - c) r below it, and the tap tree
# joins the tap to FB through Rsw. Cd is the speed-up capacitor from VOUT to
# FB, Ct the string's capacitance at the tap and Cf the rest of FB's.

DIV_UNITS = 6
DIV_CODES = 32
DIV_MIDDLE = DIV_CODES // 2
DIV_SPREAD = 1e-3
DIV_TOLERANCE = 0.1


def divider_resistors(ru, rtrim, code):
    """Resistance above and below the tap at `code`."""
    code = np.asarray(code, float)
    return DIV_UNITS * ru + code * rtrim, DIV_UNITS * ru + (DIV_CODES - code) * rtrim


def divider_ratio(ru, rtrim, code):
    above, below = divider_resistors(ru, rtrim, code)
    return below / (above + below)


def fit_divider_string(vout, codes, vfb, current):
    """(Ru, r) of the string from the unloaded FB at each code and the
    current that VOUT drives into it. The middle code is the string's
    midpoint, so the ratios fix r over the whole string and the current
    fixes the whole string; a ratio off that law by more than a tenth of a
    code step is refused."""
    codes, vfb, current = (np.asarray(a, dtype=float) for a in (codes, vfb, current))
    if not (len(codes) == len(vfb) == len(current)) or not {0, DIV_MIDDLE, DIV_CODES - 1} <= set(codes):
        raise FitError(f"divider: codes 0, {DIV_MIDDLE} and {DIV_CODES - 1} each with FB and current needed")
    if len(set(codes)) != len(codes) or codes.min() < 0 or codes.max() > DIV_CODES - 1:
        raise FitError("divider: a code given twice or outside the trim range")
    if not ((vfb > 0) & (vfb < vout)).all() or not (current > 0).all():
        raise FitError("divider: FB outside the supply or no current")
    total = vout / np.mean(current)
    if np.ptp(current) > DIV_SPREAD * np.mean(current):
        raise FitError("divider: the string's current moves with the code")
    offset = DIV_MIDDLE - codes
    ratio = vfb / vout
    step = float(np.dot(offset, ratio - 0.5) / np.dot(offset, offset))
    if step <= 0:
        raise FitError("divider: FB does not fall as the code rises")
    worst = np.abs(0.5 + step * offset - ratio).max()
    if worst > DIV_TOLERANCE * step:
        raise FitError(f"divider: a ratio {worst / step:.2f} code steps off the tapped string")
    rtrim = step * total
    ru = (total - DIV_CODES * rtrim) / (2 * DIV_UNITS)
    if ru <= 0:
        raise FitError("divider: trim units that take the whole string")
    return ru, rtrim


def divider_transfer(ru, rtrim, code, cdiv, ctap, cfb, rsw, freq):
    """FB / VOUT at `code`, FB unloaded."""
    above, below = divider_resistors(ru, rtrim, code)
    s = 2j * np.pi * np.asarray(freq, float)
    tap_self = 1 / above + 1 / below + s * ctap + 1 / rsw
    fb_self = s * (cdiv + cfb) + 1 / rsw
    return (s * cdiv * tap_self + 1 / (above * rsw)) / (tap_self * fb_self - 1 / rsw ** 2)


def fit_divider_caps(ru, rtrim, runs):
    """(Cd, Ct, Cf, Rsw) from the transfer of runs of (code, freq, transfer),
    the string as fitted."""
    if len(runs) < 2:
        raise FitError("divider: the transfer at two codes or more needed")
    scale = np.array([1e-12, 1e-12, 1e-12, 1e3])

    def residual(p):
        parts = []
        for code, freq, transfer in runs:
            diff = divider_transfer(ru, rtrim, code, *(p * scale), freq) - transfer
            parts += [diff.real, diff.imag]
        return np.concatenate(parts)

    result = least_squares(residual, [1.0, 0.1, 0.02, 10.0], bounds=([0, 0, 0, 0.01], [20, 20, 20, 1000]))
    if np.abs(result.fun).max() > 0.02:
        raise FitError(f"divider: worst transfer error {np.abs(result.fun).max():.3f}")
    return tuple(result.x * scale)
