# ============================================================================
# test_model_fit.py : model parameter fits and block-run readers
# ============================================================================

import numpy as np
import pytest

from model import bench, blocks, fit
from model.blocks import BlockLogError
from model.fit import FitError

UT = fit.thermal_voltage(27.0)


# --- Fits on curves with a known answer -------------------------------------------------

def test_tanh_fit_recovers_its_parameters():
    vd = np.linspace(-0.09, 0.09, 13)
    current = fit.amplifier_current(2.5e-6, 3.1e-6, 88e-6, -0.4e-3, vd)
    isource, isink, gm, vos = fit.fit_tanh(vd, current)
    assert isource == pytest.approx(2.5e-6, rel=1e-3)
    assert isink == pytest.approx(3.1e-6, rel=1e-3)
    assert gm == pytest.approx(88e-6, rel=1e-3)
    assert vos == pytest.approx(-0.4e-3, abs=2e-6)


def test_tanh_fit_tells_source_from_sink_and_keeps_the_offset_sign():
    vd = np.linspace(-0.09, 0.09, 13)
    for offset, source, sink in ((1e-3, 5.8e-6, 9.7e-6), (-1e-3, 9.7e-6, 5.8e-6)):
        values = fit.fit_tanh(vd, fit.amplifier_current(source, sink, 200e-6, offset, vd))
        assert values[0] == pytest.approx(source, rel=1e-2)
        assert values[1] == pytest.approx(sink, rel=1e-2)
        assert values[3] == pytest.approx(offset, rel=1e-2)


def test_tanh_fit_refuses_an_output_that_never_changes_sign():
    vd = np.linspace(-0.09, 0.09, 13)
    with pytest.raises(FitError):
        fit.fit_tanh(vd, np.full(13, 1e-6))


@pytest.mark.parametrize("drive", [0.6e-6, -0.6e-6, 0.0])
def test_output_rest_is_taken_net_of_the_amplifier_drive(drive):
    vgate = np.linspace(0.5, 1.4, 10)
    current = drive - 1.2e-7 * (vgate - 0.95)
    go, rest = fit.output_rest(vgate, current, drive)
    assert go == pytest.approx(1.2e-7, rel=1e-6)
    assert rest == pytest.approx(0.95, abs=1e-6)
    if drive:
        assert abs(fit.output_rest(vgate, current, 0.0)[1] - 0.95) > 4.0


def test_load_law_recovers_a_quadratic_in_log_load():
    load = np.array([50e-6, 0.3e-3, 1.3e-3, 5e-3, 14e-3])
    coef = np.array([-8.5, 0.55, 0.03])
    values = fit.load_law_value(coef, load)
    assert fit.load_law(load, values) == pytest.approx(coef, rel=1e-6)


def test_pass_fit_reproduces_a_known_array():
    truth = np.array([0.27, 1.04, -0.63, -1.52, -1.48, 5.97, -6.63, 0.41, -0.23, 0.59, 0.09, 0.62])
    vsg, vsd = np.meshgrid(np.arange(0.3, 1.51, 0.05), np.arange(0.2, 1.01, 0.2))
    current = fit.pass_current(truth, vsg.ravel(), vsd.ravel(), UT)
    values, rms, worst = fit.fit_pass(vsg.ravel(), vsd.ravel(), current, UT)
    assert worst < 1e-3
    check = fit.pass_current(values, np.array([0.7, 1.05]), np.array([0.6, 0.6]), UT)
    assert check == pytest.approx(fit.pass_current(truth, np.array([0.7, 1.05]), np.array([0.6, 0.6]), UT), rel=2e-3)
    assert values[7] == pytest.approx(truth[7], rel=0.02)


def test_pass_fit_refuses_too_few_points():
    with pytest.raises(FitError):
        fit.fit_pass([0.8, 0.9], [0.6, 0.6], [1e-4, 1e-3], UT)


def test_gate_capacitance_fit_recovers_its_parameters():
    vsg = np.array([0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3])
    truth = (3.5e-12, 1.2e-12, 0.85, 0.15)
    values = fit.fit_gate_capacitance(vsg, fit.gate_capacitance(truth, vsg))
    assert values == pytest.approx(truth, rel=1e-3)


def test_gate_capacitance_fit_lets_one_notch_go_but_not_two():
    vsg = np.array([0.5, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3])
    truth = (3.0e-12, 1.2e-12, 0.85, 0.15)
    capacitance = fit.gate_capacitance(truth, vsg)
    capacitance[1] *= 0.3
    assert fit.fit_gate_capacitance(vsg, capacitance) == pytest.approx(truth, rel=0.02)
    capacitance[4] *= 0.3
    with pytest.raises(FitError):
        fit.fit_gate_capacitance(vsg, capacitance)


CODES = np.arange(32)


def divider_points(ru, rtrim, codes=CODES, vout=1.2):
    vfb = vout * fit.divider_ratio(ru, rtrim, codes)
    current = np.full(len(codes), vout / (12 * ru + 32 * rtrim))
    return vout, codes, vfb, current


def test_divider_string_fit_recovers_its_units():
    assert fit.fit_divider_string(*divider_points(25e3, 314.0)) == pytest.approx((25e3, 314.0), rel=1e-9)
    assert fit.fit_divider_string(*divider_points(25e3, 314.0, [0, 16, 31])) == pytest.approx((25e3, 314.0), rel=1e-9)


def test_divider_string_fit_tells_a_double_trim_unit_apart():
    ru, rtrim = fit.fit_divider_string(*divider_points(24e3, 628.0))
    assert (ru, rtrim) == pytest.approx((24e3, 628.0), rel=1e-9)
    assert fit.divider_ratio(ru, rtrim, 0) - fit.divider_ratio(ru, rtrim, 31) == pytest.approx(31 * 628.0 / 308096)


def test_divider_ratio_falls_as_the_code_rises_and_is_a_half_at_code_16():
    ratio = fit.divider_ratio(25e3, 314.0, CODES)
    assert ratio[16] == 0.5 and np.all(np.diff(ratio) < 0)
    assert 0.6 / ratio[0] == pytest.approx(1.1625, abs=1e-3) and 0.6 / ratio[31] == pytest.approx(1.2375, abs=1e-3)


@pytest.mark.parametrize("change", ["reversed", "missing_31", "offset", "current", "twice", "outside"])
def test_divider_string_fit_refuses_garbled_points(change):
    vout, codes, vfb, current = divider_points(25e3, 314.0)
    codes, vfb, current = codes.copy(), vfb.copy(), current.copy()
    if change == "reversed":
        vfb = vfb[::-1].copy()
    elif change == "missing_31":
        codes, vfb, current = codes[:-1], vfb[:-1], current[:-1]
    elif change == "offset":
        vfb[5] += 0.5 * 1.2 * 314.0 / 310048
    elif change == "current":
        current[20] *= 1.01
    elif change == "twice":
        codes[3] = 4
    elif change == "outside":
        vfb[0] = 1.3
    with pytest.raises(FitError):
        fit.fit_divider_string(vout, codes, vfb, current)


def divider_runs(truth, ru=25e3, rtrim=314.0):
    freq = np.logspace(3, 9, 31)
    return [(code, freq, fit.divider_transfer(ru, rtrim, code, *truth, freq)) for code in (0, 16, 31)]


def test_divider_transfer_is_the_ratio_at_dc_and_the_capacitors_above_the_tree():
    freq = np.array([1.0, 1e12])
    low, high = fit.divider_transfer(25e3, 314.0, 0, 1e-12, 0.17e-12, 8e-15, 12e3, freq)
    assert low.real == pytest.approx(fit.divider_ratio(25e3, 314.0, 0), rel=1e-6)
    assert high.real == pytest.approx(1e-12 / (1e-12 + 8e-15), rel=1e-3)


def test_divider_caps_fit_recovers_the_capacitors_and_the_tree():
    truth = (0.95e-12, 0.17e-12, 8e-15, 11.7e3)
    assert fit.fit_divider_caps(25e3, 314.0, divider_runs(truth)) == pytest.approx(truth, rel=1e-3)


def test_divider_caps_fit_refuses_a_transfer_it_cannot_describe():
    runs = divider_runs((0.95e-12, 0.17e-12, 8e-15, 11.7e3))
    garbled = [(code, freq, transfer[::-1]) for code, freq, transfer in runs]
    with pytest.raises(FitError):
        fit.fit_divider_caps(25e3, 314.0, garbled)
    with pytest.raises(FitError):
        fit.fit_divider_caps(25e3, 314.0, runs[:1])


def divider_log(folder, truth=(0.95e-12, 0.17e-12, 8e-15, 11.7e3)):
    vout, codes, vfb, current = divider_points(25e3, 314.0)
    log = "".join(f"div_dc code = {c} vout = {vout} vfb = {v:.9g} iout = {i:.9g}\n" for c, v, i in zip(codes, vfb, current))
    rows = []
    for code, freq, transfer in divider_runs(truth):
        log += f"div_ac code = {code}\n"
        rows.append(np.column_stack([freq, transfer.real, transfer.imag, freq, 0 * freq, 0 * freq]))
    np.savetxt(folder / "div_ac.txt", np.vstack(rows))
    return log


def test_the_divider_block_fit_reads_every_code_and_transfer(tmp_path):
    params = bench.fit_div_block({"div": bench.Run(tmp_path, divider_log(tmp_path), 1.0)})
    assert [entry.fit for entry in params.pop(bench.CONVERGENCE)] == ["divider"]
    assert params == pytest.approx({"ru": 25e3, "rtrim": 314.0, "cdiv": 0.95e-12, "ctap": 0.17e-12,
                                    "cfb": 8e-15, "rsw": 11.7e3}, rel=1e-3)


@pytest.mark.parametrize("change", [("vout = 1.2 vfb = 0.6 ", "vout = 1.3 vfb = 0.6 "), ("div_ac code = 31\n", ""),
                                    (" iout", " iuot"), ("div_dc code = 7", "div_dc code = x7")])
def test_a_garbled_divider_log_is_refused(tmp_path, change):
    log = divider_log(tmp_path)
    assert change[0] in log
    with pytest.raises(BlockLogError):
        bench.fit_div_block({"div": bench.Run(tmp_path, log.replace(*change, 1), 1.0)})


def test_booster_response_turns_on_later_for_a_slower_droop():
    down = fit.booster_half()
    up = fit.booster_half(cs=4.3e-12, m=8.0)
    accel = 100e-6 / 1e-9 / 200.5e-12
    time = np.linspace(0, 45e-9, 226)
    onset = []
    for k in (-2.0, -1.0, -0.5):
        gate, sense = fit.booster_response(down, up, UT, time, lambda t, k=k: k * accel * t)
        assert gate.min() < -100e-6 and sense[-1] < 0
        onset.append(time[np.argmax(gate < -100e-6)])
    assert onset[0] < onset[1] < onset[2]


def sense_lag(name, gain, diode_capacitance):
    """Mean delay of one half's diode current after VSNS starts moving at a
    constant small rate that fires that half, from the integral of the part
    still to come."""
    halves = {"down": fit.booster_half(), "up": fit.booster_half(cs=4.3e-12, m=8.0)}
    halves[name] = dict(halves[name], a=gain, cd=diode_capacitance)
    half = halves[name]
    rate = (0.02 if name == "up" else -0.02) * half["i0"] / half["cs"]
    time = np.linspace(0.0, 400e-9, 4001)
    states = fit.booster_states(halves["down"], halves["up"], UT, time, lambda t: rate if t > 0 else 0.0, hold=False)
    current = half["ks"] * fit.ekv(states[f"d{name}"] + fit.sense_offset(half, UT), UT, fit.BOOST_SLOPE)
    rise = current - half["i0"]
    assert rise[-1] == pytest.approx(abs(half["cs"] * rate), rel=0.02)
    return np.trapezoid(1.0 - rise / rise[-1], time), half


def diode_conductance(half):
    step = 1e-6
    offset = fit.sense_offset(half, UT)
    levels = half["ks"] * fit.ekv(np.array([offset - step, offset + step]), UT, fit.BOOST_SLOPE)
    return (levels[1] - levels[0]) / (2 * step)


@pytest.mark.parametrize("name, gain, diode_capacitance", [("down", 4.0, 0.3e-12), ("down", 9.0, 0.3e-12),
                                                          ("down", 4.0, 1.2e-12), ("up", 4.0, 0.3e-12)])
def test_a_regulated_sense_node_and_its_diode_node_lag_by_their_own_poles(name, gain, diode_capacitance):
    lag, half = sense_lag(name, gain, diode_capacitance)
    conductance = diode_conductance(half)
    sense_pole = (half["cs"] + half["cx"]) / ((1 + gain) * conductance)
    assert lag == pytest.approx(sense_pole + diode_capacitance / conductance, rel=0.03)


def test_the_stage_swing_bounds_the_sense_node_conductance():
    down = fit.booster_half(vst=0.3)
    assert fit.regulated(down, 1e-4) == pytest.approx(down["a"] * 1e-4, rel=1e-3)
    assert fit.regulated(down, 1.0) == pytest.approx(0.3, rel=1e-3)
    assert fit.regulated(down, -1.0) == pytest.approx(-0.3, rel=1e-3)


def booster_runs(down, up, accel, time, rates):
    runs = []
    for k in rates:
        gate, sense = fit.booster_response(down, up, UT, time, lambda t, k=k: k * accel * max(t, 0.0))
        runs.append((k * accel, time, gate, sense))
    return runs


def onset(time, current, level):
    crossed = current < level if level < 0 else current > level
    assert crossed.any()
    return time[np.argmax(crossed)]


def test_booster_fit_recovers_a_known_booster():
    down = fit.booster_half(cy=0.3e-12, vto=0.5)
    up = fit.booster_half(cs=4.3e-12, a=0.0, m=8.0)
    accel = 100e-6 / 1e-9 / 200.5e-12
    time = np.linspace(-2e-9, 30e-9, 161)
    runs = booster_runs(down, up, accel, time, (-1.0, -2.0, 1.0, 2.0))
    fitted_down, fitted_up, rms = fit.fit_booster(runs, UT, 6.7e-12)
    assert rms < 0.05
    for accel_run, _, truth, _ in (runs[0], runs[2]):
        gate, _ = fit.booster_response(fitted_down, fitted_up, UT, time, lambda t: accel_run * max(t, 0.0))
        level = 100e-6 if accel_run > 0 else -100e-6
        assert onset(time, gate, level) == pytest.approx(onset(time, truth, level), abs=0.5e-9)
        assert np.abs(gate - truth).max() < 0.02 * np.abs(truth).max()


def test_booster_fit_recovers_a_known_low_range_booster():
    down = fit.booster_half(i0=0.8e-6, dz=1.75, cy=0.3e-12, vto=0.65)
    up = fit.booster_half(i0=0.8e-6, cs=4.3e-12, a=0.0, m=4.0, vto=0.65)
    assert max(fit.idle_output(down, UT), fit.idle_output(up, UT)) < 1e-9
    accel = 1e-6 / 1e-9 / 200.5e-12
    time = np.linspace(-20e-9, 250e-9, 68)
    runs = booster_runs(down, up, accel, time, (-2.0, -4.0, 2.0, 4.0))
    fitted_down, fitted_up, rms = fit.fit_booster(runs, UT, 6.7e-12, "low")
    assert rms < 0.01

    # A half's currents and capacitances can scale together, and the pin
    # capacitance ties only the two halves' sum, so the fit is held to each
    # half's dead zone over twice its idle current and to its slope threshold.
    for truth, fitted in ((down, fitted_down), (up, fitted_up)):
        assert fitted["i0"] == pytest.approx(0.8e-6, rel=0.15)
        assert fitted["idz"] / fitted["i0"] == pytest.approx(truth["idz"] / truth["i0"], rel=0.02)
        threshold = (truth["idz"] / 2 - truth["i0"]) / truth["cs"]
        assert (fitted["idz"] / 2 - fitted["i0"]) / fitted["cs"] == pytest.approx(threshold, rel=0.02)
    for accel_run, _, truth, _ in (runs[0], runs[2]):
        gate, _ = fit.booster_response(fitted_down, fitted_up, UT, time, lambda t: accel_run * max(t, 0.0))
        level = 20e-6 if accel_run > 0 else -20e-6
        assert onset(time, gate, level) == pytest.approx(onset(time, truth, level), abs=4e-9)
        assert gate[-1] == pytest.approx(truth[-1], rel=0.01)
        assert np.abs(gate - truth).max() < 0.01 * np.abs(truth).max()


def test_booster_fit_turns_off_each_half_at_rest():
    # both halves of this booster idle at tens of nA, which the runs alone
    # cannot tell from zero because the two idle currents cancel
    down = fit.booster_half(vto=0.35)
    up = fit.booster_half(cs=4.3e-12, a=0.0, m=8.0, vto=0.35)
    assert min(fit.idle_output(down, UT), fit.idle_output(up, UT)) > 30e-9
    runs = booster_runs(down, up, 100e-6 / 1e-9 / 200.5e-12, np.linspace(-2e-9, 30e-9, 65), (-1.0, -2.0, 1.0, 2.0))
    fitted_down, fitted_up, _ = fit.fit_booster(runs, UT, 6.7e-12)
    assert max(fit.idle_output(fitted_down, UT), fit.idle_output(fitted_up, UT)) < 5e-9


def test_booster_fit_refuses_droops_alone():
    time = np.linspace(0, 45e-9, 10)
    runs = [(-k * 5e14, time, np.zeros(10), np.zeros(10)) for k in (0.5, 1.0, 2.0, 3.0)]
    with pytest.raises(FitError):
        fit.fit_booster(runs, UT, 6.7e-12)


def test_hold_fit_recovers_a_known_hold_off():
    # The turns fix when each held half fires, and Ch, Kh and Kc only
    # loosely, because a stronger hold device can stand in for a slower
    # hold node.
    down = fit.booster_half(cy=0.3e-12, vto=0.5, ch=34e-15, kh=6e-6, kc=0.15e-6)
    up = fit.booster_half(cs=4.3e-12, a=0.0, m=8.0, ch=30e-15, kh=7e-6, kc=0.08e-6)
    accel = 100e-6 / 1e-9 / 200.5e-12
    time = np.linspace(-2e-9, fit.HOLD_WINDOW, 206)
    runs = []
    for k in (-1.0, -2.0, 1.0, 2.0):
        runs.append((k * accel, 15e-9, time, fit.held_response(down, up, UT, time, fit.vsns_rate(k * accel, 15e-9))))
    start = [dict(half, **{name: fit.HOLD_START[name] for name in fit.HOLD_NAMES}) for half in (down, up)]
    fitted_down, fitted_up, rms = fit.fit_hold(runs, *start, UT)
    assert rms < 0.005
    for truth, fitted in ((down, fitted_down), (up, fitted_up)):
        for name in fit.HOLD_NAMES:
            assert 0.5 < fitted[name] / truth[name] < 2.0
    for accel_run, turn, _, truth in runs:
        gate = fit.held_response(fitted_down, fitted_up, UT, time, fit.vsns_rate(accel_run, turn))
        level = 100e-6 if accel_run < 0 else -100e-6
        late = time > 2 * turn
        assert onset(time[late], gate[late], level) == pytest.approx(onset(time[late], truth[late], level), abs=1e-9)


def test_hold_fit_refuses_turns_of_one_sign():
    time = np.linspace(0, fit.HOLD_WINDOW, 10)
    runs = [(k * 5e14, 15e-9, time, np.zeros(10)) for k in (1.0, 2.0)]
    with pytest.raises(FitError):
        fit.fit_hold(runs, fit.booster_half(), fit.booster_half(), UT)


def test_sink_fit_recovers_a_known_sink():
    down = fit.booster_half(cy=0.3e-12, vto=0.5)
    up = fit.booster_half(cs=4.3e-12, a=0.0, m=8.0)
    truth = fit.output_sink(c=0.2e-12, kd=1.2e-6, vt=0.6, ib=15e-6)
    accel = 100e-6 / 1e-9 / 200.5e-12
    time = np.linspace(-20e-9, fit.BOOST_RANGES["high"].sink_window, 400)
    runs = []
    for k in (0.5, 1.0):
        states = fit.booster_states(down, up, UT, time, fit.vsns_rate(k * accel, 30e-9, stop=True), hold=False)
        runs.append((k * accel, 30e-9, time, fit.sink_response(truth, down, up, UT, time, states)))
    sink, rms = fit.fit_sink(runs, down, up, UT)
    assert rms < 0.01
    for name in fit.SINK_NAMES:
        assert sink[name] == pytest.approx(truth[name], rel=0.03)
    current = runs[1][3]
    peak = np.argmax(current)
    assert current[peak] > 100e-6 and current[-1] < 1e-3 * current[peak]
    states = fit.booster_states(down, up, UT, time, fit.vsns_rate(accel, 30e-9, stop=True), hold=False)
    assert np.abs(fit.sink_response(sink, down, up, UT, time, states) - current).max() < 0.02 * current[peak]


def test_sink_fit_refuses_a_single_run():
    time = np.linspace(0, 1e-6, 10)
    with pytest.raises(FitError):
        fit.fit_sink([(5e14, 30e-9, time, np.zeros(10))], fit.booster_half(), fit.booster_half(), UT)


def test_the_bound_shuts_the_pull_up_below_its_current_only():
    current = np.array([0.5, 0.9, 1.0, 1.1, 2.0]) * 264e-6
    factor = fit.bound_factor(current, 264e-6)
    assert factor[2] == pytest.approx(0.5)
    assert factor[0] < 2e-3 and factor[-1] > 1 - 2e-3
    assert np.all(np.diff(factor) > 0)
    assert fit.bound_factor(0.0, 33e-6) < 1e-20


# --- Block logs and data files ---------------------------------------------------------------

def test_echo_lines_are_read_as_numbers():
    log = "junk\ncomp_cap cmiller = 3.91489E-12 cvout = 3.97116E-12\ncomp_cap cgate = 3.98E-12\n"
    assert blocks.read_one(log, "comp_cap") == {"cmiller": 3.91489e-12, "cvout": 3.97116e-12, "cgate": 3.98e-12}


@pytest.mark.parametrize("log", ["", "comp_cap cmiller = \n", "comp_cap cmiller = 3.9E-12x\n", "comp_cap\n"])
def test_a_missing_or_garbled_echo_line_is_refused(log):
    with pytest.raises(BlockLogError):
        blocks.read_one(log, "comp_cap")


@pytest.mark.parametrize("log", ["Error: no such vector\nSimulation executed from .control section\n",
                                 "Warning: source stepping failed\nSimulation executed from .control section\n",
                                 "half a run, cut short\n"])
def test_a_failed_or_cut_run_is_refused(log):
    with pytest.raises(BlockLogError):
        blocks.check_log(log, "pass")


def test_a_missing_data_file_is_refused(tmp_path):
    with pytest.raises(BlockLogError):
        blocks.read_columns(tmp_path / "pass_dc_high.txt", 3)


def test_a_data_file_with_the_wrong_columns_is_refused(tmp_path):
    path = tmp_path / "comp_tran.txt"
    path.write_text("1e-9 1e-6 1e-9 2e-6\n2e-9 1e-6 2e-9 2e-6\n")
    with pytest.raises(BlockLogError):
        blocks.read_columns(path, 3)
    path.write_text("1e-9 1e-6 1e-9\n2e-9 garbled 2e-9\n")
    with pytest.raises(BlockLogError):
        blocks.read_columns(path, 2)


def test_appended_runs_are_cut_where_time_restarts():
    time = np.concatenate([np.linspace(0, 1, 5)] * 3)
    assert [len(p) for p in blocks.split_restarts(time, 3)] == [5, 5, 5]
    with pytest.raises(BlockLogError):
        blocks.split_restarts(time, 4)


def test_a_garbled_comp_log_stops_the_fit(tmp_path):
    log = "comp_supply isupply = 3E-05\ncomp_cap cmiller = oops\nSimulation executed from .control section\n"
    with pytest.raises(BlockLogError):
        bench.fit_comp_range({"comp_high": bench.Run(tmp_path, log, 1.0)}, UT, "high")


def low_range_run(folder, stop=460e-9, log_change=("", "")):
    """A low-range comp run of two flat runs, with its log edited by log_change."""
    log = ("comp_supply isupply = 1.1E-05 icomp = 8.9E-06 ibst = 2E-07\n"
           "comp_cap csense = 7.2E-12\n")
    time = 1e-6 + np.arange(-40e-9, stop, 2e-9)
    pieces = []
    for k in (-1, 1):
        log += f"comp_run k = {k} tedge = 1e-06 a = 4.98753E+12\n"
        pieces.append(np.column_stack([time, np.zeros_like(time), time, np.zeros_like(time)]))
    np.savetxt(folder / "comp_tran_low.txt", np.vstack(pieces))
    return {"comp_low": bench.Run(folder, log.replace(*log_change), 1.0)}


@pytest.mark.parametrize("log_change", [
    ("ibst = 2E-07", "ibst = 2E-0x7"),
    ("ibst = 2E-07", ""),
    (" a = 4.98753E+12", ""),
    ("comp_run", "comp_ran"),
    ("comp_cap csense = 7.2E-12\n", ""),
])
def test_a_garbled_low_range_log_is_refused(tmp_path, log_change):
    with pytest.raises(BlockLogError):
        bench.fit_comp_range(low_range_run(tmp_path, log_change=log_change), UT, "low")


def test_a_low_range_run_without_its_data_or_cut_inside_its_window_is_refused(tmp_path):
    runs = low_range_run(tmp_path, stop=400e-9)
    with pytest.raises(BlockLogError, match="window"):
        bench.fit_comp_range(runs, UT, "low")
    (tmp_path / "comp_tran_low.txt").unlink()
    with pytest.raises(BlockLogError, match="missing"):
        bench.fit_comp_range(runs, UT, "low")


def test_a_low_range_log_without_its_sink_runs_is_refused(tmp_path):
    with pytest.raises(BlockLogError, match="comp_sink"):
        bench.fit_comp_range(low_range_run(tmp_path), UT, "low")


def staircase(stepped, *others):
    """wrdata columns of one staircase run with two points on each step, as
    the case keeps them."""
    stepped = np.repeat(stepped, 2)
    time = 1e-6 * np.arange(len(stepped))
    columns = [stepped] + [other(stepped) for other in others]
    return np.column_stack([value for column in columns for value in (time, column)])


def test_a_staircase_gives_the_last_point_of_each_step(tmp_path):
    run = staircase(np.array([0.1, 0.2, 0.3]), lambda v: 10 * v)
    run[1::2, 3] += 1.0
    np.savetxt(tmp_path / "stairs.txt", np.vstack([run, run]))
    stepped, (other,) = blocks.read_staircase(tmp_path / "stairs.txt", 2)
    assert stepped == pytest.approx([0.1, 0.2, 0.3] * 2)
    assert other == pytest.approx([2.0, 3.0, 4.0] * 2)


def test_staircase_runs_of_different_lengths_are_refused(tmp_path):
    np.savetxt(tmp_path / "stairs.txt", np.vstack([staircase(np.array([0.1, 0.2, 0.3])),
                                                   staircase(np.array([0.1, 0.2]))]))
    with pytest.raises(BlockLogError, match="numbers of steps"):
        blocks.read_staircase(tmp_path / "stairs.txt", 1)


def test_a_pass_sweep_short_of_the_fitted_span_is_refused(tmp_path):
    run = staircase(np.arange(0.5, 1.31, 0.05), lambda v: 0.6 + 0 * v, lambda v: -1e-3 * v,
                    lambda v: 1e-6 * v, lambda v: 1e-6 * v)
    rows = np.vstack([run] * 5)
    for tag in ("high", "low"):
        np.savetxt(tmp_path / f"pass_dc_{tag}.txt", rows)
    runs = {name: bench.Run(tmp_path, "", 1.0) for name in ("pass_high", "pass_low", "pass_cap")}
    with pytest.raises(BlockLogError, match="fitted span"):
        bench.fit_pass_block(runs, 1.8, UT)


def test_a_booster_run_that_ends_inside_the_fit_window_is_refused(tmp_path):
    log = ("comp_supply isupply = 3.3E-05 icomp = 3.1E-05 ibst = 2E-07\n"
           "comp_cap cmiller = 3.9E-12 cvout = 4E-12\ncomp_cap cgate = 4E-12\ncomp_cap csense = 6.7E-12\n")
    time = 1e-6 + np.arange(-4e-9, 40e-9, 0.2e-9)
    pieces = []
    for k in (-1, 1):
        log += f"comp_run k = {k} tedge = 1e-06 a = 4.98753E+14\n"
        pieces.append(np.column_stack([time, np.zeros_like(time), time, np.zeros_like(time)]))
    np.savetxt(tmp_path / "comp_tran_high.txt", np.vstack(pieces))
    with pytest.raises(BlockLogError, match="window"):
        bench.fit_comp_range({"comp_high": bench.Run(tmp_path, log, 1.0)}, UT, "high")


# --- Deck parts ------------------------------------------------------------------------------------

def test_a_part_keeps_the_circuit_and_its_own_analyses_only():
    text = blocks.compose("ea", "HEADER", "NETLIST", "out_low")
    assert text.splitlines()[1:3] == [".include HEADER", ".include NETLIST"]
    assert "xea" in text and "set num_threads=1" in text and ".endc" in text
    assert "ea_out_low.txt" in text and "alter vrng dc = 0" in text
    assert "ea_dc_high.txt" not in text and "ea_cap" not in text and "ea_out_high.txt" not in text


def test_a_whole_deck_keeps_every_part_in_order():
    text = blocks.compose("pass", "HEADER", "NETLIST")
    assert text.index("pass_dc_high.txt") < text.index("pass_dc_low.txt") < text.index("pass_cap range")


def test_an_unknown_part_is_refused():
    with pytest.raises(BlockLogError):
        blocks.compose("ea", "HEADER", "NETLIST", "nopart")


def test_the_bench_runs_every_part_of_every_block_deck_once(tmp_path):
    corner = {"corner": "tt", "vdd": 1.8, "temp": 27.0}
    jobs = {job.name: job for job in bench.bench_jobs(tmp_path, "HEADER", "NETLIST", corner)}
    fits = [name for name in jobs["card"].needs]
    assert all(not jobs[name].spice for name in fits)
    for block in blocks.BLOCKS:
        runs = [f"{block}_{part}" for part in blocks.parts(block)] or [block]
        assert all(jobs[name].spice and not jobs[name].needs for name in runs)
        needed = sorted(run for name in fits for run in jobs[name].needs if run.startswith(block))
        assert needed == sorted(runs)
    assert jobs["comp_fit_high"].needs == ("comp_high",) and jobs["comp_fit_low"].needs == ("comp_low",)
    assert jobs["step_model"].needs == ("card",) and not jobs["step_transistor"].needs


def test_the_card_jobs_alone_run_no_step(tmp_path):
    corner = {"corner": "tt", "vdd": 1.8, "temp": 27.0}
    names = [job.name for job in bench.card_jobs(tmp_path, "HEADER", "NETLIST", corner)]
    assert names[-1] == "card" and not any(name.startswith("step") for name in names)
    assert sorted(names) == sorted(n for n in (job.name for job in bench.bench_jobs(
        tmp_path, "HEADER", "NETLIST", corner)) if not n.startswith("step"))


# --- Job runner ---------------------------------------------------------------------------------

def test_jobs_start_after_what_they_need_and_get_its_results():
    order = []

    def work(name, value):
        def run(inputs):
            order.append(name)
            return value + sum(inputs.values())
        return run

    jobs = [bench.Job("sum", work("sum", 100), ("a", "b"), spice=False),
            bench.Job("a", work("a", 1)), bench.Job("b", work("b", 10)),
            bench.Job("last", work("last", 0), ("sum",))]
    results, times = bench.run_jobs(jobs)
    assert results == {"a": 1, "b": 10, "sum": 111, "last": 111}
    assert order.index("sum") > max(order.index("a"), order.index("b")) and order[-1] == "last"
    assert times["last"][0] >= times["sum"][1] >= times["sum"][0] >= max(times["a"][1], times["b"][1])


def test_no_more_simulations_at_once_than_the_pool_allows():
    import threading
    import time
    lock, state = threading.Lock(), {"now": 0, "most": 0}

    def run(inputs):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.05)
        with lock:
            state["now"] -= 1

    bench.run_jobs([bench.Job(f"run{k}", run) for k in range(3 * bench.SPICE_WORKERS)])
    assert state["most"] == bench.SPICE_WORKERS


def test_a_failed_job_stops_the_jobs_that_need_it():
    ran = []

    def fail(inputs):
        raise bench.BenchError("a: ngspice exit status 1")

    jobs = [bench.Job("a", fail), bench.Job("after", lambda inputs: ran.append("after"), ("a",))]
    with pytest.raises(bench.BenchError, match="exit status"):
        bench.run_jobs(jobs)
    assert ran == []


@pytest.mark.parametrize("jobs", [
    [bench.Job("a", lambda inputs: 1, ("nojob",))],
    [bench.Job("a", lambda inputs: 1), bench.Job("a", lambda inputs: 2)],
    [bench.Job("a", lambda inputs: 1, ("b",)), bench.Job("b", lambda inputs: 2, ("a",))],
])
def test_a_job_list_with_a_missing_twice_given_or_circular_need_is_refused(jobs):
    with pytest.raises(bench.BenchError):
        bench.run_jobs(jobs)


# --- Bench decks ---------------------------------------------------------------------------------

def test_spice_numbers_take_their_suffix():
    assert bench.spice_number("0.3p") == pytest.approx(0.3e-12)
    assert bench.spice_number("20f") == pytest.approx(20e-15)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(bench.BenchError):
        bench.spice_number("0.3pp")


def test_the_bound_trips_at_the_replica_ratio_of_each_enabled_array():
    assert bench.bound_ratios() == pytest.approx({"hi": 2400 / 20 * 11, "lo": 300 / 20 * 11})


def test_hold_off_and_sink_ratios_come_from_the_comp_cell():
    down, up, sink = bench.booster_ratios(0.2e-6)
    assert down == pytest.approx({"rh": 1.0, "irec": 0.4e-6}) and up == pytest.approx({"rh": 1.0, "irec": 0.4e-6})
    assert sink == pytest.approx({"n": 60.0, "rd": 1.0, "rk": 2.0, "iz": 1e-6})


def test_the_model_step_swaps_the_regulator_for_the_model(tmp_path):
    text = bench.model_step(1.8, tmp_path / "card.inc")
    assert "ndut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo_fit" in text
    assert "xdut" not in text and bench.DUT_INCLUDE not in text
    assert f".include {bench.CODE_DECK}" in text and bench.CODE_INCLUDE not in text
    assert "pre_osdi" in text and ".param vdd = 1.8" in text and ".option itl1=500" in text


# --- Model records ---------------------------------------------------------------------------

def test_records_refuse_a_folder_with_no_fitted_run(tmp_path):
    from model import records
    with pytest.raises(records.RecordError):
        records.fitted_runs(tmp_path)


def test_records_keep_a_failed_point_as_a_row(tmp_path):
    from model import records
    rows = [{"temp_c": 27, "step_ma": 1.0, "undershoot_mv": "97.85", "status": "ok"},
            {"temp_c": 27, "step_ma": 2.5, "undershoot_mv": "", "status": "failed: exit 1"}]
    records.write_csv(tmp_path / "load_step.csv", rows)
    text = (tmp_path / "load_step.csv").read_text().splitlines()
    assert text[0].startswith("# generated") and text[-1].endswith("failed: exit 1")


RUN_LOG = "Note: Simulation executed from .control section\n"


def trim_file(path, levels, ramp=3):
    """A trim sweep's data file: code 0 through the load's ramp, then each code."""
    codes = [0] * ramp + list(levels)
    vout = [1.0] * ramp + list(levels.values())
    sweep = np.arange(len(codes))
    np.savetxt(path, np.column_stack([sweep, codes, sweep, vout]))
    return path


def test_records_read_the_output_at_every_code_after_the_ramp(tmp_path):
    from model import records
    levels = {code: 1.1583 + 0.00242 * code for code in range(32)}
    assert records.trim_levels(RUN_LOG, trim_file(tmp_path / "trim_vout.txt", levels)) == pytest.approx(levels)


@pytest.mark.parametrize("change", ["missing", "fraction", "falling", "error", "no file"])
def test_records_refuse_a_trim_sweep_with_a_missing_or_garbled_code(tmp_path, change):
    from model import records
    levels = {code: 1.1583 + 0.00242 * code for code in range(32)}
    log = RUN_LOG
    if change == "missing":
        del levels[7]
    elif change == "fraction":
        levels = {(code + 0.3 if code == 7 else code): vout for code, vout in levels.items()}
    elif change == "falling":
        levels = dict(reversed(list(levels.items())))
    elif change == "error":
        log = "Error: no such vector vout\n" + log
    path = trim_file(tmp_path / "trim_vout.txt", levels)
    if change == "no file":
        path.unlink()
    with pytest.raises(BlockLogError):
        records.trim_levels(log, path)


@pytest.mark.parametrize("deck", ["model_step.sp", "model_psr.sp", "model_trim.sp"])
def test_the_model_decks_place_the_model_with_the_top_cell_ports(deck):
    from model import records
    text = (records.DECKS / deck).read_text()
    assert text.count(records.MODEL_LINES) == 1 and text.count(records.OSDI_LINES) == 1
    assert text.count(records.GUESS_LINE) == 1
    assert (text.count(bench.CODE_INCLUDE) == 1) == (deck != "model_trim.sp")
