# ============================================================================
# fit.py : model parameter fits from the block runs
# ============================================================================
"""Least-squares fits of the Chevlo model's equations to block simulations.

Every equation here has its twin in model/chevlo.va, with the same names.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.special import expit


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


# --- Converged least squares -------------------------------------------------------------
# Every fit ends on least_squares' own tests of cost, step and gradient, and a
# fit that reaches its count of evaluations first is refused. The tolerance is
# set so that the parameters stand still to about 1e-6 by then, which keeps a
# rounding difference in the inputs from moving them by more than that.
FIT_TOLERANCE = 1e-12
DIFFERENCE_STEP = 1e-7
PASS_EVALUATIONS = 1000
SMALL_EVALUATIONS = 400


@dataclass(frozen=True)
class Convergence:
    fit: str
    status: int
    evaluations: int
    limit: int
    cost: float


def converged(name, fun, start, bounds, limit, log=None, batch=None, floor=1e-2, **options):
    """least_squares to its own convergence inside `limit` evaluations, or
    FitError. With `batch`, a function of rows of parameters that gives their
    residuals at once, the Jacobian is a forward difference, and every call
    takes the whole stencil because a batch of a few rows costs little more
    than one. The difference step is DIFFERENCE_STEP of each parameter but
    not below that of `floor`, which is 1 for a logarithm. A step that would
    pass an upper bound is taken backwards."""
    if batch is not None:
        lower, upper = bounds
        memo = {}

        def stencil(x):
            key = x.tobytes()
            if key not in memo:
                step = DIFFERENCE_STEP * np.maximum(np.abs(x), floor)
                step = np.where(x + step > upper, -step, step)
                rows = batch(np.vstack([x, x + np.diag(step)]))
                memo.clear()
                memo[key] = rows[0], ((rows[1:] - rows[0]) / step[:, None]).T
            return memo[key]

        def fun(x):
            return stencil(x)[0]

        options = dict(options, jac=lambda x: stencil(x)[1], x_scale="jac")
    result = least_squares(fun, start, bounds=bounds, max_nfev=limit, ftol=FIT_TOLERANCE,
                           xtol=FIT_TOLERANCE, gtol=FIT_TOLERANCE, **options)
    if not np.isfinite(result.fun).all():
        raise FitError(f"{name}: least squares gave a residual that is not finite")
    if result.status <= 0:
        raise FitError(f"{name}: not converged in {limit} evaluations ({result.message})")
    if log is not None:
        log.append(Convergence(name, int(result.status), int(result.nfev), limit, float(result.cost)))
    return result


def best_start(results):
    """The result of lowest cost, the earlier start where two agree to rounding."""
    best = results[0]
    for result in results[1:]:
        if result.cost < best.cost * (1.0 - 1e-9):
            best = result
    return best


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


def fit_pass(vsg, vsd, current, ut, log=None):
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

    result = converged("pass", residual, start, (lower, upper), PASS_EVALUATIONS, log)
    error = np.abs(result.fun)
    return result.x, float(np.sqrt(np.mean(error ** 2))), float(error.max())


# --- Gate charge --------------------------------------------------------------------
# C(vsg) = c0 + c1 tanh((vsg - vc) / w), charge c0 vsg + c1 w ln cosh((vsg - vc) / w)

def gate_capacitance(params, vsg):
    c0, c1, vc, width = params
    return c0 + c1 * np.tanh((np.asarray(vsg) - vc) / width)


def fit_gate_capacitance(vsg, capacitance, log=None):
    """Robust fit: one reading may sit in the switches' notch and is let go."""
    vsg, capacitance = np.asarray(vsg, float), np.asarray(capacitance, float)
    if len(vsg) < 5 or (capacitance <= 0).any():
        raise FitError("gate capacitance: fewer than 5 points or a value not above zero")
    scale = capacitance.max()
    relative = capacitance / scale
    start = [float(np.median(relative)), max((relative.max() - relative.min()) / 2, 1e-3),
             float(np.median(vsg)), 0.2]
    result = converged("gate_capacitance", lambda p: gate_capacitance(p, vsg) - relative, start,
                       ([0, 0, 0, 0.02], [2, 2, 2, 2]), SMALL_EVALUATIONS, log, loss="soft_l1", f_scale=0.002)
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


def fit_tanh(vd, current, log=None):
    """One load: (Isrc, Isnk, gm, vos) of a tanh through the swept output current."""
    vd, current = np.asarray(vd, float), np.asarray(current, float)
    if len(vd) < 7 or not (current.max() > 0 > current.min()):
        raise FitError("amplifier sweep: fewer than 7 points, or the output does not change sign")
    centre = np.argmin(np.abs(vd))
    slope = np.polyfit(vd[max(centre - 1, 0):centre + 2], current[max(centre - 1, 0):centre + 2], 1)[0]
    scale = np.abs(current).max()
    start = [current.max() * 1.2, -current.min() * 1.2, max(slope, 1e-9), 0.0]
    result = converged("amplifier", lambda p: (amplifier_current(*p, vd) - current) / scale, start,
                       ([1e-10, 1e-10, 1e-9, -0.02], [1e-2, 1e-2, 1.0, 0.02]), SMALL_EVALUATIONS, log)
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
# Only the pull-down half has the regulating stage, so the pull-up half's A
# is held at zero and its Vst, which then moves nothing, at its start.
# The residual has nearby minima, so the fit starts from each output
# threshold of BOOST_VTO_STARTS and keeps the better result.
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
BOOST_UP_FIXED = {"a": 0.0, "vst": BOOST_START["vst"]}
BOOST_VTO_STARTS = (0.6, 0.45)
# At the four corners each start converges in 25 to 145 evaluations, the
# slowest being the low range's first start at ff_hot
BOOST_EVALUATIONS = 1000

# Hold-off of each half: Ch, Kh and Kc are fitted to the turns, Rh and Irec
# come from the netlist, and only the high range has turns. The edges never
# end a firing half, so the halves are fitted without the hold. The turns'
# residual compares tanh(I / HOLD_SPAN), which weighs when a held half fires
# and not how hard it then drives, because its drive is the edges' to set.
# The turns fix that moment better than the three values, since a stronger
# hold device can stand in for a slower hold node. Each fit starts from each
# hold node capacitance of HOLD_CH_STARTS and keeps the better result.
# The fit takes ln Ch, ln Kh and ln Kc, which span two to four decades
# between their bounds. In linear units the pull-up half's fit at ss_hot
# crept along a shallow valley and did not converge.
HOLD_NAMES = ("ch", "kh", "kc")
HOLD_START = {"ch": 40e-15, "kh": 5e-6, "kc": 0.1e-6, "rh": 1.0, "irec": 0.4e-6}
HOLD_KEYS = ("ch", "kh", "kc", "vh", "rh", "irec")
HOLD_LOWER = {"ch": 5e-15, "kh": 0.05e-6, "kc": 1e-9}
HOLD_UPPER = {"ch": 0.5e-12, "kh": 500e-6, "kc": 10e-6}
HOLD_SPAN = 0.05e-3
# The second start was 20 fF, from which the pull-up half's fit at ss_hot
# crept toward the lower bound of Kc and did not converge
HOLD_CH_STARTS = (40e-15, 80e-15)
HOLD_WINDOW = 100e-9
HOLD_LEAK = 1e-9
# 25 to 127 evaluations at the four corners, the slowest being the pull-up
# half's second start at ss_hot
HOLD_EVALUATIONS = 400
TIME_SLACK = 1e-12
# A held half fires within one step, so at 0.2 ns the hold cost ripples with
# a period of about 2 % in Kh and has small minima of its own. At 0.1 ns it
# is smooth, but the hold fit takes twice as long and its values at tt move
# by up to 2 %, so the step stays at 0.2 ns.
HOLD_STEP = 0.2e-9
NOMINAL_VIN = 1.8


@dataclass(frozen=True)
class BoostRange:
    window: float
    bias: float
    sink_window: float
    step: float
    logged: tuple


# The low range runs the booster at a fifth of its bias against a load step a
# hundred times slower, so its idle current and the residuals' units scale
# with the bias, and its runs are read over a window ten times longer. The
# step is the integration's, within 0.1 % of full scale of a tight adaptive
# solution in the high range's edges and 0.2 % in the low range's.
# The low range's fit takes ln Ko. There Ko rises steeply with Vto along a
# valley of the residual, and with Ko in linear units the second start at
# ff_hot crept along it for 1000 evaluations. The high range keeps Ko linear,
# because with ln Ko its fit at tt stopped elsewhere in a flat valley of the
# pull-down half's Cd, Cy and Ko, and one part in 1e9 on the inputs moved
# hi_d_cd by 8.6e-3.
BOOST_RANGES = {
    #                  window  bias  sink_window  step     logged
    "high": BoostRange(45e-9,  1.0,  0.5e-6,      0.1e-9,  ()),
    "low":  BoostRange(450e-9, 0.2,  1.5e-6,      0.75e-9, ("ko",)),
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
    return half["vst"] * np.tanh(half["a"] * u / half["vst"])


def mirror_idle(half, ut):
    sink = half["idz"] + half["kh"] * np.logaddexp(0.0, -half["vh"] / (2.0 * BOOST_SLOPE * ut))

    def balance(y):
        return (2 * half["i0"] - sink * np.tanh(y / BOOST_VSAT)
                - half["ko"] * ekv(y - half["vto"], ut, BOOST_SLOPE) / half["m"])
    if balance(0.0) < 0:
        return 0.0
    # to rounding, because the fits difference the idle level's effect
    return brentq(balance, 0.0, 2.0, xtol=1e-15)


def idle_output(half, ut):
    return half["ko"] * ekv(mirror_idle(half, ut) - half["vto"], ut, BOOST_SLOPE)


# --- Booster integration ------------------------------------------------------------------
# Fixed steps of the two-stage Rosenbrock method ROS2 (gamma = 1 + 1/sqrt 2),
# stable on the stiff hold and diode nodes, with every half, run and parameter
# set integrated at once. Its result is a smooth function of the parameters,
# so the fits difference it for their Jacobian. odeint's own step choices made
# that Jacobian noise, and the fits stopped wherever the noise left them.
# The Jacobian is lower triangular in each half (sense, diode, mirror) but
# for the hold loop, in which each half's mirror node feeds the other half's
# hold node, so the linear solve runs in closed form.

ROS2_GAMMA = 1.0 + 1.0 / np.sqrt(2.0)
HALF_SIGN = np.array([[-1.0], [1.0]])
EDGE_KEYS = ("cs", "cx", "ks", "i0", "idz", "cy", "ko", "vto", "m", "a", "cd", "vst")


def _softplus_slope(z):
    """ln(1 + e^z) and its slope, the logistic, from one exponential."""
    e = np.exp(-np.abs(z))
    grow = 1.0 / (1.0 + e)
    return np.maximum(z, 0.0) + np.log1p(e), np.where(z >= 0.0, grow, e * grow)


def _hold_loop(ry, ay, rh, ah, cyh, chy):
    """Mirror and hold increments of both halves from the linear rows
    ay y - cyh h = ry and ah h - chy y' = rh, y' the other half's mirror.
    The loop runs pull-down mirror, pull-up hold, pull-up mirror, pull-down
    hold, so the pull-down hold is solved first and the rest follow."""
    base = (rh[1] + chy[1] * ry[0] / ay[0]) / ah[1]
    gain = chy[1] * cyh[0] / (ay[0] * ah[1])
    y_up = (ry[1] + cyh[1] * base) / ay[1]
    h_down = (rh[0] + chy[0] * y_up) / (ah[0] - chy[0] * cyh[1] * gain / ay[1])
    y_down = (ry[0] + cyh[0] * h_down) / ay[0]
    h_up = (rh[1] + chy[1] * y_down) / ah[1]
    y_up = (ry[1] + cyh[1] * h_up) / ay[1]
    return np.array([y_down, y_up]), np.array([h_down, h_up])


class BoosterRows:
    """Both halves for rows of (parameter set, run), each value an array of
    (half, row) with the pull-down half first."""

    def __init__(self, pairs, runs, ut, vin=NOMINAL_VIN, hold=True):
        keys = EDGE_KEYS + HOLD_KEYS if hold else EDGE_KEYS
        self.p = {key: np.array([np.repeat([pair[k][key] for pair in pairs], runs) for k in (0, 1)], float)
                  for key in keys}
        p = self.p
        self.inverse = 1.0 / (2.0 * BOOST_SLOPE * ut)
        self.offset = sense_offset(p, ut)
        self.per_node = 1.0 / (p["cs"] + p["cx"])
        self.per_diode = 1.0 / p["cd"]
        self.per_mirror = 1.0 / p["cy"]
        self.per_count = 1.0 / p["m"]
        self.gain_swing = p["a"] / p["vst"]
        self.ks_slope = 2.0 * p["ks"] * self.inverse
        self.ko_slope = 2.0 * p["ko"] * self.inverse
        self.sense = HALF_SIGN * p["cs"]
        self.idle = np.array([np.repeat([mirror_idle(pair[k], ut) for pair in pairs], runs) for k in (0, 1)])
        self.hold, self.vin = hold, vin
        if hold:
            self.per_hold = 1.0 / p["ch"]
            self.feed_units = p["rh"] * self.per_count[::-1]

    def output(self, y):
        return self.p["ko"] * np.logaddexp(0.0, (y - self.p["vto"]) * self.inverse) ** 2

    def front(self, s, d, slope):
        """Sense and diode nodes: derivatives, Jacobian entries and the
        diode current."""
        p, inverse = self.p, self.inverse
        stage = np.tanh(self.gain_swing * s)
        zc = (s + p["vst"] * stage + self.offset) * inverse
        zd = (d + self.offset) * inverse
        soft, slope_of = _softplus_slope(np.array([zc, zd]))
        ic, idiode = p["ks"] * soft * soft
        gc, gd = self.ks_slope * soft * slope_of
        gc = gc * (1.0 + p["a"] * (1.0 - stage * stage))
        ds = (self.sense * slope - (ic - p["i0"])) * self.per_node
        dd = (ic - idiode) * self.per_diode
        return ds, dd, idiode, (-gc * self.per_node, gc * self.per_diode, -gd * self.per_diode, gd)

    def back(self, y, h, diode):
        """Mirror and hold nodes for the diode currents `diode`: derivatives,
        Jacobian entries (mirror on itself, mirror on hold, hold on the other
        mirror, hold on itself) and the output currents."""
        p, inverse = self.p, self.inverse
        ty = np.tanh(y / BOOST_VSAT)
        if h is None:
            soft, slope_of = _softplus_slope((y - p["vto"]) * inverse)
            out = p["ko"] * soft * soft
            gout = self.ko_slope * soft * slope_of
            held = p["idz"]
            dy = (2.0 * diode - held * ty - out * self.per_count) * self.per_mirror
            jy = -(held * (1.0 - ty * ty) / BOOST_VSAT + gout * self.per_count) * self.per_mirror
            return dy, None, (jy,), out
        soft, slope_of = _softplus_slope(np.array([(y - p["vto"]) * inverse, (h - p["vh"]) * inverse]))
        out = p["ko"] * soft[0] * soft[0]
        gout = self.ko_slope * soft[0] * slope_of[0]
        held = p["idz"] + p["kh"] * soft[1]
        dy = (2.0 * diode - held * ty - out * self.per_count) * self.per_mirror
        feed = self.feed_units * out[::-1]
        tv, th = np.tanh(np.array([self.vin - h, h]) / BOOST_VSAT)
        dh = (feed * tv - p["irec"] * th - p["kc"] * soft[1] * soft[1] - HOLD_LEAK * h) * self.per_hold
        jac = (-(held * (1.0 - ty * ty) / BOOST_VSAT + gout * self.per_count) * self.per_mirror,
               -p["kh"] * slope_of[1] * inverse * ty * self.per_mirror,
               self.feed_units * gout[::-1] * tv * self.per_hold,
               (-feed * (1.0 - tv * tv) / BOOST_VSAT - p["irec"] * (1.0 - th * th) / BOOST_VSAT
                - 2.0 * p["kc"] * soft[1] * slope_of[1] * inverse - HOLD_LEAK) * self.per_hold)
        return dy, dh, jac, out

    def back_solve(self, jac, ry, rh, gh):
        if rh is None:
            return ry / (1.0 - gh * jac[0]), None
        return _hold_loop(ry, 1.0 - gh * jac[0], rh, 1.0 - gh * jac[3], gh * jac[1], gh * jac[2])

    def run(self, grid, slopes, keep=False):
        """Gate and sense-pin currents at every point of `grid` for VSNS
        slopes of (point, row), from rest; with `keep` the nodes as well,
        as (point, node, half, row)."""
        rows = slopes.shape[1]
        s, d = np.zeros((2, rows)), np.zeros((2, rows))
        y = self.idle.copy()
        h = np.zeros((2, rows)) if self.hold else None
        gate, sense = np.empty_like(slopes), np.empty_like(slopes)
        nodes = np.zeros((len(grid), 4, 2, rows)) if keep else None
        cs = self.p["cs"]
        last = len(grid) - 1
        for n in range(len(grid)):
            ds, dd, diode, front = self.front(s, d, slopes[n])
            dy, dh, back, out = self.back(y, h, diode)
            gate[n] = out[1] - out[0]
            sense[n] = cs[0] * (slopes[n] + ds[0]) + cs[1] * (slopes[n] - ds[1])
            if keep:
                nodes[n, 0], nodes[n, 1], nodes[n, 2] = s, d, y
                if h is not None:
                    nodes[n, 3] = h
            if n == last:
                break
            step = grid[n + 1] - grid[n]
            gh = ROS2_GAMMA * step
            ks1 = ds / (1.0 - gh * front[0])
            kd1 = (dd + gh * front[1] * ks1) / (1.0 - gh * front[2])
            ky1, kh1 = self.back_solve(back, dy + gh * 2.0 * front[3] * self.per_mirror * kd1, dh, gh)
            ds2, dd2, diode2, _ = self.front(s + step * ks1, d + step * kd1, slopes[n + 1])
            dy2, dh2, _, _ = self.back(y + step * ky1, None if h is None else h + step * kh1, diode2)
            ks2 = (ds2 - 2.0 * ks1) / (1.0 - gh * front[0])
            kd2 = (dd2 - 2.0 * kd1 + gh * front[1] * ks2) / (1.0 - gh * front[2])
            ky2, kh2 = self.back_solve(back, dy2 - 2.0 * ky1 + gh * 2.0 * front[3] * self.per_mirror * kd2,
                                       None if h is None else dh2 - 2.0 * kh1, gh)
            s = s + step * (1.5 * ks1 + 0.5 * ks2)
            d = d + step * (1.5 * kd1 + 0.5 * kd2)
            y = y + step * (1.5 * ky1 + 0.5 * ky2)
            if h is not None:
                h = h + step * (1.5 * kh1 + 0.5 * kh2)
        return gate, sense, nodes

    def run_held(self, grid, diode):
        """Gate current at every point of `grid` from the mirror and hold
        nodes alone, driven by diode currents of (point, half, row) from a
        run of the same halves; the sense and diode nodes do not see the
        hold, so the hold fit takes them once."""
        rows = diode.shape[2]
        y, h = self.idle.copy(), np.zeros((2, rows))
        gate = np.empty((len(grid), rows))
        last = len(grid) - 1
        for n in range(len(grid)):
            dy, dh, back, out = self.back(y, h, diode[n])
            gate[n] = out[1] - out[0]
            if n == last:
                break
            step = grid[n + 1] - grid[n]
            gh = ROS2_GAMMA * step
            ky1, kh1 = self.back_solve(back, dy, dh, gh)
            dy2, dh2, _, _ = self.back(y + step * ky1, h + step * kh1, diode[n + 1])
            ky2, kh2 = self.back_solve(back, dy2 - 2.0 * ky1, dh2 - 2.0 * kh1, gh)
            y = y + step * (1.5 * ky1 + 0.5 * ky2)
            h = h + step * (1.5 * kh1 + 0.5 * kh2)
        return gate

    def diode_current(self, d):
        """Diode currents of diode-node moves of (point, half, row)."""
        soft = np.logaddexp(0.0, (d + self.offset) * self.inverse)
        return self.p["ks"] * soft * soft


def in_window(time, window):
    """Samples from the edge to `window` after it. A sample placed on the
    edge or the window's end by a breakpoint stays in when rounding moves it
    by TIME_SLACK, because one sample more or less moves every parameter."""
    return (time >= -TIME_SLACK) & (time <= window + TIME_SLACK)


def uniform_grid(start, stop, step):
    count = max(int(np.ceil((stop - start) / step - 1e-9)), 1)
    return np.linspace(start, stop, count + 1)


def on_grid(grid, time):
    """Index and weight of each time between the points of a uniform grid."""
    place = np.clip((np.asarray(time, float) - grid[0]) / (grid[1] - grid[0]), 0.0, len(grid) - 1.0)
    index = np.minimum(place.astype(int), len(grid) - 2)
    return index, place - index


def sampled(values, pick):
    """Rows of `values` (point, ...) at the times that `pick` places."""
    index, weight = pick
    weight = weight.reshape((-1,) + (1,) * (values.ndim - 1))
    return values[index] * (1.0 - weight) + values[index + 1] * weight


def booster_states(down, up, ut, time, rate, vin=NOMINAL_VIN, hold=True, step=BOOST_RANGES["high"].step):
    """Both halves' nodes and output currents for a VSNS rate(t), with the
    gate current (positive into the gate line) and the sense-pin current,
    integrated from rest at time[0] and read at every time. Without `hold`
    the hold nodes stay at rest, which the edges cannot tell apart."""
    grid = uniform_grid(time[0], time[-1], step)
    rows = BoosterRows([(down, up)], 1, ut, vin, hold)
    gate, sense, nodes = rows.run(grid, np.array([[rate(t)] for t in grid]), keep=True)
    pick = on_grid(grid, time)
    nodes = sampled(nodes[..., 0], pick)
    outputs = rows.output(nodes[:, 2, :, None])[..., 0]
    return {"u": nodes[:, 0, 0], "w": nodes[:, 0, 1], "ddown": nodes[:, 1, 0], "dup": nodes[:, 1, 1],
            "ydown": nodes[:, 2, 0], "yup": nodes[:, 2, 1], "hdown": nodes[:, 3, 0], "hup": nodes[:, 3, 1],
            "out_down": outputs[:, 0], "out_up": outputs[:, 1],
            "gate": sampled(gate[:, 0], pick), "sense": sampled(sense[:, 0], pick)}


def booster_response(down, up, ut, time, rate, vin=NOMINAL_VIN, hold=True, step=BOOST_RANGES["high"].step):
    """Gate current (positive into the gate line) and sense-pin current for a VSNS rate(t)."""
    states = booster_states(down, up, ut, time, rate, vin, hold, step)
    return states["gate"], states["sense"]


def booster_half(**values):
    """One half's parameters, with the dead zone given as its sink current Idz
    and the hold device's threshold Vh at the output's Vto unless given."""
    half = dict(BOOST_START, **HOLD_START)
    half.update(values)
    half.setdefault("vh", half["vto"])
    half["idz"] = 2 * half["i0"] * half.pop("dz")
    return half


def _coded(values, logged):
    """Values over their scale as the fit takes them, the logarithm where `logged`."""
    values = np.array(values, float)
    values[..., logged] = np.log(values[..., logged])
    return values


def _decoded(coded, logged):
    coded = np.array(coded, float)
    coded[..., logged] = np.exp(coded[..., logged])
    return coded


def _halves(vector):
    count = len(BOOST_NAMES)
    return (booster_half(**dict(zip(BOOST_NAMES, vector[:count]))),
            booster_half(**dict(zip(BOOST_NAMES, vector[count:]))))


def fit_booster(runs, ut, sense_capacitance, tag="high", vin=NOMINAL_VIN, log=None):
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
    setting = BOOST_RANGES[tag]
    bias = setting.bias
    start_values = dict(BOOST_START, i0=BOOST_START["i0"] * bias)
    scale = np.array([start_values[n] for n in BOOST_NAMES] * 2)
    count = len(BOOST_NAMES)
    free = np.array([True] * count + [name not in BOOST_UP_FIXED for name in BOOST_NAMES])
    fixed = np.array([1.0] * count + [BOOST_UP_FIXED.get(name, 1.0) / start_values[name] for name in BOOST_NAMES])
    logged = np.array([name in setting.logged for name in BOOST_NAMES] * 2)
    bounds = tuple(_coded(np.array([dict(values, i0=values["i0"] * bias)[n] for n in BOOST_NAMES] * 2)[free]
                          / scale[free], logged[free])
                   for values in (BOOST_LOWER, BOOST_UPPER))

    grid = uniform_grid(0.0, setting.window, setting.step)
    slopes = np.array([[vsns_rate(accel)(t) for accel, *_ in runs] for t in grid])
    picks = []
    for _, time, gate, sense in runs:
        use = in_window(time, setting.window)
        picks.append((on_grid(grid, time[use]), gate[use], sense[use]))

    def batch(coded):
        vectors = np.tile(fixed, (len(coded), 1))
        vectors[:, free] = _decoded(coded, logged[free])
        pairs = [_halves(vector * scale) for vector in vectors]
        gate, sense, _ = BoosterRows(pairs, len(runs), ut, vin, hold=False).run(grid, np.tile(slopes, len(pairs)))
        rows = []
        for k, (down, up) in enumerate(pairs):
            parts = []
            for r, (pick, measured_gate, measured_sense) in enumerate(picks):
                model_gate = sampled(gate[:, k * len(runs) + r], pick)
                model_sense = sampled(sense[:, k * len(runs) + r], pick)
                parts.append((model_gate - measured_gate) / (1e-3 * bias))
                parts.append((model_sense - measured_sense) / (20e-6 * bias))
                parts.append(np.array([(model_gate[0] - measured_gate[0]) / (10e-9 * bias)]))
            parts.append(np.array([idle_output(half, ut) / (10e-9 * bias) for half in (down, up)]))
            parts.append(np.array([50.0 * (down["cs"] + up["cs"] - sense_capacitance) / sense_capacitance]))
            rows.append(np.concatenate(parts))
        return np.array(rows)

    results = []
    for number, vto in enumerate(BOOST_VTO_STARTS):
        start = np.ones(len(scale))
        start[count] = 4.3 / 2.4
        start[[BOOST_NAMES.index("vto"), count + BOOST_NAMES.index("vto")]] = vto / BOOST_START["vto"]
        results.append(converged(f"booster_{tag}_{number + 1}", None, _coded(start, logged)[free], bounds,
                                 BOOST_EVALUATIONS, log, batch=batch, floor=np.where(logged[free], 1.0, 1e-2)))
    best = best_start(results)
    vector = fixed.copy()
    vector[free] = _decoded(best.x, logged[free])
    down, up = _halves(vector * scale)
    return down, up, float(np.sqrt(np.mean(best.fun ** 2)))


def front_diode(down, up, ut, grid, slopes, vin=NOMINAL_VIN):
    """Both halves' diode currents of (point, half, run) on `grid`, which the
    hold does not touch."""
    front = BoosterRows([(down, up)], slopes.shape[1], ut, vin, hold=False)
    return front.diode_current(front.run(grid, slopes, keep=True)[2][:, 1])


def held_response(down, up, ut, time, rate, vin=NOMINAL_VIN):
    """Gate current for a VSNS rate(t) as the hold fit integrates it, on a
    grid of HOLD_STEP from time[0]: the diode currents first, then the mirror
    and hold nodes alone."""
    grid = uniform_grid(time[0], time[-1], HOLD_STEP)
    diode = front_diode(down, up, ut, grid, np.array([[rate(t)] for t in grid]), vin)
    gate = BoosterRows([(down, up)], 1, ut, vin, hold=True).run_held(grid, diode)
    return sampled(gate[:, 0], on_grid(grid, time))


def fit_hold(runs, down, up, ut, vin=NOMINAL_VIN, log=None):
    """Fit each half's hold node (Ch, Kh, Kc) to high-range turns of
    (acceleration, turn, time, gate current), with the halves as fitted to the
    edges and their Rh and Irec as given. A droop that turns holds the pull-up
    half and a rise that turns the pull-down half, so each half's hold is
    fitted to its own turns. Returns the two halves with their hold filled in,
    and the rms of the residual over every turn."""
    if not any(a < 0 for a, *_ in runs) or not any(a > 0 for a, *_ in runs):
        raise FitError("hold-off: turns of both signs are needed, one for each half's hold")
    scale = np.array([HOLD_START[n] for n in HOLD_NAMES])
    bounds = tuple(np.log(np.array([values[n] for n in HOLD_NAMES]) / scale) for values in (HOLD_LOWER, HOLD_UPPER))
    grid = uniform_grid(0.0, HOLD_WINDOW, HOLD_STEP)
    halves = {"down": dict(down), "up": dict(up)}
    parts = []
    for name, sign in (("up", -1.0), ("down", 1.0)):
        turns = [run for run in runs if run[0] * sign > 0]
        slopes = np.array([[vsns_rate(accel, turn)(t) for accel, turn, *_ in turns] for t in grid])
        picks = [(on_grid(grid, time[in_window(time, HOLD_WINDOW)]), gate[in_window(time, HOLD_WINDOW)])
                 for _, _, time, gate in turns]
        diode = front_diode(halves["down"], halves["up"], ut, grid, slopes, vin)

        def batch(coded, name=name, turns=turns, diode=diode, picks=picks):
            pairs = []
            for vector in coded:
                trial = dict(halves, **{name: dict(halves[name], **dict(zip(HOLD_NAMES, np.exp(vector) * scale)))})
                pairs.append((trial["down"], trial["up"]))
            gate = BoosterRows(pairs, len(turns), ut, vin, hold=True).run_held(grid, np.tile(diode, len(pairs)))
            return np.array([np.concatenate([np.tanh(sampled(gate[:, k * len(turns) + r], pick) / HOLD_SPAN)
                                             - np.tanh(measured / HOLD_SPAN)
                                             for r, (pick, measured) in enumerate(picks)])
                             for k in range(len(pairs))])

        results = []
        for number, capacitance in enumerate(HOLD_CH_STARTS):
            start = np.zeros(len(scale))
            start[HOLD_NAMES.index("ch")] = np.log(capacitance / HOLD_START["ch"])
            results.append(converged(f"hold_{name}_{number + 1}", None, start, bounds, HOLD_EVALUATIONS, log,
                                     batch=batch, floor=1.0))
        best = best_start(results)
        halves[name].update(zip(HOLD_NAMES, np.exp(best.x) * scale))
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
SINK_EVALUATIONS = 200


def output_sink(**values):
    return dict(SINK_START, **values)


def sink_rows(sinks, drive, clear, grid, ut):
    """Sink current of each sink at every point of `grid`, by ROS2 steps,
    for the halves' output currents over their mirror counts, drive (pull-up)
    and clear (pull-down), each of (point, run). Returns (point, sink, run)."""
    keys = ("c", "kd", "vt", "ib", "iz", "n", "rd", "rk")
    p = {key: np.array([[sink[key]] for sink in sinks], float) for key in keys}
    inverse = 1.0 / (2.0 * BOOST_SLOPE * ut)
    feed = p["ib"] * np.tanh(p["rd"] * drive[:, None, :] / p["ib"])
    off = p["iz"] + p["rk"] * clear[:, None, :]

    def field(s, n):
        z = (s - p["vt"]) * inverse
        soft = np.logaddexp(0.0, z)
        ts = np.tanh(s / BOOST_VSAT)
        diode = p["kd"] * soft * soft
        slope = -(off[n] * (1.0 - ts * ts) / BOOST_VSAT + 2.0 * p["kd"] * soft * expit(z) * inverse) / p["c"]
        return (feed[n] - off[n] * ts - diode) / p["c"], slope, diode

    level = np.zeros((len(sinks), drive.shape[1]))
    current = np.empty((len(grid), len(sinks), drive.shape[1]))
    for n in range(len(grid)):
        first, slope, diode = field(level, n)
        current[n] = p["n"] * diode
        if n == len(grid) - 1:
            break
        step = grid[n + 1] - grid[n]
        gh = ROS2_GAMMA * step
        k1 = first / (1.0 - gh * slope)
        k2 = (field(level + step * k1, n + 1)[0] - 2.0 * k1) / (1.0 - gh * slope)
        level = level + step * (1.5 * k1 + 0.5 * k2)
    return current


def sink_response(sink, down, up, ut, time, states, step=BOOST_RANGES["high"].step):
    """Sink current from VOUT at `time` for the halves' output currents in
    `states` at the same times, taken as straight between them."""
    time = np.asarray(time, float)
    grid = uniform_grid(time[0], time[-1], step)
    drive = np.interp(grid, time, states["out_up"] / up["m"])[:, None]
    clear = np.interp(grid, time, states["out_down"] / down["m"])[:, None]
    return sampled(sink_rows([sink], drive, clear, grid, ut)[:, 0, 0], on_grid(grid, time))


def fit_sink(runs, down, up, ut, tag="high", vin=NOMINAL_VIN, log=None, **fixed):
    """Fit the sink's (Csk, Kd, Vtd, Ib) to sink runs of (acceleration, turn,
    time, sink current), with the halves as fitted and the netlist's ratios
    and off current in `fixed`. Returns the sink and the rms of the residual,
    whose current part is in units of N Ib at its start."""
    if len(runs) < 2:
        raise FitError("sink: at least two sink runs are needed")
    setting = BOOST_RANGES[tag]
    bias = setting.bias
    start_values = output_sink(**fixed)
    start_values["ib"] = SINK_START["ib"] * bias
    full_scale = start_values["n"] * start_values["ib"]
    floor = SINK_FLOOR * bias
    scale = np.array([start_values[n] for n in SINK_NAMES])
    bounds = tuple(np.array([dict(values, ib=values["ib"] * bias)[n] for n in SINK_NAMES]) / scale
                   for values in (SINK_LOWER, SINK_UPPER))

    # a sink run never turns, so no half is held in it
    grid = uniform_grid(0.0, setting.sink_window, setting.step)
    slopes = np.array([[vsns_rate(accel, turn, stop=True)(t) for accel, turn, *_ in runs] for t in grid])
    rows = BoosterRows([(down, up)], len(runs), ut, vin, hold=False)
    _, _, nodes = rows.run(grid, slopes, keep=True)
    outputs = rows.output(nodes[:, 2])
    drive, clear = outputs[:, 1] / up["m"], outputs[:, 0] / down["m"]
    picks = []
    for _, _, time, current in runs:
        use = in_window(time, setting.sink_window)
        picks.append((on_grid(grid, time[use]), current[use]))

    def batch(coded):
        sinks = [dict(start_values, **dict(zip(SINK_NAMES, vector * scale))) for vector in coded]
        model = sink_rows(sinks, drive, clear, grid, ut)
        return np.array([np.concatenate([part for r, (pick, measured) in enumerate(picks)
                                         for part in ((sampled(model[:, k, r], pick) - measured) / full_scale,
                                                      0.1 * np.log((sampled(model[:, k, r], pick) + floor)
                                                                   / (np.maximum(measured, 0.0) + floor)))])
                         for k in range(len(sinks))])

    result = converged(f"sink_{tag}", None, np.ones(len(scale)), bounds, SINK_EVALUATIONS, log, batch=batch)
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


def fit_divider_caps(ru, rtrim, runs, log=None):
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

    result = converged("divider", residual, [1.0, 0.1, 0.02, 10.0], ([0, 0, 0, 0.01], [20, 20, 20, 1000]),
                       SMALL_EVALUATIONS, log)
    if np.abs(result.fun).max() > 0.02:
        raise FitError(f"divider: worst transfer error {np.abs(result.fun).max():.3f}")
    return tuple(result.x * scale)
