# ============================================================================
# test_model_trim_logic.py : trim logic bench schedule, readout and checks
# ============================================================================

import numpy as np
import pytest

from model import trim_logic as tl
from model.blocks import BlockLogError

RU, RTRIM = 25e3, 314.0
VIN = 1.8


# --- Register and waveforms with a known answer ---------------------------------------------

def register_codes(edges):
    """The trim register of the RTL, walked through the schedule's edges:
    the code on TRIM after each rising clock edge that latches."""
    events = sorted((moment, node, level) for node, points in edges.items() for moment, level in points)
    state = {node: 0 for node in edges}
    shift, latched = tl.UNTRIMMED, []
    for moment, node, level in events:
        rising = node == "clk" and level == 1 and state["clk"] == 0
        state[node] = level
        if node == "reset_n" and level == 0:
            shift = tl.UNTRIMMED
        if rising and state["latch"]:
            latched.append(shift)
        elif rising:
            shift = ((shift << 1) | state["data"]) & 31
    return latched


def waveform(windows, level_of, pins_of=None, points=40):
    """VOUT, VIN and the TRIM pins held at each window's values over its span."""
    pins_of = pins_of or tl.code_bits
    time_axis, vout, pins = [], [], []
    for window in windows:
        moments = np.linspace(window.start, window.end, points)
        time_axis.append(moments)
        vout.append(np.full(points, level_of(window)))
        pins.append(np.tile(np.array(pins_of(window.code), float) * VIN, (points, 1)))
    time_axis, vout, pins = np.concatenate(time_axis), np.concatenate(vout), np.vstack(pins)
    return time_axis, vout, np.full(len(time_axis), VIN), list(pins.T)


def ideal_level(untrimmed=1.2):
    levels = tl.expected_levels(untrimmed, RU, RTRIM)
    return lambda window: levels[window.code]


def failed(checks):
    return sorted({check.name for check in checks if not check.passed})


# --- Codes and schedule -------------------------------------------------------------------------

def test_code_bits_run_from_trim4():
    assert tl.code_bits(22) == [1, 0, 1, 1, 0]
    assert tl.code_bits(1) == [0, 0, 0, 0, 1]
    with pytest.raises(tl.CheckError):
        tl.code_bits(32)


def test_the_bench_codes_are_fixed_and_start_with_the_ends_and_the_middle():
    codes = tl.bench_codes()
    assert codes == tl.bench_codes() and codes[:3] == [0, 31, 16]
    assert len(set(codes)) == 11 and all(0 <= code < 32 for code in codes)


def test_the_schedule_latches_each_code_into_the_register():
    codes = [0, 31, 16, 5, 26, 27]
    edges, windows = tl.schedule(codes)
    assert register_codes(edges) == codes
    assert [w.code for w in windows] == [16] + codes + [16]
    assert [w.kind for w in windows] == ["reset"] + ["code"] * len(codes) + ["reset"]
    assert all(later.start >= earlier.end for earlier, later in zip(windows, windows[1:]))


def test_the_stimulus_is_one_rising_pwl_a_node_at_vin_levels():
    edges, _ = tl.schedule([5, 26])
    text = tl.pwl_sources(edges, VIN)
    sources = text.split(")\n")[:-1]
    assert len(sources) == 4
    for source in sources:
        pairs = np.array([[float(word) for word in line[1:].split()] for line in source.splitlines()[1:]
                          if line.strip() != "+"])
        assert np.all(np.diff(pairs[:, 0]) > 0)
        assert set(pairs[:, 1]) <= {0.0, VIN}


# --- Readout and checks ------------------------------------------------------------------------

def test_an_ideal_run_passes_every_check():
    _, windows = tl.schedule(tl.bench_codes())
    readings = tl.read_windows(*waveform(windows, ideal_level()), windows)
    assert [reading.code for reading in readings] == [w.code for w in windows]
    checks = tl.run_checks(readings, RU, RTRIM)
    assert len(checks) == 1 + 2 * len(windows) + 2 * (len(windows) - 1) and failed(checks) == []
    assert tl.worst_level_error(readings, RU, RTRIM) < 1e-9


def test_pins_in_the_wrong_order_fail():
    _, windows = tl.schedule([0, 31, 16, 5])
    reversed_pins = waveform(windows, ideal_level(), lambda code: tl.code_bits(code)[::-1])
    checks = tl.run_checks(tl.read_windows(*reversed_pins, windows), RU, RTRIM)
    assert failed(checks) == ["pins"]
    assert [check.window.code for check in checks if not check.passed] == [16, 16, 5, 16]


def test_steps_twice_their_size_or_of_the_wrong_sign_fail():
    _, windows = tl.schedule([0, 31, 16, 26, 27])
    levels = tl.expected_levels(1.2, RU, RTRIM)
    doubled = waveform(windows, lambda w: 1.2 + 2 * (levels[w.code] - 1.2))
    assert failed(tl.run_checks(tl.read_windows(*doubled, windows), RU, RTRIM)) == ["level", "step"]
    mirrored = waveform(windows, lambda w: levels[31 - w.code] + levels[16] - levels[15])
    checks = tl.run_checks(tl.read_windows(*mirrored, windows), RU, RTRIM)
    assert all(not check.passed for check in checks if check.name == "step")


def test_a_one_code_step_off_by_half_a_step_fails():
    _, windows = tl.schedule([26, 27])
    levels = tl.expected_levels(1.2, RU, RTRIM)
    half = 0.5 * (levels[27] - levels[26])
    checks = tl.run_checks(tl.read_windows(*waveform(windows, lambda w: levels[w.code] + half * (w.code == 27)),
                                           windows), RU, RTRIM)
    assert [(check.name, check.window.code) for check in checks if not check.passed] == \
        [("level", 27), ("step", 27), ("step", 16)]


def test_an_output_still_moving_or_outside_the_band_fails():
    _, windows = tl.schedule([5])
    time_axis, vout, vin, pins = waveform(windows, ideal_level())
    middle = windows[1].end - 0.5 * tl.READ_S
    inside = (time_axis >= windows[1].end - tl.READ_S) & (time_axis < windows[1].end)
    vout = vout + inside * 0.5e-3 * (time_axis - middle) / tl.READ_S
    checks = tl.run_checks(tl.read_windows(time_axis, vout, vin, pins, windows), RU, RTRIM)
    assert [(check.name, check.window.code) for check in checks if not check.passed] == [("settled", 5)]
    high = tl.read_windows(*waveform(windows, ideal_level(1.25)), windows)
    assert failed(tl.run_checks(high, RU, RTRIM)) == ["band"]


@pytest.mark.parametrize("errors", [(0.3e-3, -0.8e-3), (-0.8e-3, 0.3e-3)])
def test_the_worst_level_error_is_the_largest_either_way(errors):
    _, windows = tl.schedule([5, 20])
    levels = tl.expected_levels(1.2, RU, RTRIM)
    offsets = {5: errors[0], 20: errors[1], 16: 0.0}
    readings = tl.read_windows(*waveform(windows, lambda w: levels[w.code] + offsets[w.code] * (w.kind == "code")),
                               windows)
    assert tl.worst_level_error(readings, RU, RTRIM) == pytest.approx(0.8e-3, abs=1e-9)


# --- Missing or garbled input ---------------------------------------------------------------

def test_a_run_cut_short_or_garbled_is_refused(tmp_path):
    _, windows = tl.schedule([5])
    time_axis, vout, vin, pins = waveform(windows, ideal_level())
    with pytest.raises(tl.CheckError):
        tl.read_windows(time_axis[:-50], vout[:-50], vin[:-50], [p[:-50] for p in pins], windows)
    with pytest.raises(tl.CheckError):
        tl.read_windows(time_axis, vout, vin, pins[:4], windows)
    vout = vout.copy()
    vout[10] = np.nan
    with pytest.raises(tl.CheckError):
        tl.read_windows(time_axis, vout, vin, pins, windows)


def test_readings_that_do_not_open_with_the_reset_are_refused():
    _, windows = tl.schedule([5])
    readings = tl.read_windows(*waveform(windows, ideal_level()), windows)
    with pytest.raises(tl.CheckError):
        tl.run_checks(readings[1:], RU, RTRIM)


def test_a_missing_or_short_wave_file_is_refused(tmp_path):
    with pytest.raises(BlockLogError):
        tl.read_wave(tmp_path / tl.WAVE)
    (tmp_path / tl.WAVE).write_text("0 1.2 0 1.8\n1e-6 1.2 1e-6 1.8\n")
    with pytest.raises(BlockLogError):
        tl.read_wave(tmp_path / tl.WAVE)
