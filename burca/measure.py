# ==============================================================================
# measure.py  end-point linearity, settling and loop margin
# ==============================================================================
"""Figures of the BURCA benches from ngspice wrdata files.

Usage: python3 -m burca.measure SUBCOMMAND FILE ... (see --help)
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

FULL_SCALE_CODE = 127
RAMP_CODES      = 128
LSB             = 100e-9     # A
FINAL_FRACTION  = 0.2        # of the record after t0
UPSET_BEFORE    = 1e-6       # s averaged before an upset

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NAME   = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class MeasureError(ValueError):
    pass


def fail(message):
    raise MeasureError(message)


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------
def token_problem(token):
    if token.lstrip("+-").lower() in ("nan", "inf", "infinity"):
        return f"a value that is not finite ({token})"
    return f"a token that is not a number ({token})"


def read_columns(path, count):
    """Rows of exactly count numbers, whitespace separated, blank lines skipped."""
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError:
        fail(f"{path} is not a text file")
    except OSError as error:
        fail(f"cannot read {path} ({error.strerror or 'unreadable'})")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != count:
            fail(f"{path} line {number} should hold {count} numbers but holds {len(tokens)}")
        for token in tokens:
            if not NUMBER.fullmatch(token):
                fail(f"{path} line {number} holds {token_problem(token)}")
        row = [float(token) for token in tokens]
        if not np.all(np.isfinite(row)):
            fail(f"{path} line {number} holds a value beyond floating-point range")
        rows.append(row)

    if not rows:
        fail(f"{path} holds no data")

    # A writer stopped mid-row can leave a shortened number that still parses,
    # so an unterminated last line is refused.
    if not text.endswith("\n"):
        fail(f"{path} does not end with a newline, so its last row may be cut short")
    return np.array(rows)


def read_wrdata(path, vectors):
    """Scale and values of real vectors written as scale/value column pairs."""
    data = read_columns(path, 2 * vectors)
    scale = data[:, 0]
    for column in range(2, 2 * vectors, 2):
        differs = np.flatnonzero(data[:, column] != scale)
        if differs.size:
            fail(f"{path} column {column + 1} differs from the scale "
                 f"in data row {differs[0] + 1}")
    return scale, [data[:, column + 1] for column in range(0, 2 * vectors, 2)]


def check_increasing(scale, what):
    steps = np.flatnonzero(np.diff(scale) <= 0)
    if steps.size:
        k = steps[0]
        fail(f"the {what} does not increase after data row {k + 1} "
             f"({scale[k]:g} then {scale[k + 1]:g})")


def check_codes(codes):
    codes = np.asarray(codes, dtype=float)
    if np.any(codes != np.round(codes)) or np.any(codes < 0):
        fail("every code must be a whole number from 0 up")
    values, counts = np.unique(codes, return_counts=True)
    if np.any(counts > 1):
        fail(f"code {values[counts > 1][0]:g} appears more than once")
    return codes


def check_currents(codes, currents):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != codes.shape:
        fail(f"{codes.size} codes were given with {currents.size} currents")
    if codes.size < 3:
        fail(f"at least 3 codes are needed, got {codes.size}")
    if not np.all(np.isfinite(currents)):
        fail("a current is not finite")
    return currents


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def linearity(codes, currents):
    """End-point DNL and INL in LSB. dnl[k - 1] belongs to code k."""
    codes = check_codes(codes)
    currents = check_currents(codes, currents)
    expected = np.arange(codes.size)
    if not np.array_equal(codes, expected):
        k = np.flatnonzero(codes != expected)[0]
        fail(f"the codes must run 0, 1, 2 and on without a gap, "
             f"but data row {k + 1} holds code {codes[k]:g}")

    # Signed slope, so a falling ramp gives the same magnitudes as a rising one
    slope = (currents[-1] - currents[0]) / (codes.size - 1)
    if slope == 0:
        fail("the first and last codes give the same current, so the LSB is zero")
    line = currents[0] + slope * codes
    inl = (currents - line) / slope
    dnl = np.diff(currents) / slope - 1
    return dnl, inl


def endpoint_errors(codes, currents):
    """Error in LSB of each code against the line through the lowest and highest code."""
    codes = check_codes(codes)
    currents = check_currents(codes, currents)
    low, high = np.argmin(codes), np.argmax(codes)
    slope = (currents[high] - currents[low]) / (codes[high] - codes[low])
    if slope == 0:
        fail(f"codes {codes[low]:g} and {codes[high]:g} give the same current, "
             "so the LSB is zero")
    line = currents[low] + slope * (codes - codes[low])
    return (currents - line) / slope


def full_scale_error_pct(codes, currents, lsb=LSB):
    """Worst |I - code LSB| in percent of the ideal full scale."""
    ideal = np.asarray(codes, dtype=float) * lsb
    error = np.abs(np.asarray(currents, dtype=float) - ideal)
    return np.max(error) / (FULL_SCALE_CODE * lsb) * 100


# ------------------------------------------------------------------------------
# Code sequences
# ------------------------------------------------------------------------------
SAMPLE_WINDOW = (0.6e-6, 0.1e-6)   # before the next code change


def window_mean(time, current, start, end):
    """Time average of a transient record between start and end."""
    if start < time[0] or end > time[-1]:
        fail(f"the window {start * 1e6:g} to {end * 1e6:g} us is outside the record")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.interp(t, time, current)
    return np.trapezoid(i, t) / (end - start)


def sequence_currents(time, current, table):
    """Current of each code, averaged just before the code that follows it."""
    codes, means = [], []
    for code, start_us, hold_us in table:
        if hold_us <= SAMPLE_WINDOW[0] * 1e6:
            fail(f"code {code:g} is held {hold_us:g} us, shorter than its sample window")
        end = (start_us + hold_us) * 1e-6
        codes.append(code)
        means.append(window_mean(time, current, end - SAMPLE_WINDOW[0], end - SAMPLE_WINDOW[1]))
    return np.array(codes), np.array(means)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def record_after(time, current, t0, tol):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    check_increasing(time, "time")
    if not tol > 0:
        fail(f"the tolerance must be above zero, got {tol:g} A")
    if not time[0] <= t0 <= time[-1]:
        fail(f"t0 of {t0:g} s is outside the record, "
             f"which runs from {time[0]:g} to {time[-1]:g} s")
    keep = time >= t0
    if np.count_nonzero(keep) < 2:
        fail(f"the record holds fewer than 2 samples from t0 of {t0:g} s")
    return time[keep], current[keep]


def settling_time(time, current, t0, final, tol):
    """Seconds from t0 to the last exit from final +/- tol, linearly interpolated."""
    time, current = record_after(time, current, t0, tol)
    outside = np.flatnonzero(np.abs(current - final) > tol)
    if outside.size == 0:
        return 0.0
    j = outside[-1]
    if j == time.size - 1:
        fail(f"the current is still more than {tol:g} A from {final:g} A "
             "at the end of the record")

    edge = final + np.copysign(tol, current[j] - final)
    fraction = (current[j] - edge) / (current[j] - current[j + 1])
    crossing = time[j] + fraction * (time[j + 1] - time[j])
    return crossing - t0


def settle(time, current, t0, tol, final_from=None, step=None, step_tol=None, level=None):
    """Settling time in seconds to the mean of the final window.

    With step given, the final value less the current at t0 must equal it
    within step_tol (default tol), so a step that never came or went the wrong
    way fails. With level (start, end) given as well, the step is the record's
    own: the mean over that earlier window, where the same code was held, less
    the current at t0. That change must lie within a tenth of step, so that a
    window at another code still fails.
    """
    after, current_after = record_after(time, current, t0, tol)
    if final_from is None:
        final_from = t0 + (1 - FINAL_FRACTION) * (after[-1] - t0)
    if not t0 < final_from <= after[-1]:
        fail(f"the final window start of {final_from:g} s "
             "must lie after t0 and within the record")

    window = current_after[after >= final_from]
    final = window.mean()
    if np.any(np.abs(window - final) > tol):
        fail(f"the current is not settled within the record, because it still strays more than "
             f"{tol:g} A from its final value of {final:g} A after {final_from:g} s")
    if step is not None:
        step_tol = tol if step_tol is None else step_tol
        if not step_tol > 0:
            fail(f"the step tolerance must be above zero, got {step_tol:g} A")
        start = np.interp(t0, time, current)
        moved = final - start
        if level is not None:
            if not time[0] <= level[0] < level[1] <= t0:
                fail(f"the level window {level[0]:g} to {level[1]:g} s must rise "
                     f"and lie in the record before t0")
            own = window_mean(time, current, *level) - start
            if abs(own - step) > abs(step) / 10:
                fail(f"the level window gives a step of {own:g} A, "
                     f"not within a tenth of {step:g} A")
            step = own
        if abs(moved - step) > step_tol:
            fail(f"the current moved by {moved:g} A from t0 to its final value, "
                 f"not by {step:g} A within {step_tol:g} A")
    return settling_time(time, current, t0, final, tol)


def glitch_lobes(time, current, t0, until, final_from):
    """Areas in coulombs of the parts of I - I_final above and below zero from
    t0 to until, where I_final is the mean from final_from to until. Kept apart,
    so that a glitch of two lobes does not cancel itself."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    check_increasing(time, "time")
    if not time[0] <= t0 < final_from < until <= time[-1]:
        fail(f"t0, the final window start and the end ({t0:g}, {final_from:g}, {until:g} s) "
             f"must rise in that order within the record, which runs from {time[0]:g} "
             f"to {time[-1]:g} s")
    final = window_mean(time, current, final_from, until)

    # Zero crossings are added as samples, so each lobe is integrated whole.
    inside = (time > t0) & (time < until)
    t = np.concatenate(([t0], time[inside], [until]))
    error = np.interp(t, time, current) - final
    crossing = np.flatnonzero(np.sign(error[:-1]) * np.sign(error[1:]) < 0)
    t_cross = t[crossing] - error[crossing] * (t[crossing + 1] - t[crossing]) / \
        (error[crossing + 1] - error[crossing])
    t = np.insert(t, crossing + 1, t_cross)
    error = np.insert(error, crossing + 1, 0.0)
    return (np.trapezoid(np.clip(error, 0, None), t),
            np.trapezoid(np.clip(error, None, 0), t))


def glitch_charge(time, current, t0, until, final_from):
    """The larger lobe of glitch_lobes, with its sign."""
    above, below = glitch_lobes(time, current, t0, until, final_from)
    return above if above >= -below else below


def overshoot(time, current, t0, until):
    """Amperes by which the current rises above the mean of the last fifth of
    the record from t0 to until. Negative when it never reaches that mean."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    check_increasing(time, "time")
    if not time[0] <= t0 < until <= time[-1]:
        fail(f"the window {t0:g} to {until:g} s is not inside the record, "
             f"which runs from {time[0]:g} to {time[-1]:g} s")
    final = window_mean(time, current, t0 + (1 - FINAL_FRACTION) * (until - t0), until)
    inside = (time >= t0) & (time <= until)
    return current[inside].max() - final


def wakes(time, current, windows, tol, step_tol):
    """Settling time and overshoot of each (t0, until, step) window. A window may
    carry a fourth value, its own step tolerance, for a step much smaller than
    the others."""
    results = []
    for t0, until, step, *own in windows:
        cut_time, cut_current = cut_record(time, current, until)
        seconds = settle(cut_time, cut_current, t0, tol, step=step,
                         step_tol=own[0] if own else step_tol)
        results.append((seconds, overshoot(time, current, t0, until)))
    return results


def recover(time, current, start, end, until, tol, level_tol):
    """Return time from end and overshoot after an upset from start to end.

    The final value is the mean of the last fifth of end to until, and it must
    equal the mean over the microsecond before start within level_tol, so an
    output that never came back fails. The overshoot is the highest current
    from end to until less the final value.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    check_increasing(time, "time")
    if not (time[0] <= start - UPSET_BEFORE and start <= end < until <= time[-1]):
        fail(f"the upset window {start:g}, {end:g}, {until:g} s does not fit the record, "
             f"which runs from {time[0]:g} to {time[-1]:g} s with {UPSET_BEFORE:g} s before the upset")
    before = window_mean(time, current, start - UPSET_BEFORE, start)
    final = window_mean(time, current, end + (1 - FINAL_FRACTION) * (until - end), until)
    if abs(final - before) > level_tol:
        fail(f"the current settled at {final:g} A after the upset at {start:g} s, "
             f"not at its {before:g} A before it within {level_tol:g} A")
    cut_time, cut_current = cut_record(time, current, until)
    seconds = settling_time(cut_time, cut_current, end, final, tol)
    inside = (time >= end) & (time <= until)
    return seconds, current[inside].max() - final


def wake(time, current, t0, target, tol):
    """Seconds from t0 until the current enters target +/- tol for good."""
    return settling_time(time, current, t0, target, tol)


# ------------------------------------------------------------------------------
# Loop margin
# ------------------------------------------------------------------------------
def phase_margin(freq, loop):
    """Signed margin in degrees and crossover in Hz of T, closed loop 1/(1 + T)."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    check_increasing(freq, "frequency")
    if freq[0] <= 0:
        fail("the frequencies must be above zero")
    gain = np.abs(loop)
    if np.any(gain == 0):
        fail(f"T is exactly zero at {freq[np.argmax(gain == 0)]:g} Hz")
    if gain[0] <= 1:
        fail(f"the loop gain at the lowest frequency of {freq[0]:g} Hz "
             f"is {gain[0]:g}, not above 1")
    below = np.flatnonzero(gain <= 1)
    if below.size == 0:
        fail(f"the loop gain stays above 1 up to {freq[-1]:g} Hz, "
             "so there is no crossover")

    k = below[0]
    log_freq = np.log10(freq[k - 1:k + 1])
    log_gain = np.log10(gain[k - 1:k + 1])
    fraction = log_gain[0] / (log_gain[0] - log_gain[1])
    crossover = 10 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margin = 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])

    # A return ratio of the wrong sign (closed loop 1/(1 - T)) starts near 180
    # degrees and reads as a margin above 180, which would pass any minimum.
    if margin > 180:
        fail(f"the phase of T at the crossover of {crossover:g} Hz is above zero, "
             "so T probably has the wrong sign for a closed loop of 1/(1 + T)")
    return margin, crossover


# ------------------------------------------------------------------------------
# Simulator log
# ------------------------------------------------------------------------------
FALLBACK = re.compile(r"transient op|transient operating point", re.IGNORECASE)


def check_log(path):
    """An operating point found only by ngspice's transient fallback is refused."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        fail(f"cannot read the simulator log {path} ({error.strerror or 'unreadable'})")
    if not text.strip():
        fail(f"the simulator log {path} is empty")
    found = FALLBACK.search(text)
    if found:
        fail(f"{path} shows the transient fallback ({found.group(0)}), so the operating point is not trusted")


# ------------------------------------------------------------------------------
# Subcommands
# ------------------------------------------------------------------------------
def run_log(args):
    if not args.log:
        fail("the log subcommand needs --log")
    return [("transient_fallback", 0)]


def run_linearity(args):
    codes, (currents,) = read_wrdata(args.file, 1)
    if codes.size != RAMP_CODES:
        fail(f"{args.file} holds {codes.size} codes, expected 0 to {RAMP_CODES - 1}")
    dnl, inl = linearity(codes, currents)
    figures = [("dnl_lsb", np.max(np.abs(dnl))), ("inl_lsb", np.max(np.abs(inl)))]
    if args.codes:
        if max(args.codes) >= codes.size:
            fail(f"code {max(args.codes)} is not in {args.file}")
        figures.append(("code_error_lsb", np.max(np.abs(inl[args.codes]))))
    return figures


def run_points(args):
    rows = read_columns(args.file, 2)
    codes, currents = check_codes(rows[:, 0]), rows[:, 1]
    if sorted(codes) != sorted(args.codes):
        found = ", ".join(f"{code:g}" for code in sorted(codes))
        fail(f"{args.file} holds codes {found}, which differ from the listed codes")
    if codes.max() > FULL_SCALE_CODE:
        fail(f"code {codes.max():g} is above full scale")
    errors = endpoint_errors(codes, currents)
    return [("code_error_lsb", np.max(np.abs(errors))),
            ("error_pct", full_scale_error_pct(codes, currents, args.lsb))]


def run_sequence(args):
    time, (current,) = read_wrdata(args.file, 1)
    check_increasing(time, "time")
    table = read_columns(args.table, 3)
    codes, currents = sequence_currents(time, current, table)
    errors = endpoint_errors(codes, currents)
    return [("code_error_lsb", np.max(np.abs(errors))),
            ("error_pct", full_scale_error_pct(codes, currents, args.lsb))]


def cut_record(time, current, until):
    """The record up to until, which must lie inside it."""
    if until is None:
        return time, current
    if not time[0] < until <= time[-1]:
        fail(f"the end of {until:g} s is outside the record, "
             f"which runs from {time[0]:g} to {time[-1]:g} s")
    keep = time <= until
    return time[keep], current[keep]


def run_settle(args):
    time, (current,) = read_wrdata(args.file, 1)
    time, current = cut_record(time, current, args.until)
    seconds = settle(time, current, args.t0, args.tol, args.final_from, args.step, args.step_tol,
                     args.level)
    return [(args.name, seconds * 1e6)]


def run_wake(args):
    time, (current,) = read_wrdata(args.file, 1)
    time, current = cut_record(time, current, args.until)
    seconds = wake(time, current, args.t0, args.target, args.tol)
    return [(args.name, seconds * 1e6)]


def run_wakes(args):
    time, (current,) = read_wrdata(args.file, 1)
    results = wakes(time, current, args.window, args.tol, args.step_tol)
    figures = []
    for (t0, *_), (seconds, peak) in zip(args.window, results):
        label = f"{t0 * 1e6:.0f}us"
        figures += [(f"{args.name}_{label}_us", seconds * 1e6),
                    (f"{args.name}_{label}_peak_ua", peak * 1e6)]
    figures += [(f"{args.name}_us", max(seconds for seconds, _ in results) * 1e6),
                (f"{args.name}_peak_ua", max(peak for _, peak in results) * 1e6)]
    return figures


def run_recover(args):
    time, (current,) = read_wrdata(args.file, 1)
    figures, worst = [], []
    for start, end, until in args.upset:
        seconds, peak = recover(time, current, start, end, until, args.tol, args.level_tol)
        label = f"{start * 1e6:.0f}us"
        figures += [(f"{args.name}_{label}_us", seconds * 1e6),
                    (f"{args.name}_{label}_peak_ua", peak * 1e6)]
        worst.append((seconds, peak))
    figures += [(f"{args.name}_us", max(seconds for seconds, _ in worst) * 1e6),
                (f"{args.name}_peak_ua", max(peak for _, peak in worst) * 1e6)]
    return figures


def run_glitch(args):
    time, (current,) = read_wrdata(args.file, 1)
    charge = glitch_charge(time, current, args.t0, args.until, args.final_from)
    return [(args.name, charge * 1e15)]


def run_pm(args):
    results = []
    for path in args.files:
        freq, (real, imag) = read_wrdata(path, 2)
        try:
            results.append(phase_margin(freq, real + 1j * imag))
        except MeasureError as error:
            fail(f"{path}: {error}")
    margin, crossover = min(results)
    return [(args.name, margin), (f"{args.name}_fc_khz", crossover / 1e3)]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
class Parser(argparse.ArgumentParser):
    def error(self, message):
        fail(message)


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text}")
    if not np.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text}")
    return value


def positive(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"not above zero: {text}")
    return value


def code_list(text):
    try:
        codes = [int(token) for token in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma-separated list of codes: {text}")
    if min(codes) < 0 or len(set(codes)) != len(codes):
        raise argparse.ArgumentTypeError(f"codes must be distinct and from 0 up: {text}")
    return codes


def window(text):
    try:
        values = tuple(float(token) for token in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not T0,UNTIL,STEP[,STEP_TOL]: {text}")
    if len(values) not in (3, 4):
        raise argparse.ArgumentTypeError(f"not T0,UNTIL,STEP[,STEP_TOL]: {text}")
    if not all(np.isfinite(value) for value in values) or not values[0] < values[1]:
        raise argparse.ArgumentTypeError(f"T0 must come before UNTIL: {text}")
    if len(values) == 4 and not values[3] > 0:
        raise argparse.ArgumentTypeError(f"the window's step tolerance must be above zero: {text}")
    return values


def finite_list(text, form):
    """Comma-separated finite numbers, as many as FORM names."""
    try:
        values = tuple(float(token) for token in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not {form}: {text}")
    if len(values) != form.count(",") + 1 or not all(np.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"not {form}: {text}")
    return values


def interval(text):
    values = finite_list(text, "START,END")
    if not values[0] < values[1]:
        raise argparse.ArgumentTypeError(f"START must come before END: {text}")
    return values


def upset(text):
    values = finite_list(text, "START,END,UNTIL")
    if not values[0] <= values[1] < values[2]:
        raise argparse.ArgumentTypeError(f"START, END and UNTIL must rise in that order: {text}")
    return values


def figure_name(text):
    if not NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"not a figure name: {text}")
    return text


def build_parser():
    parser = Parser(prog="python3 -m burca.measure",
                    description="BURCA bench figures from ngspice wrdata files.")
    parser.add_argument("--log", metavar="LOG",
                        help="ngspice log that must not show the transient fallback")
    commands = parser.add_subparsers(metavar="SUBCOMMAND", required=True)

    command = commands.add_parser("log", help="only check the simulator log given with --log")
    command.set_defaults(run=run_log)

    command = commands.add_parser("linearity", help="end-point DNL and INL of the 128-code ramp")
    command.add_argument("file", metavar="FILE")
    command.add_argument("--codes", type=code_list, metavar="LIST",
                         help="codes for code_error_lsb, as 0,1,2,4")
    command.set_defaults(run=run_linearity)

    command = commands.add_parser("points", help="end-point and full-scale error of listed codes")
    command.add_argument("file", metavar="FILE")
    command.add_argument("--codes", type=code_list, metavar="LIST", required=True,
                         help="codes held in FILE, as 0,1,2,4")
    command.add_argument("--lsb", type=positive, metavar="AMPERES", default=LSB,
                         help="ideal LSB, 100e-9 unless given")
    command.set_defaults(run=run_points)

    command = commands.add_parser("sequence", help="end-point and full-scale error of a code sequence")
    command.add_argument("file", metavar="FILE")
    command.add_argument("table", metavar="TABLE", help="lines of code, start in us, hold in us")
    command.add_argument("--lsb", type=positive, metavar="AMPERES", default=LSB)
    command.set_defaults(run=run_sequence)

    command = commands.add_parser("settle", help="settling time after a step at t0")
    command.add_argument("file", metavar="FILE")
    command.add_argument("--t0", type=number, metavar="SECONDS", required=True)
    command.add_argument("--tol", type=positive, metavar="AMPERES", required=True)
    command.add_argument("--step", type=number, metavar="AMPERES", required=True,
                         help="expected signed change from t0 to the final value")
    command.add_argument("--step-tol", type=positive, metavar="AMPERES",
                         help="allowed error of that change (default: --tol)")
    command.add_argument("--final-from", type=number, metavar="SECONDS",
                         help="start of the final window")
    command.add_argument("--level", type=interval, metavar="START,END",
                         help="earlier window at the same code, whose mean is the level stepped to")
    command.add_argument("--until", type=number, metavar="SECONDS",
                         help="end of the record used (default: its end)")
    command.add_argument("--name", type=figure_name, default="settle_us")
    command.set_defaults(run=run_settle)

    command = commands.add_parser("wake", help="time from t0 to a given current")
    command.add_argument("file", metavar="FILE")
    command.add_argument("--t0", type=number, metavar="SECONDS", required=True)
    command.add_argument("--target", type=number, metavar="AMPERES", required=True)
    command.add_argument("--tol", type=positive, metavar="AMPERES", required=True)
    command.add_argument("--until", type=number, metavar="SECONDS",
                         help="end of the record used (default: its end)")
    command.add_argument("--name", type=figure_name, required=True)
    command.set_defaults(run=run_wake)

    command = commands.add_parser("wakes", help="worst settling time and overshoot of several steps")
    command.add_argument("file", metavar="FILE")
    command.add_argument("--window", type=window, action="append", required=True,
                         metavar="T0,UNTIL,STEP[,STEP_TOL]",
                         help="a step of STEP amperes at T0, settled by UNTIL, optionally with its own step tolerance")
    command.add_argument("--tol", type=positive, metavar="AMPERES", required=True)
    command.add_argument("--step-tol", type=positive, metavar="AMPERES", required=True)
    command.add_argument("--name", type=figure_name, required=True)
    command.set_defaults(run=run_wakes)

    command = commands.add_parser("recover", help="worst return time and overshoot after upsets")
    command.add_argument("file", metavar="FILE")
    command.add_argument("--upset", type=upset, action="append", required=True,
                         metavar="START,END,UNTIL",
                         help="an upset from START to END, with the current back at its level by UNTIL")
    command.add_argument("--tol", type=positive, metavar="AMPERES", required=True,
                         help="band about the final value that the return time ends in")
    command.add_argument("--level-tol", type=positive, metavar="AMPERES", required=True,
                         help="allowed change of the settled current across the upset")
    command.add_argument("--name", type=figure_name, required=True)
    command.set_defaults(run=run_recover)

    command = commands.add_parser("glitch", help="charge against an ideal step at t0, in fC")
    command.add_argument("file", metavar="FILE")
    command.add_argument("--t0", type=number, metavar="SECONDS", required=True)
    command.add_argument("--final-from", type=number, metavar="SECONDS", required=True)
    command.add_argument("--until", type=number, metavar="SECONDS", required=True)
    command.add_argument("--name", type=figure_name, required=True)
    command.set_defaults(run=run_glitch)

    command = commands.add_parser("pm", help="worst phase margin of one or more loop-gain files")
    command.add_argument("files", metavar="FILE", nargs="+")
    command.add_argument("--name", type=figure_name, required=True)
    command.set_defaults(run=run_pm)
    return parser


def print_figures(program, compute, known=(MeasureError,)):
    """Runs compute, prints its (name, value) figures and returns the exit code.

    The sign-off tool reads every name=value on stdout and stderr as a figure.
    Every failure is therefore reduced to one sentence with no equals sign and
    no traceback, whose quoted source lines are full of them.
    """
    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            figures = compute()
        for name, value in figures:
            if not np.isfinite(value):
                fail(f"the figure {name} is not finite")
    except Exception as error:
        kind = "" if isinstance(error, known) else f"{type(error).__name__}, "
        message = f"{kind}{error}".replace("=", "-")
        print(f"{program}: {message}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    def compute():
        args = build_parser().parse_args(argv)
        if args.log:
            check_log(args.log)
        return args.run(args)
    return print_figures("burca.measure", compute)


if __name__ == "__main__":
    sys.exit(main())
