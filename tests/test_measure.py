# ==============================================================================
# test_measure.py  tests of the bench post-processing figures
# ==============================================================================
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from burca import measure

ROOT   = Path(__file__).resolve().parents[1]
CODES  = np.arange(128)
LSB    = 100e-9
FIGURE = re.compile(r"[A-Za-z_][A-Za-z0-9_]* = [-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def write_wrdata(path, scale, *vectors):
    """Rows in the ngspice wrdata layout, scale repeated before every value."""
    with open(path, "w") as file:
        for row in range(len(scale)):
            for vector in vectors:
                file.write(f"{scale[row]: 20.15e} {vector[row]: 20.15e} ")
            file.write("\n")
    return str(path)


def run(capsys, *argv):
    status = measure.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return status, out, err


def figures(out):
    lines = out.splitlines()
    assert all(FIGURE.fullmatch(line) for line in lines), out
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def assert_fails(capsys, text, *argv):
    status, out, err = run(capsys, *argv)
    assert status == 1
    assert out == ""
    assert text in err
    assert "=" not in err


def ramp(inl, offset=0.3e-6, lsb=LSB):
    """Currents of a ramp whose end-point INL in LSB is exactly inl."""
    return offset + lsb * (CODES + inl)


def bow(peak):
    return peak * 4 * CODES * (127 - CODES) / 127**2


def step(size, code):
    # The tilt keeps both end points on the line, so size is the INL step
    return size * ((CODES >= code) - CODES / 127)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def test_bow_alone_gives_parabola_peak():
    dnl, inl = measure.linearity(CODES, ramp(bow(0.37)))
    assert np.max(np.abs(inl)) == pytest.approx(0.37 * (1 - 1 / 127**2), abs=1e-6)
    assert np.max(np.abs(dnl)) == pytest.approx(0.37 * 4 * 126 / 127**2, abs=1e-6)


def test_bow_and_step_match_design():
    design = bow(0.37) + step(0.42, 64)
    dnl, inl = measure.linearity(CODES, ramp(design))
    assert np.argmax(np.abs(dnl)) + 1 == 64
    # The bow is symmetric about 63.5, so it adds nothing to the step at code 64
    assert dnl[63] == pytest.approx(0.42 * 126 / 127, abs=1e-6)
    assert np.max(np.abs(dnl)) == pytest.approx(np.max(np.abs(np.diff(design))), abs=1e-6)
    assert np.max(np.abs(inl)) == pytest.approx(np.max(np.abs(design)), abs=1e-6)


@pytest.mark.parametrize("transform", [
    pytest.param(lambda current: current[::-1], id="swapped-ends"),
    pytest.param(lambda current: 13e-6 - current, id="falling"),
    pytest.param(lambda current: -current, id="negated"),
    pytest.param(lambda current: 2 * current, id="doubled"),
])
def test_ramp_direction_and_scale_keep_figures(transform):
    current = ramp(bow(0.37) + step(0.42, 64))
    dnl, inl = measure.linearity(CODES, current)
    other_dnl, other_inl = measure.linearity(CODES, transform(current))
    assert np.max(np.abs(other_dnl)) == pytest.approx(np.max(np.abs(dnl)), abs=1e-6)
    assert np.max(np.abs(other_inl)) == pytest.approx(np.max(np.abs(inl)), abs=1e-6)


@pytest.mark.parametrize("up, down, first, second", [
    (0.45, -0.25, 30, 90),
    (0.25, -0.45, 30, 90),
    (0.45, -0.25, 90, 30),
    (0.25, -0.45, 90, 30),
])
def test_worst_dnl_of_unequal_spikes(up, down, first, second):
    dnl, _ = measure.linearity(CODES, ramp(step(up, first) + step(down, second)))
    tilt = (up + down) / 127
    assert np.max(np.abs(dnl)) == pytest.approx(max(abs(up - tilt), abs(down - tilt)), abs=1e-6)
    assert np.argmax(np.abs(dnl)) + 1 == (first if abs(up) > abs(down) else second)


def test_linearity_command_from_wrdata_file(tmp_path, capsys):
    design = bow(0.37) + step(0.42, 64)
    path = write_wrdata(tmp_path / "linearity.txt", CODES, ramp(design))
    status, out, err = run(capsys, "linearity", path, "--codes", "0,1,2,64,127")
    assert status == 0 and err == ""
    result = figures(out)
    assert list(result) == ["dnl_lsb", "inl_lsb", "code_error_lsb"]
    assert result["dnl_lsb"] == pytest.approx(np.max(np.abs(np.diff(design))), abs=1e-5)
    assert result["inl_lsb"] == pytest.approx(np.max(np.abs(design)), abs=1e-5)
    assert result["code_error_lsb"] == pytest.approx(abs(design[64]), abs=1e-5)


def test_wrdata_with_two_vectors_shares_scale(tmp_path):
    current = ramp(bow(0.37))
    path = write_wrdata(tmp_path / "two.txt", CODES, current, 2 * current)
    scale, (first, second) = measure.read_wrdata(path, 2)
    assert np.array_equal(scale, CODES)
    assert np.allclose(second, 2 * first)


# ------------------------------------------------------------------------------
# Input errors
# ------------------------------------------------------------------------------
def good_rows():
    return [f"{code: 20.15e} {current: 20.15e} \n" for code, current in zip(CODES, ramp(bow(0.2)))]


def edited(row, text):
    rows = good_rows()
    rows[row] = text
    return "".join(rows)


@pytest.mark.parametrize("content, message", [
    pytest.param("", "holds no data", id="empty"),
    pytest.param("\n  \n", "holds no data", id="blank"),
    pytest.param(edited(40, "  4.000000000000000e+01\n"), "line 41 should hold 2 numbers but holds 1",
                 id="truncated-row"),
    pytest.param(edited(40, "4.0e+01 1.2e-0x6\n"), "not a number (1.2e-0x6)", id="garbled"),
    pytest.param(edited(40, "4.0e+01 1_2\n"), "not a number (1_2)", id="underscore"),
    pytest.param(edited(40, "4.0e+01 nan\n"), "not finite (nan)", id="nan"),
    pytest.param(edited(40, "4.0e+01 -inf\n"), "not finite (-inf)", id="inf"),
    pytest.param(edited(40, "4.0e+01 1e999\n"), "beyond floating-point range", id="overflow"),
    pytest.param(edited(40, "4.1e+01 4.1e-06\n"), "appears more than once", id="duplicate-code"),
    pytest.param(edited(40, "4.05e+01 4.1e-06\n"), "whole number", id="fractional-code"),
    pytest.param(edited(40, "") + "1.28e+02 1.3e-05\n",
                 "without a gap, but data row 41 holds code 41", id="gap"),
    pytest.param("".join(good_rows()[:64]), "holds 64 codes, expected 0 to 127", id="short-ramp"),
    pytest.param("".join(good_rows())[:-2], "does not end with a newline", id="cut-short"),
    pytest.param("".join(f"{code} 1e-6\n" for code in CODES), "LSB is zero", id="zero-span"),
])
def test_bad_linearity_file_fails(tmp_path, capsys, content, message):
    path = tmp_path / "linearity.txt"
    path.write_text(content)
    assert_fails(capsys, message, "linearity", path)


def test_missing_file_fails(tmp_path, capsys):
    assert_fails(capsys, "cannot read", "linearity", tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError, match="No such file"):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


def test_binary_file_fails(tmp_path, capsys):
    path = tmp_path / "binary.txt"
    path.write_bytes(np.array([0.0, 1e-7, 1.5e300]).tobytes() + b"\xff\xfe")
    assert_fails(capsys, "not a text file", "linearity", path)


def test_scale_columns_must_agree(tmp_path):
    freq = np.logspace(0, 6, 61)
    path = write_wrdata(tmp_path / "loop.txt", freq, np.ones(61), np.zeros(61))
    text = Path(path).read_text().splitlines(keepends=True)
    fields = text[10].split()
    fields[2] = "9.9e+09"
    text[10] = " ".join(fields) + "\n"
    Path(path).write_text("".join(text))
    with pytest.raises(measure.MeasureError, match="column 3 differs from the scale in data row 11"):
        measure.read_wrdata(path, 2)
    with pytest.raises(measure.MeasureError, match="should hold 2 numbers but holds 4"):
        measure.read_wrdata(path, 1)


# ------------------------------------------------------------------------------
# Listed codes
# ------------------------------------------------------------------------------
POINT_CODES = [0, 1, 2, 4, 8, 16, 127]


def test_endpoint_errors_of_listed_codes():
    codes = np.array(POINT_CODES)
    errors = np.array([0, 0.1, -0.3, 0.2, 0.05, -0.15, 0])
    currents = 0.2e-6 + 1.02 * LSB * (codes + errors)
    assert np.allclose(measure.endpoint_errors(codes, currents), errors, atol=1e-9)
    shuffled = [3, 0, 6, 2, 5, 1, 4]
    assert np.allclose(measure.endpoint_errors(codes[shuffled], -currents[shuffled]),
                       errors[shuffled], atol=1e-9)


def test_points_command(tmp_path, capsys):
    errors = np.array([0, 0.1, -0.3, 0.2, 0.05, -0.15, 0])
    currents = 0.2e-6 + LSB * (np.array(POINT_CODES) + errors)
    path = tmp_path / "points.txt"
    path.write_text("".join(f"{code} {current:.9e}\n" for code, current in zip(POINT_CODES, currents)))
    status, out, err = run(capsys, "points", "--codes", "0,1,2,4,8,16,127", path)
    assert status == 0
    result = figures(out)
    assert result["code_error_lsb"] == pytest.approx(0.3, abs=1e-5)
    # The 0.2 uA offset is 2 LSB of error against code times LSB
    assert result["error_pct"] == pytest.approx(np.max(np.abs(2 + errors)) / 127 * 100, rel=1e-5)


@pytest.mark.parametrize("content, codes, message", [
    ("0 1e-7\n1 2e-7 3e-7\n2 3e-7\n", "0,1,2", "line 2 should hold 2 numbers but holds 3"),
    ("0 1e-7\n1 2e-7\n2 3e-7A\n", "0,1,2", "not a number (3e-7A)"),
    ("0 1e-7\n1 2e-7\n1 3e-7\n", "0,1,2", "code 1 appears more than once"),
    ("0 1e-7\n4 5e-7\n", "0,4", "at least 3 codes are needed, got 2"),
    ("0 1e-7\n1 2e-7\n4 5e-7\n", "0,1,2", "holds codes 0, 1, 4, which differ"),
    ("0 1e-7\n1 2e-7\n2 3e-7\n", "0,1,1", "codes must be distinct"),
])
def test_bad_points_file_fails(tmp_path, capsys, content, codes, message):
    path = tmp_path / "points.txt"
    path.write_text(content)
    assert_fails(capsys, message, "points", "--codes", codes, path)


# ------------------------------------------------------------------------------
# Loop margin
# ------------------------------------------------------------------------------
FREQ = np.logspace(0, 9, 9 * 20 + 1)


def loop(gain, poles, freq=FREQ):
    return gain / np.prod([1 + 1j * freq / pole for pole in poles], axis=0)


def analytic_margin(gain, poles):
    # |T|^2 = 1 is a polynomial in f^2 with one positive root
    polynomial = np.array([1.0])
    for pole in poles:
        polynomial = np.polymul(polynomial, [1 / pole**2, 1])
    polynomial[-1] -= gain**2
    roots = np.roots(polynomial)
    square = max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)
    crossover = np.sqrt(square)
    return 180 - np.sum(np.degrees(np.arctan(crossover / np.array(poles)))), crossover


def test_three_pole_loop_has_negative_margin():
    gain, poles = 4500, [1e3, 1e6, 1e6]
    expected, crossover = analytic_margin(gain, poles)
    assert -25 < expected < -15
    margin, fc = measure.phase_margin(FREQ, loop(gain, poles))
    assert margin < 0
    assert margin == pytest.approx(expected, abs=0.5)
    assert fc == pytest.approx(crossover, rel=0.01)


def test_two_pole_loop_margin():
    gain, poles = 660, [1e3, 1e6]
    expected, crossover = analytic_margin(gain, poles)
    assert 55 < expected < 65
    margin, fc = measure.phase_margin(FREQ, loop(gain, poles))
    assert margin == pytest.approx(expected, abs=0.5)
    assert fc == pytest.approx(crossover, rel=0.01)


SHORT_SWEEP = np.logspace(0, 5, 101)


@pytest.mark.parametrize("freq, transfer, message", [
    pytest.param(FREQ, loop(0.5, [1e3]), "not above 1", id="low-gain"),
    pytest.param(SHORT_SWEEP, loop(1e3, [1e3], SHORT_SWEEP), "no crossover", id="sweep-too-short"),
    pytest.param(FREQ, -loop(660, [1e3, 1e6]), "wrong sign", id="wrong-sign"),
])
def test_loop_without_valid_crossover_fails(freq, transfer, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.phase_margin(freq, transfer)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pm_command_reports_worst_file(tmp_path, capsys, order):
    loops = [(660, [1e3, 1e6]), (1500, [1e3, 1e6])]
    paths = []
    for index in order:
        transfer = loop(*loops[index])
        paths.append(write_wrdata(tmp_path / f"loop{index}.txt", FREQ, transfer.real, transfer.imag))
    status, out, err = run(capsys, "pm", *paths, "--name", "pm_out_deg")
    assert status == 0
    result = figures(out)
    assert list(result) == ["pm_out_deg", "pm_out_deg_fc_khz"]
    expected, crossover = analytic_margin(*loops[1])
    assert result["pm_out_deg"] == pytest.approx(expected, abs=0.5)
    assert result["pm_out_deg_fc_khz"] == pytest.approx(crossover / 1e3, rel=0.01)


def test_pm_command_names_failing_file(tmp_path, capsys):
    good = loop(660, [1e3, 1e6])
    bad = loop(0.5, [1e3])
    first = write_wrdata(tmp_path / "good.txt", FREQ, good.real, good.imag)
    second = write_wrdata(tmp_path / "bad.txt", FREQ, bad.real, bad.imag)
    assert_fails(capsys, "bad.txt", "pm", first, second, "--name", "pm_ref_deg")


# ------------------------------------------------------------------------------
# Settling and wake-up
# ------------------------------------------------------------------------------
TAU = 200e-9
T0  = 1e-6


def first_order(start, final, tau=TAU, t0=T0, dt=2e-9, length=20):
    time = np.arange(0, t0 + length * tau + dt / 2, dt)
    current = np.where(time < t0, start, final + (start - final) * np.exp(-(time - t0) / tau))
    return time, current


@pytest.mark.parametrize("start, final", [(2e-6, 3e-6), (3e-6, 2e-6)], ids=["rising", "falling"])
def test_first_order_settling(start, final):
    tol = 10e-9
    time, current = first_order(start, final)
    expected = TAU * np.log(abs(final - start) / tol)
    assert measure.settle(time, current, T0, tol) == pytest.approx(expected, rel=0.01)
    assert measure.wake(time, current, T0, final, tol) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("early, late", [(+5, -2), (-5, +2)], ids=["below-last", "above-last"])
def test_settling_uses_last_excursion(early, late):
    tol, dt, final = 10e-9, 10e-9, 1e-6
    time = np.arange(0, 10e-6 + dt / 2, dt)
    current = np.where(time < T0, 0.0, final)
    current[np.argmin(np.abs(time - 3e-6))] += early * tol
    late_index = np.argmin(np.abs(time - 5e-6))
    current[late_index] += late * tol
    expected = time[late_index] + dt * (abs(late) - 1) / abs(late) - T0
    assert measure.settle(time, current, T0, tol) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("start, final, step, good", [
    (2e-6, 3e-6, 1e-6, True),
    (3e-6, 2e-6, -1e-6, True),
    (2e-6, 3e-6, -1e-6, False),
    (3e-6, 2e-6, 1e-6, False),
    (2e-6, 3e-6, 2e-6, False),
    (2e-6, 3e-6, 0.5e-6, False),
    (2e-6, 2e-6, 1e-6, False),
], ids=["rising", "falling", "swapped-rising", "swapped-falling", "doubled", "halved", "no-step"])
def test_settle_checks_the_step(start, final, step, good):
    tol = 10e-9
    time, current = first_order(start, final)
    if good:
        expected = TAU * np.log(abs(final - start) / tol)
        assert measure.settle(time, current, T0, tol, step=step) == pytest.approx(expected, rel=0.01)
    else:
        with pytest.raises(measure.MeasureError, match="moved by"):
            measure.settle(time, current, T0, tol, step=step)


def test_settle_command_needs_the_step(tmp_path, capsys):
    time, current = first_order(2e-6, 3e-6)
    path = write_wrdata(tmp_path / "step.txt", time, current)
    status, out, err = run(capsys, "settle", path, "--t0", T0, "--tol", 10e-9)
    assert status == 1 and out == "" and "--step" in err
    assert_fails(capsys, "moved by", "settle", path, "--t0", T0, "--tol", 10e-9, "--step", 0)


@pytest.mark.parametrize("step, good", [
    (12.7e-6, True), (-12.7e-6, False), (25.4e-6, False), (6.35e-6, False),
], ids=["full-scale", "swapped", "doubled", "halved"])
def test_settle_step_tolerance_for_full_scale(step, good):
    time, current = first_order(0.1e-6, 13.0e-6)
    if good:
        expected = TAU * np.log(12.9e-6 / 50e-9)
        assert measure.settle(time, current, T0, 50e-9, step=step, step_tol=0.381e-6) == \
            pytest.approx(expected, rel=0.01)
    else:
        with pytest.raises(measure.MeasureError, match="moved by"):
            measure.settle(time, current, T0, 50e-9, step=step, step_tol=0.381e-6)
    with pytest.raises(measure.MeasureError, match="moved by"):
        measure.settle(time, current, T0, 50e-9, step=12.7e-6)


def test_settle_command_step_tolerance(tmp_path, capsys):
    time, current = first_order(0.1e-6, 13.0e-6)
    path = write_wrdata(tmp_path / "full.txt", time, current)
    status, out, _ = run(capsys, "settle", path, "--t0", T0, "--tol", 50e-9, "--step", 12.7e-6,
                         "--step-tol", 0.381e-6, "--name", "out_0_127_us")
    assert status == 0
    assert figures(out)["out_0_127_us"] == pytest.approx(TAU * np.log(12.9e-6 / 50e-9) * 1e6, rel=0.01)
    assert_fails(capsys, "moved by", "settle", path, "--t0", T0, "--tol", 50e-9, "--step", 12.7e-6)
    assert_fails(capsys, "not above zero", "settle", path, "--t0", T0, "--tol", 50e-9,
                 "--step", 12.7e-6, "--step-tol", 0)


def test_settled_from_t0_gives_zero():
    time = np.linspace(0, 1e-6, 101)
    assert measure.settle(time, np.full(101, 1e-6), 0.2e-6, 1e-9) == 0.0


def test_record_that_never_settles_fails():
    time = np.linspace(0, 10e-6, 5001)
    current = 1e-6 + 30e-9 * np.cos(2 * np.pi * 2e6 * time)
    with pytest.raises(measure.MeasureError, match="not settled within the record"):
        measure.settle(time, current, T0, 10e-9)
    with pytest.raises(measure.MeasureError, match="at the end of the record"):
        measure.wake(time, current, T0, 1e-6, 10e-9)


@pytest.mark.parametrize("t0, message", [
    (-1e-6, "outside the record"),
    (6e-6, "outside the record"),
    (5e-6, "fewer than 2 samples"),
])
def test_settle_needs_record_after_t0(t0, message):
    time, current = first_order(2e-6, 3e-6)
    with pytest.raises(measure.MeasureError, match=message):
        measure.settle(time, current, t0, 10e-9)


def test_settle_command_with_final_window(tmp_path, capsys):
    time, current = first_order(2e-6, 3e-6)
    path = write_wrdata(tmp_path / "step.txt", time, current)
    status, out, err = run(capsys, "settle", path, "--t0", T0, "--tol", 10e-9, "--step", 1e-6,
                           "--final-from", 4e-6, "--name", "settle_us")
    assert status == 0
    assert figures(out)["settle_us"] == pytest.approx(TAU * np.log(100) * 1e6, rel=0.01)


def test_wake_command(tmp_path, capsys):
    time, current = first_order(0.0, 12.7e-6)
    path = write_wrdata(tmp_path / "startup.txt", time, current)
    status, out, err = run(capsys, "wake", path, "--t0", T0, "--target", 12.7e-6,
                           "--tol", 0.127e-6, "--name", "wake_us")
    assert status == 0
    assert figures(out)["wake_us"] == pytest.approx(TAU * np.log(100) * 1e6, rel=0.01)
    assert_fails(capsys, "at the end of the record", "wake", path, "--t0", T0,
                 "--target", 10e-6, "--tol", 0.1e-6, "--name", "wake_us")


# ------------------------------------------------------------------------------
# Wakes from power-down
# ------------------------------------------------------------------------------
def wake_record(steps, bumps=(), dt=5e-9, span=10e-6):
    """Steps from zero at each t0, one after the other, each span long and
    settling with TAU, and a current bump of (t0, amperes, width) added."""
    time = np.arange(0, len(steps) * span + dt / 2, dt)
    current = np.zeros_like(time)
    for index, size in enumerate(steps):
        t0 = index * span + T0
        inside = (time >= t0) & (time <= (index + 1) * span)
        current[inside] = size * (1 - np.exp(-(time[inside] - t0) / TAU))
    for start, height, width in bumps:
        current[(time >= start) & (time < start + width)] += height
    return time, current


def test_overshoot_of_a_bump():
    time, current = wake_record([6.4e-6], bumps=[(3e-6, 0.5e-6, 100e-9)])
    assert measure.overshoot(time, current, T0, 9e-6) == pytest.approx(0.5e-6, rel=1e-3)


def test_overshoot_without_bump_is_not_positive():
    time, current = wake_record([6.4e-6])
    assert measure.overshoot(time, current, T0, 9e-6) == pytest.approx(0.0, abs=1e-12)


def test_overshoot_window_outside_record_fails():
    time, current = wake_record([6.4e-6])
    with pytest.raises(measure.MeasureError, match="not inside the record"):
        measure.overshoot(time, current, T0, 20e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["slow-first", "slow-last"])
def test_wakes_command_reports_worst_window(tmp_path, capsys, order):
    # The second step of each pair settles with 3 TAU, and its bump is larger
    # and later, so it sets both the settling time and the overshoot.
    taus = [TAU, 3 * TAU]
    steps = [1e-6, 12.7e-6]
    time = np.arange(0, 20e-6 + 2.5e-9, 5e-9)
    current = np.zeros_like(time)
    for slot, which in enumerate(order):
        t0 = slot * 10e-6 + T0
        inside = (time >= t0) & (time <= (slot + 1) * 10e-6)
        current[inside] = steps[which] * (1 - np.exp(-(time[inside] - t0) / taus[which]))
        late = 4e-6 if which == 0 else 5e-6
        bump = (time >= t0 + late) & (time < t0 + late + 0.1e-6)
        current[bump] += 0.2e-6 if which == 0 else 0.9e-6
    path = write_wrdata(tmp_path / "wake.txt", time, current)
    windows = [f"{slot * 10e-6 + T0},{slot * 10e-6 + 10e-6},{steps[which]}"
               for slot, which in enumerate(order)]
    status, out, err = run(capsys, "wakes", path, "--window", windows[0], "--window", windows[1],
                           "--tol", 50e-9, "--step-tol", 0.381e-6, "--name", "wake")
    assert status == 0, err
    values = figures(out)
    assert values["wake_us"] == pytest.approx(5.1, rel=0.01)
    assert values["wake_peak_ua"] == pytest.approx(0.9, rel=0.01)
    fast_label = f"{(order.index(0) * 10e-6 + T0) * 1e6:.0f}us"
    assert values[f"wake_{fast_label}_us"] == pytest.approx(4.1, rel=0.01)
    assert values[f"wake_{fast_label}_peak_ua"] == pytest.approx(0.2, rel=0.01)


def test_wakes_command_needs_the_step(tmp_path, capsys):
    time, current = wake_record([6.4e-6])
    path = write_wrdata(tmp_path / "wake.txt", time, current)
    assert_fails(capsys, "moved by", "wakes", path, "--window", f"{T0},10e-6,12.7e-6",
                 "--tol", 50e-9, "--step-tol", 0.381e-6, "--name", "wake")
    assert_fails(capsys, "moved by", "wakes", path, "--window", f"{T0},10e-6,-6.4e-6",
                 "--tol", 50e-9, "--step-tol", 0.381e-6, "--name", "wake")


def test_wakes_window_step_tolerance_of_its_own(tmp_path, capsys):
    # A one-unit wake that never came moves 0 A, inside 0.1 uA +/- 0.381 uA but
    # outside the window's own 40 nA.
    time, current = wake_record([0.0])
    path = write_wrdata(tmp_path / "wake.txt", time, current)
    status, out, _ = run(capsys, "wakes", path, "--window", f"{T0},10e-6,0.1e-6",
                         "--tol", 50e-9, "--step-tol", 0.381e-6, "--name", "wake")
    assert status == 0
    assert_fails(capsys, "moved by", "wakes", path, "--window", f"{T0},10e-6,0.1e-6,40e-9",
                 "--tol", 50e-9, "--step-tol", 0.381e-6, "--name", "wake")
    time, current = wake_record([0.1e-6])
    path = write_wrdata(tmp_path / "wake1.txt", time, current)
    status, out, _ = run(capsys, "wakes", path, "--window", f"{T0},10e-6,0.1e-6,40e-9",
                         "--tol", 50e-9, "--step-tol", 0.381e-6, "--name", "wake")
    assert status == 0


@pytest.mark.parametrize("window", ["1e-6,10e-6", "10e-6,1e-6,6.4e-6", "a,b,c", "1e-6,10e-6,1e-7,0",
                                    "1e-6,10e-6,1e-7,1e-8,1"])
def test_wakes_command_bad_window_fails(tmp_path, capsys, window):
    time, current = wake_record([6.4e-6])
    path = write_wrdata(tmp_path / "wake.txt", time, current)
    assert_fails(capsys, "window", "wakes", path, "--window", window,
                 "--tol", 50e-9, "--step-tol", 0.381e-6, "--name", "wake")


def test_wakes_command_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    path.write_text("1e-6 2e-6\n2e-6 x\n")
    status, out, err = run(capsys, "wakes", path, "--window", "1e-6,2e-6,1e-6",
                           "--tol", 50e-9, "--step-tol", 0.381e-6, "--name", "wake")
    assert status == 1 and out == ""
    assert_fails(capsys, "", "wakes", tmp_path / "missing.txt", "--window", "1e-6,2e-6,1e-6",
                 "--tol", 50e-9, "--step-tol", 0.381e-6, "--name", "wake")


# ------------------------------------------------------------------------------
# Recovery after upsets
# ------------------------------------------------------------------------------
def upset_record(level=12.7e-6, dip=6e-6, peak=0.0, upsets=((10e-6, 11e-6),), tau=TAU,
                 dt=5e-9, span=30e-6):
    """A current at level that falls to dip over each upset and comes back with
    tau after it, with a bump of peak amperes 2 us after each upset ends."""
    time = np.arange(0, span + dt / 2, dt)
    current = np.full_like(time, level)
    for start, end in upsets:
        during = (time >= start) & (time < end)
        current[during] = dip
        after = time >= end
        current[after] = level - (level - dip) * np.exp(-(time[after] - end) / tau)
        bump = (time >= end + 2e-6) & (time < end + 2.1e-6)
        current[bump] += peak
    return time, current


def test_recover_known_return():
    time, current = upset_record()
    seconds, _ = measure.recover(time, current, 10e-6, 11e-6, 30e-6, 50e-9, 50e-9)
    # From 6.7 uA below the level to 50 nA takes TAU ln(134).
    assert seconds == pytest.approx(TAU * np.log(6.7e-6 / 50e-9), rel=0.01)


def test_recover_late_bump_sets_return_and_peak():
    time, current = upset_record(peak=0.8e-6)
    seconds, overshoot = measure.recover(time, current, 10e-6, 11e-6, 30e-6, 50e-9, 50e-9)
    assert seconds == pytest.approx(2.1e-6, rel=0.01)
    assert overshoot == pytest.approx(0.8e-6, rel=0.01)


def test_recover_counts_from_the_upset_end():
    time, current = upset_record(upsets=((10e-6, 13e-6),))
    seconds, _ = measure.recover(time, current, 10e-6, 13e-6, 30e-6, 50e-9, 50e-9)
    assert seconds == pytest.approx(TAU * np.log(6.7e-6 / 50e-9), rel=0.01)


def test_recover_without_upset_is_zero():
    time, current = upset_record(dip=12.7e-6)
    seconds, overshoot = measure.recover(time, current, 10e-6, 11e-6, 30e-6, 50e-9, 50e-9)
    assert seconds == 0.0
    assert overshoot == pytest.approx(0.0, abs=1e-12)


def test_recover_output_that_stays_low_fails():
    time, current = upset_record(level=12.7e-6)
    current[time >= 11e-6] = 6e-6
    with pytest.raises(measure.MeasureError, match="settled at"):
        measure.recover(time, current, 10e-6, 11e-6, 30e-6, 50e-9, 50e-9)


def test_recover_window_outside_record_fails():
    time, current = upset_record()
    with pytest.raises(measure.MeasureError, match="does not fit"):
        measure.recover(time, current, 0.5e-6, 11e-6, 30e-6, 50e-9, 50e-9)
    with pytest.raises(measure.MeasureError, match="does not fit"):
        measure.recover(time, current, 10e-6, 11e-6, 40e-6, 50e-9, 50e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["slow-first", "slow-last"])
def test_recover_command_reports_worst_upset(tmp_path, capsys, order):
    # Each upset returns within 1 us, and its bump is the last exit from the
    # band. The late upset's bump comes 3 us after its end and is the larger,
    # so it sets both figures whichever comes first.
    time = np.arange(0, 45e-6 + 2.5e-9, 5e-9)
    current = np.full_like(time, 12.7e-6)
    windows = []
    for slot, which in enumerate(order):
        start, end = 5e-6 + slot * 20e-6, 6e-6 + slot * 20e-6
        late, bump = (1.5e-6, 0.3e-6) if which == 0 else (3e-6, 1.0e-6)
        current[(time >= start) & (time < end)] = 6e-6
        after = (time >= end) & (time < start + 20e-6)
        current[after] = 12.7e-6 - 6.7e-6 * np.exp(-(time[after] - end) / TAU)
        current[(time >= end + late) & (time < end + late + 0.1e-6)] += bump
        windows.append(f"{start},{end},{start + 19e-6}")
    path = write_wrdata(tmp_path / "upset.txt", time, current)
    status, out, err = run(capsys, "recover", path, "--upset", windows[0], "--upset", windows[1],
                           "--tol", 50e-9, "--level-tol", 50e-9, "--name", "glitch")
    assert status == 0, err
    values = figures(out)
    assert values["glitch_us"] == pytest.approx(3.1, rel=0.01)
    assert values["glitch_peak_ua"] == pytest.approx(1.0, rel=0.01)
    early_label = f"{(5e-6 + order.index(0) * 20e-6) * 1e6:.0f}us"
    assert values[f"glitch_{early_label}_us"] == pytest.approx(1.6, rel=0.01)
    assert values[f"glitch_{early_label}_peak_ua"] == pytest.approx(0.3, rel=0.02)


@pytest.mark.parametrize("window", ["10e-6,11e-6", "11e-6,10e-6,30e-6", "10e-6,30e-6,20e-6", "a,b,c"])
def test_recover_command_bad_window_fails(tmp_path, capsys, window):
    time, current = upset_record()
    path = write_wrdata(tmp_path / "upset.txt", time, current)
    assert_fails(capsys, "START", "recover", path, "--upset", window,
                 "--tol", 50e-9, "--level-tol", 50e-9, "--name", "glitch")


def test_recover_command_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "upset.txt"
    path.write_text("1e-6 2e-6\n2e-6 x\n")
    assert_fails(capsys, "", "recover", path, "--upset", "1e-6,2e-6,3e-6",
                 "--tol", 50e-9, "--level-tol", 50e-9, "--name", "glitch")
    assert_fails(capsys, "", "recover", tmp_path / "missing.txt", "--upset", "1e-6,2e-6,3e-6",
                 "--tol", 50e-9, "--level-tol", 50e-9, "--name", "glitch")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def command(*argv):
    return subprocess.run([sys.executable, "-m", "burca.measure", *map(str, argv)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line_good_case(tmp_path):
    path = write_wrdata(tmp_path / "linearity.txt", CODES, ramp(bow(0.37)))
    result = command("linearity", path)
    assert result.returncode == 0
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["dnl_lsb", "inl_lsb"]
    assert all(FIGURE.fullmatch(line) for line in lines)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(0.37, abs=1e-4)


def test_command_line_bad_case(tmp_path):
    time = np.linspace(0, 10e-6, 5001)
    current = 1e-6 + 30e-9 * np.cos(2 * np.pi * 2e6 * time)
    path = write_wrdata(tmp_path / "step.txt", time, current)
    result = command("settle", path, "--t0", "1e-6", "--tol", "10e-9", "--step", "0")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not settled within the record" in result.stderr
    assert "=" not in result.stderr


@pytest.mark.parametrize("argv", [
    ["settle", "step.txt"],
    ["settle", "step.txt", "--t0", "nan", "--tol", "1e-9"],
    ["pm", "loop.txt"],
    ["pm", "loop.txt", "--name", "pm=1"],
    ["unknown"],
    [],
])
def test_bad_arguments_exit_one_without_figures(capsys, argv):
    status, out, err = run(capsys, *argv)
    assert status == 1
    assert out == ""
    assert err and "=" not in err


# ------------------------------------------------------------------------------
# Simulator log
# ------------------------------------------------------------------------------
CLEAN_LOG = "Doing analysis at TEMP = 27.000000\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


@pytest.mark.parametrize("text, good", [
    (CLEAN_LOG, True),
    (CLEAN_LOG + "Note: Transient op started\nNote: Transient op finished successfully\n", False),
    ("", False),
])
def test_log_check(tmp_path, capsys, text, good):
    data = write_wrdata(tmp_path / "linearity.txt", CODES, ramp(bow(0.37)))
    log = tmp_path / "run.log"
    log.write_text(text)
    status, out, err = run(capsys, "--log", log, "linearity", data)
    assert status == (0 if good else 1)
    assert (out != "") == good
    assert good or ("=" not in err and err)


def test_log_check_missing_log(tmp_path, capsys):
    data = write_wrdata(tmp_path / "linearity.txt", CODES, ramp(bow(0.37)))
    status, out, err = run(capsys, "--log", tmp_path / "absent.log", "linearity", data)
    assert status == 1 and out == "" and "cannot read the simulator log" in err


def test_log_subcommand(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(CLEAN_LOG)
    assert run(capsys, "--log", log, "log")[:2] == (0, "transient_fallback = 0\n")
    log.write_text(CLEAN_LOG + "Note: Transient op started\n")
    assert run(capsys, "--log", log, "log")[:2] == (1, "")
    assert run(capsys, "log")[:2] == (1, "")


# ------------------------------------------------------------------------------
# Windows of a longer record
# ------------------------------------------------------------------------------
def test_settle_until_ignores_later_steps(tmp_path, capsys):
    time, current = first_order(2e-6, 3e-6)
    later = time > 4e-6
    current = np.where(later, 5e-6, current)
    path = write_wrdata(tmp_path / "step.txt", time, current)
    status, out, _ = run(capsys, "settle", path, "--t0", T0, "--tol", 10e-9, "--step", 3e-6)
    assert figures(out)["settle_us"] == pytest.approx(3.0, abs=0.01)
    status, out, _ = run(capsys, "settle", path, "--t0", T0, "--tol", 10e-9, "--step", 1e-6,
                         "--until", 4e-6)
    assert status == 0
    assert figures(out)["settle_us"] == pytest.approx(TAU * np.log(100) * 1e6, rel=0.01)


def test_settle_until_outside_record_fails(tmp_path, capsys):
    time, current = first_order(2e-6, 3e-6)
    path = write_wrdata(tmp_path / "step.txt", time, current)
    assert_fails(capsys, "outside the record", "settle", path, "--t0", T0, "--tol", 10e-9,
                 "--step", 1e-6, "--until", 1.0)


def staircase(codes, currents, hold_us=4.0, start_us=1.0):
    """A transient record holding each current for hold_us, with a short glitch after each change."""
    time = np.arange(0, start_us + hold_us * len(codes) + 0.5, 0.01) * 1e-6
    current = np.zeros_like(time)
    table = []
    for k, (code, value) in enumerate(zip(codes, currents)):
        start = start_us + k * hold_us
        table.append((code, start, hold_us))
        inside = time >= start * 1e-6
        current[inside] = value + 2e-6 * np.exp(-(time[inside] - start * 1e-6) / 50e-9)
    return time, current, table


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_sequence_known_errors(tmp_path, capsys, order):
    codes = np.array([0, 1, 2, 4, 8, 16, 127])[::order]
    errors = {0: 0.0, 1: 0.3, 2: -0.45, 4: 0.1, 8: 0.0, 16: 0.2, 127: 0.0}
    currents = [0.2e-6 + LSB * 1.02 * (code + errors[code]) for code in codes]
    time, current, table = staircase(codes, currents)
    data = write_wrdata(tmp_path / "transfer.txt", time, current)
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{c} {s:g} {h:g}\n" for c, s, h in table))
    status, out, _ = run(capsys, "sequence", data, path)
    assert status == 0
    result = figures(out)
    assert result["code_error_lsb"] == pytest.approx(0.45, abs=1e-4)
    worst = max(abs(c - code * LSB) for code, c in zip(codes, currents)) / (127 * LSB) * 100
    assert result["error_pct"] == pytest.approx(worst, rel=1e-4)


@pytest.mark.parametrize("table, message", [
    ("0 1 4\n1 5 4\n127 9 4\n127 13 4\n", "more than once"),
    ("0 1 4\n1 5\n", "holds 2"),
    ("0 1 4\n1 5 4\n127 9 40\n", "outside the record"),
    ("0 1 4\n1 5 4\n127 9 x\n", "not a number"),
])
def test_sequence_bad_tables(tmp_path, capsys, table, message):
    time, current, _ = staircase([0, 1, 127, 3], [0, 1e-7, 1.27e-5, 3e-7])
    data = write_wrdata(tmp_path / "transfer.txt", time, current)
    path = tmp_path / "codes.txt"
    path.write_text(table)
    assert_fails(capsys, message, "sequence", data, path)


# ------------------------------------------------------------------------------
# Glitch charge
# ------------------------------------------------------------------------------
GLITCH_TIME = np.linspace(0, 4e-6, 40001)


def test_glitch_of_a_pulse():
    # 6.4 uA final value with 1 uA more for the first 100 ns: 100 fC
    current = np.where(GLITCH_TIME < 1e-6, 6.3e-6, 6.4e-6)
    current = current + np.where((GLITCH_TIME >= 1e-6) & (GLITCH_TIME < 1.1e-6), 1e-6, 0)
    charge = measure.glitch_charge(GLITCH_TIME, current, 1e-6, 4e-6, 3e-6)
    assert charge == pytest.approx(100e-15, rel=2e-3)


def test_glitch_keeps_its_sign():
    current = np.where(GLITCH_TIME < 1e-6, 6.3e-6, 6.4e-6)
    current = current - np.where((GLITCH_TIME >= 1e-6) & (GLITCH_TIME < 1.05e-6), 1e-6, 0)
    charge = measure.glitch_charge(GLITCH_TIME, current, 1e-6, 4e-6, 3e-6)
    assert charge == pytest.approx(-50e-15, rel=2e-3)


def test_glitch_of_a_slow_rise_is_step_times_tau():
    after = np.clip(GLITCH_TIME - 1e-6, 0, None)
    current = 12.7e-6 * (1 - np.exp(-after / 100e-9))
    charge = measure.glitch_charge(GLITCH_TIME, current, 1e-6, 4e-6, 3e-6)
    assert charge == pytest.approx(-12.7e-6 * 100e-9, rel=2e-3)


@pytest.mark.parametrize("t0, final_from, until", [
    (3e-6, 2e-6, 4e-6), (1e-6, 3e-6, 5e-6), (-1e-6, 3e-6, 4e-6)])
def test_glitch_windows_out_of_order_fail(t0, final_from, until):
    with pytest.raises(measure.MeasureError):
        measure.glitch_charge(GLITCH_TIME, np.zeros_like(GLITCH_TIME), t0, until, final_from)


def test_glitch_command(tmp_path, capsys):
    current = np.where(GLITCH_TIME < 1e-6, 6.3e-6, 6.4e-6)
    current = current + np.where((GLITCH_TIME >= 1e-6) & (GLITCH_TIME < 1.1e-6), 1e-6, 0)
    path = write_wrdata(tmp_path / "step.txt", GLITCH_TIME[::10], current[::10])
    status, out, _ = run(capsys, "glitch", path, "--t0", 1e-6, "--final-from", 3e-6,
                         "--until", 4e-6, "--name", "glitch_fc")
    assert status == 0
    assert figures(out)["glitch_fc"] == pytest.approx(100, rel=0.02)
    assert_fails(capsys, "cannot read", "glitch", tmp_path / "none.txt", "--t0", 1e-6,
                 "--final-from", 3e-6, "--until", 4e-6, "--name", "glitch_fc")


def test_glitch_of_two_lobes_does_not_cancel():
    current = np.full_like(GLITCH_TIME, 6.4e-6)
    current += np.where((GLITCH_TIME >= 1e-6) & (GLITCH_TIME < 1.02e-6), 1e-6, 0)
    current -= np.where((GLITCH_TIME >= 1.02e-6) & (GLITCH_TIME < 1.05e-6), 1e-6, 0)
    above, below = measure.glitch_lobes(GLITCH_TIME, current, 1e-6, 4e-6, 3e-6)
    assert above == pytest.approx(20e-15, rel=0.01)
    assert below == pytest.approx(-30e-15, rel=0.01)
    assert measure.glitch_charge(GLITCH_TIME, current, 1e-6, 4e-6, 3e-6) \
        == pytest.approx(-30e-15, rel=0.01)
    # the other way round
    mirrored = 12.8e-6 - current
    assert measure.glitch_charge(GLITCH_TIME, mirrored, 1e-6, 4e-6, 3e-6) \
        == pytest.approx(30e-15, rel=0.01)


# ------------------------------------------------------------------------------
# Steps to the record's own level
# ------------------------------------------------------------------------------
def held_then_step(level, start, final):
    """The level held from 1 to 2 us, start from 2 us, then a first-order step to final at T0."""
    time, current = first_order(start, final)
    time = np.concatenate((np.linspace(0, 0.99e-6, 100), time + 1e-6))
    current = np.concatenate((np.full(100, level), current))
    return time, current


@pytest.mark.parametrize("level, final, good", [
    (13.1e-6, 13.1e-6, True),
    (12.3e-6, 12.3e-6, True),
    (13.1e-6, 12.3e-6, False),
    (12.3e-6, 13.1e-6, False),
], ids=["high-gain", "low-gain", "below-own-level", "above-own-level"])
def test_settle_to_own_level(level, final, good):
    time, current = held_then_step(level, 0.0, final)
    kwargs = dict(step=12.7e-6, step_tol=0.381e-6, level=(0.2e-6, 0.9e-6))
    if good:
        expected = TAU * np.log(final / 50e-9)
        assert measure.settle(time, current, T0 + 1e-6, 50e-9, **kwargs) == pytest.approx(expected, rel=0.01)
    else:
        with pytest.raises(measure.MeasureError, match="moved by"):
            measure.settle(time, current, T0 + 1e-6, 50e-9, **kwargs)


@pytest.mark.parametrize("level, step", [(0.0, 12.7e-6), (13.1e-6, -12.7e-6), (13.1e-6, 25.4e-6),
                                         (6.4e-6, 12.7e-6), (14.2e-6, 12.7e-6)],
                         ids=["level-at-start", "swapped", "doubled", "half-scale-level", "twelve-percent-high"])
def test_settle_own_level_must_match_the_step(level, step):
    time, current = held_then_step(level, 0.0, 13.1e-6)
    with pytest.raises(measure.MeasureError, match="level window"):
        measure.settle(time, current, T0 + 1e-6, 50e-9, step=step, step_tol=0.381e-6,
                       level=(0.2e-6, 0.9e-6))


def test_settle_command_with_level(tmp_path, capsys):
    time, current = held_then_step(13.1e-6, 0.0, 13.1e-6)
    path = write_wrdata(tmp_path / "step.txt", time, current)
    common = ["settle", path, "--t0", T0 + 1e-6, "--tol", 50e-9, "--step", 12.7e-6, "--step-tol", 0.381e-6]
    status, out, _ = run(capsys, *common, "--level", "0.2e-6,0.9e-6", "--name", "out_0_127_us")
    assert status == 0
    assert figures(out)["out_0_127_us"] == pytest.approx(TAU * np.log(13.1e-6 / 50e-9) * 1e6, rel=0.01)
    assert_fails(capsys, "moved by", *common)
    assert_fails(capsys, "level window", *common, "--level", "0.2e-6,3.5e-6")
    status, out, err = run(capsys, *common, "--level", "0.9e-6,0.2e-6")
    assert status != 0 and out == ""
    status, out, err = run(capsys, *common, "--level", "0.2e-6")
    assert status != 0 and out == ""
