# ==============================================================================
# test_flow_report.py  tests of the logic flow figures
# ==============================================================================
import re
from pathlib import Path

import pytest

from burca import flow_report

CASES  = Path(__file__).resolve().parent / "cases" / "flow"
FIGURE = re.compile(r"[A-Za-z_][A-Za-z0-9_]* = [-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def run(capsys, route_log, drc, slack):
    status = flow_report.main(["--route-log", str(route_log), "--drc", str(drc),
                               "--slack", str(slack)])
    out, err = capsys.readouterr()
    return status, out, err


def figures(out):
    lines = out.splitlines()
    assert all(FIGURE.fullmatch(line) for line in lines), out
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def assert_fails(capsys, text, route_log, drc, slack):
    status, out, err = run(capsys, route_log, drc, slack)
    assert status == 1
    assert out == ""
    assert text in err
    assert "=" not in err


def write(path, text):
    path.write_text(text)
    return path


CLEAN = (CASES / "route_clean.log", CASES / "drc_clean.rpt")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_routed_run(capsys):
    status, out, err = run(capsys, *CLEAN, CASES / "slack_routed.rpt")
    assert status == 0, err
    values = figures(out)
    assert values == {
        "route_violations": 0,
        "setup_slack_ns": 4.83278, "setup_slack_slow_ns": 4.83278, "setup_slack_fast_ns": 6.20256,
        "hold_slack_ns": 0.13525, "hold_slack_slow_ns": 0.518874, "hold_slack_fast_ns": 0.13525,
        "cells": 46, "cell_area_um2": 610.59,
    }
    assert out.splitlines()[:3] == ["route_violations = 0", "setup_slack_ns = 4.83278",
                                    "setup_slack_slow_ns = 4.83278"]


def test_violations_counted(capsys):
    status, out, _ = run(capsys, CASES / "route_one.log", CASES / "drc_one.rpt",
                         CASES / "slack_routed.rpt")
    assert status == 0
    assert figures(out)["route_violations"] == 1

    status, out, _ = run(capsys, CASES / "route_three.log", CASES / "drc_three.rpt",
                         CASES / "slack_routed.rpt")
    assert status == 0
    assert figures(out)["route_violations"] == 3


def test_negative_slack_stays_negative(capsys):
    status, out, _ = run(capsys, *CLEAN, CASES / "slack_slow_setup.rpt")
    assert status == 0
    values = figures(out)
    assert values["setup_slack_ns"] == -0.231
    assert values["setup_slack_slow_ns"] == -0.231
    assert "setup_slack_ns = -0.231" in out.splitlines()


@pytest.mark.parametrize("case, setup, hold", [
    ("slack_slow_setup.rpt", -0.231, 0.135),    # setup worst at slow, hold worst at fast
    ("slack_fast_setup.rpt", 2.5, -0.0625),     # setup worst at fast, hold worst at slow
])
def test_worst_corner_in_both_orders(capsys, case, setup, hold):
    status, out, _ = run(capsys, *CLEAN, CASES / case)
    assert status == 0
    values = figures(out)
    assert values["setup_slack_ns"] == setup
    assert values["hold_slack_ns"] == hold


# ------------------------------------------------------------------------------
# Missing and damaged inputs
# ------------------------------------------------------------------------------
def test_missing_files(capsys, tmp_path):
    missing = tmp_path / "absent.rpt"
    assert_fails(capsys, "cannot read", missing, CLEAN[1], CASES / "slack_routed.rpt")
    assert_fails(capsys, "cannot read", CLEAN[0], missing, CASES / "slack_routed.rpt")
    assert_fails(capsys, "cannot read", *CLEAN, missing)


def test_route_log_cut_before_completion(capsys, tmp_path):
    text = (CASES / "route_clean.log").read_text()
    cut = write(tmp_path / "route.log", text[:text.index("Start 1st")])
    assert_fails(capsys, "completed", cut, CLEAN[1], CASES / "slack_routed.rpt")


def test_route_log_without_count(capsys, tmp_path):
    empty = write(tmp_path / "route.log", "")
    assert_fails(capsys, "no violation count", empty, CLEAN[1], CASES / "slack_routed.rpt")

    text = (CASES / "route_clean.log").read_text().replace("= 0.", "= none.")
    garbled = write(tmp_path / "garbled.log", text)
    assert_fails(capsys, "unreadable violation count", garbled, CLEAN[1],
                 CASES / "slack_routed.rpt")


def test_report_disagrees_with_log(capsys):
    assert_fails(capsys, "lists 0 violations but the route log counts 1",
                 CASES / "route_one.log", CLEAN[1], CASES / "slack_routed.rpt")
    assert_fails(capsys, "lists 1 violations but the route log counts 3",
                 CASES / "route_three.log", CASES / "drc_one.rpt", CASES / "slack_routed.rpt")


def test_drc_report_damaged(capsys, tmp_path):
    lines = (CASES / "drc_three.rpt").read_text().splitlines(keepends=True)
    truncated = write(tmp_path / "truncated.rpt", "".join(lines[:-1]))
    assert_fails(capsys, "not three", CASES / "route_three.log", truncated,
                 CASES / "slack_routed.rpt")

    garbled = write(tmp_path / "garbled.rpt", "".join(lines).replace("bbox", "box"))
    assert_fails(capsys, "unreadable line", CASES / "route_three.log", garbled,
                 CASES / "slack_routed.rpt")


def test_slack_summary_cut_short(capsys, tmp_path):
    lines = (CASES / "slack_routed.rpt").read_text().splitlines(keepends=True)
    for keep in (0, 2, len(lines) - 1):
        cut = write(tmp_path / f"cut{keep}.rpt", "".join(lines[:keep]))
        assert_fails(capsys, "no closing line", *CLEAN, cut)


@pytest.mark.parametrize("line, text", [
    ("slack fast hold 0.13525", "no hold slack at fast"),
    ("slack fast hold nan", "unreadable line"),
    ("slack fast hold 1e+39", "no timed path"),
    ("slack typical hold 0.2", "unknown corner"),
    ("slack slow hold 0.1\nslack slow hold 0.2", "twice"),
    ("worst slack 0.13525", "unreadable line"),
])
def test_slack_summary_garbled(capsys, tmp_path, line, text):
    source = (CASES / "slack_routed.rpt").read_text()
    if text.startswith("no hold"):
        damaged = source.replace(line + "\n", "")
    else:
        damaged = source.replace("slack fast hold 0.13525", line)
    assert_fails(capsys, text, *CLEAN, write(tmp_path / "slack.rpt", damaged))
