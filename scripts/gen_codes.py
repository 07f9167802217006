#!/usr/bin/env python3
# ==============================================================================
# gen_codes.py  clock, reset and code sources of the top benches
# ==============================================================================
"""Writes benches/include/codes_NAME.spice and its table codes_NAME.txt (code,
start in us, hold in us) for every sequence below.

Usage: python3 scripts/gen_codes.py [--out benches/include]
"""

import argparse
import os

# ------------------------------------------------------------------------------
# Timing, in microseconds
# ------------------------------------------------------------------------------
RESET_RELEASE = 20.0
FIRST_CODE    = 21.0       # codes change on whole microseconds, half a clock
EDGE          = 1e-3       # before the rising edge that latches them

# name: [(code, hold in us), ...]
# The step sequence empties each summing node by a full-scale step and wakes it
# one clock later, while its amplifier output is still at the bottom of its swing.
# Its full-scale and half-scale steps start from nodes that rested 6 us.
SEQUENCES = {
    "transfer": [(code, 4) for code in (0, 1, 2, 4, 8, 16, 32, 63, 64, 85, 126, 127)],
    "step":     [(63, 14), (64, 6), (127, 5), (0, 1), (1, 6), (0, 6), (127, 6), (0, 6), (64, 6),
                 (127, 1), (126, 6)],
    "idle":     [(0, 20), (127, 20)],
    "ripple":   [(127, 34)],
    "startup":  [(64, 20)],
    "powerdown": [(127, 50), (1, 230), (64, 240), (127, 281)],
    "pdcurrent": [(127, 82), (0, 48)],
    "upset":    [(127, 149)],
    "frame":    [(127, 40059)],
    "framewake": [(127, 1059)],
    "pulses":   [(127, 119)],
}

# Power-down windows, clock windows and extra resets of a sequence, in us. A
# sequence that is not listed keeps pd low and the clock running from 10.5 us.
# The power-down sequence ramps the supplies with pd high and writes each code,
# and one reset, while powered down. The clock runs only to write a code, so
# the power-down currents (pdcurrent) are those of a stopped clock.
POWER_DOWN = {"powerdown": [(0, 30), (60, 262), (300, 502), (540, 742), (780, 802)],
              "pdcurrent": [(30, 151)],
              "upset":     [(40, 40.05), (65, 65.3), (90, 91), (115, 118)],
              "frame":     [(40, 40040)],
              "framewake": [(0, 1040)],
              "pulses":    [(40, 40.003), (65, 65.006), (90, 90.012), (115, 115.024)]}
CLOCK = {"powerdown": [(10, 73), (300, 303), (540, 543)],
         "pdcurrent": [(10, 24), (103, 106)],
         "upset":     [(10, 24)],
         "frame":     [(10, 24)],
         "framewake": [(10, 24)],
         "pulses":    [(10, 24)]}

# Windows in which the bench's reference source is stopped. The source's input
# current is cancelled over 10 ns edges, so its PMOS mirror turns off as it would
# in the SoC, with the tail of its own gate capacitance.
REFERENCE_OFF = {"upset": [(140, 142)],
                 "powerdown": [(301, 502)],
                 "frame": [(41, 40040)],
                 "framewake": [(0, 1040)]}
REFERENCE_EDGE = 0.01
RESETS = {"powerdown": [(781, 782)]}
CLOCK_START = 10.5


def windows(sequence):
    """Start time of each code, in us."""
    start = FIRST_CODE
    for code, hold in sequence:
        yield code, start, hold
        start += hold


def bit_source(bit, sequence):
    points = [(0.0, 0)]
    level = 0
    for code, start, _ in windows(sequence):
        new = (code >> bit) & 1
        if new != level:
            points += [(start, level), (start + EDGE, new)]
            level = new
    values = " ".join(f"{time:.10g}u {value}" for time, value in points)
    return f"vc{bit} uc{bit} 0 pwl({values})"


def end_time(sequence):
    return FIRST_CODE + sum(hold for _, hold in sequence)


def window_pwl(windows, low, high):
    """PWL points of a signal that is high inside each window."""
    points = [(0.0, low)]
    for start, stop in windows:
        if start == 0:
            points = [(0.0, high)]
        else:
            points += [(start, low), (start + EDGE, high)]
        points += [(stop, high), (stop + EDGE, low)]
    return " ".join(f"{time:.10g}u {value}" for time, value in points)


def clock_lines(name, sequence):
    if name not in CLOCK:
        return ["vclk  clks  0 pulse(0 {dvdd} 10.5u 1n 1n 0.499u 1u)"]
    points = [(0.0, "0")]
    for start, stop in CLOCK[name]:
        edge = max(CLOCK_START, start + 0.5)
        while edge + 0.5 <= stop:
            points += [(edge, "0"), (edge + EDGE, "{dvdd}"),
                       (edge + 0.5 - EDGE, "{dvdd}"), (edge + 0.5, "0")]
            edge += 1.0
    values = " ".join(f"{time:.10g}u {value}" for time, value in points)
    return [f"vclk  clks  0 pwl({values})"]


def reference_lines(name):
    """A source that cancels the bench's 1 uA while the reference is off."""
    if name not in REFERENCE_OFF:
        return []
    points = [(0.0, 0)]
    for start, stop in REFERENCE_OFF[name]:
        if start == 0:
            points = [(0.0, "1u")]
        else:
            points += [(start, 0), (start + REFERENCE_EDGE, "1u")]
        points += [(stop, "1u"), (stop + REFERENCE_EDGE, 0)]
    values = " ".join(f"{time:.10g}u {value}" for time, value in points)
    return ["* reference source stopped", f"iroff 0 idiode pwl({values})", ""]


def deck_text(name, sequence):
    lines = [
        "* " + "=" * 78,
        f"* codes_{name}.spice  clock, reset and codes of the {name} bench (generated)",
        "* " + "=" * 78,
        "* Generated by scripts/gen_codes.py; edit the script, not this file.",
        "* Code changes and latching edges, in us:",
    ]
    for code, start, hold in windows(sequence):
        lines.append(f"*   code {code:3d} from {start:6.1f}, latched at {start + 0.5:6.1f}, held {hold} us")
    for start, stop in POWER_DOWN.get(name, []):
        lines.append(f"*   power-down from {start:7.2f} to {stop:7.2f}")
    for start, stop in CLOCK.get(name, []):
        lines.append(f"*   clock from {start:6.1f} to {stop:6.1f}")
    for start, stop in RESETS.get(name, []):
        lines.append(f"*   reset from {start:6.1f} to {stop:6.1f}")
    for start, stop in REFERENCE_OFF.get(name, []):
        lines.append(f"*   reference source off from {start:7.2f} to {stop:7.2f}")
    resets = [(0, RESET_RELEASE)] + RESETS.get(name, [])
    lines += [
        "",
        "* clock, 1 MHz from the end of the supply ramp, rising on the half microsecond",
        *clock_lines(name, sequence),
        "rclk  clks  clk 1k",
        "",
        "* reset, released after the supply ramp",
        f"vrst  rsts  0 pwl({window_pwl(resets, '{dvdd}', '0')})",
        "rrst  rsts  rst_n 1k",
        "",
        "* power-down, high = powered down",
        (f"vpd   pds   0 pwl({window_pwl(POWER_DOWN[name], '0', '{dvdd}')})"
         if name in POWER_DOWN else "vpd   pds   0 0"),
        "rpd   pds   pd 1k",
        "",
        "* code bits at dvdd levels through 1 kOhm",
    ]
    lines[-1:-1] = reference_lines(name)
    for bit in range(6, -1, -1):
        lines += [bit_source(bit, sequence),
                  f"ec{bit} cs{bit} 0 uc{bit} 0 {{dvdd}}",
                  f"rc{bit} cs{bit} code{bit} 1k"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Static code staircase of the linearity bench
# ------------------------------------------------------------------------------
STAIRCASE_HOLD = 2.0       # us a code, read over its last 0.3 us
STAIRCASE_START = 40.0     # us of code 0 from the supply ramp, for the start-up


def staircase_text(codes=128, hold=STAIRCASE_HOLD, first=STAIRCASE_START):
    points = [(0.0, 0)]
    for code in range(1, codes):
        start = first + code * hold
        points += [(start, code - 1), (start + EDGE, code)]
    values = " ".join(f"{time:.10g}u {value}" for time, value in points)
    return "\n".join([
        "* " + "=" * 78,
        "* code_staircase.spice  codes 0 to 127 of the linearity bench (generated)",
        "* " + "=" * 78,
        "* Generated by scripts/gen_codes.py; edit the script, not this file.",
        f"* Code k is held from {first:g} + {hold:g}k to {first:g} + {hold:g}(k + 1) us, and code 0",
        "* from the start of the supply ramp.",
        "",
        f"vcode  code   0      pwl({values})",
    ]) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="benches/include")
    folder = parser.parse_args().out
    for name, sequence in SEQUENCES.items():
        with open(os.path.join(folder, f"codes_{name}.spice"), "w") as handle:
            handle.write(deck_text(name, sequence))
        with open(os.path.join(folder, f"codes_{name}.txt"), "w") as handle:
            handle.writelines(f"{code} {start:g} {hold:g}\n" for code, start, hold in windows(sequence))
    with open(os.path.join(folder, "code_staircase.spice"), "w") as handle:
        handle.write(staircase_text())
