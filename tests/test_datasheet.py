# ==============================================================================
# test_datasheet.py  tests of the datasheet's figure picking
# ==============================================================================
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from burca.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

VALUES = """row,where,value,unit,netlist
dnl,tt sample 1,0.13,LSB,schematic
dnl,tt sample 2,0.19,LSB,schematic
dnl,ss_cold sample 1,0.21,LSB,schematic
dnl,ss_cold sample 2,0.11,LSB,schematic
pm_out,tt,84.5,deg,schematic
pm_out,ff_hot,83.9,deg,schematic
pm_out,ff_hot,86.0,deg,schematic
logic_bench,,,,
"""


def values(tmp_path, text=VALUES):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return datasheet.read_values(path)


def test_worst_of_a_max_row_in_either_order(tmp_path):
    found = datasheet.worst(values(tmp_path), {"name": "dnl", "max": 0.5})
    assert found == {"tt": 0.19, "ss_cold": 0.21}


def test_worst_of_a_min_row_is_the_least(tmp_path):
    found = datasheet.worst(values(tmp_path), {"name": "pm_out", "min": 55})
    assert found == {"tt": 84.5, "ff_hot": 83.9}


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        values(tmp_path, VALUES.replace("0.21", "0.2l"))


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"),
                             "--run", str(tmp_path / "none"), "--out", str(tmp_path / "ds.md")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "ds.md").exists()


def test_frame_average_known_answer():
    # 10 uA for the 62 us after the wake window, nothing else: 0.062 uA
    assert datasheet.frame_average_ua(0.0, 10.0, 0.0, 38.0) == pytest.approx(0.062)
    # 380 pC of wake alone over 10 ms: 0.038 uA
    assert datasheet.frame_average_ua(380.0, 0.0, 0.0, 38.0) == pytest.approx(0.038)
    # 5 nA asleep for 9.9 ms of 10: 4.95 nA
    assert datasheet.frame_average_ua(0.0, 0.0, 5.0, 38.0) == pytest.approx(0.00495)


def test_frame_average_awake_current_outweighs_sleep():
    awake = datasheet.frame_average_ua(0.0, 10.0, 0.0, 38.0)
    asleep = datasheet.frame_average_ua(0.0, 0.0, 10.0 * 1000, 38.0)
    assert asleep > awake


@pytest.mark.parametrize("wake_us, awake_us", [(120.0, 100.0), (0.0, 100.0), (38.0, 20000.0)])
def test_frame_average_bad_windows_fail(wake_us, awake_us):
    with pytest.raises(MeasureError):
        datasheet.frame_average_ua(380.0, 10.0, 5.0, wake_us, awake_us=awake_us)


# ------------------------------------------------------------------------------
# Pulse record
# ------------------------------------------------------------------------------
PULSES = """| Corner | Pulse | Entry and wake | Lowest out (uA) | Return (us) | Peak over final (uA) |
|---|---|---|---|---|---|
| tt | 24 ns | yes | 2.984 | 9.27 | 0.696 |
| tt | 3 ns | no | 12.787 | 0.00 | 0.005 |
| tt | 6 ns | yes | 2.986 | 9.29 | 2.179 |
| ss_cold | 12 ns | yes | 1.308 | 7.09 | 1.729 |
| ss_cold | 6 ns | no | 12.623 | 0.00 | 0.001 |
| ff_hot | 3 ns | yes | 4.654 | 10.76 | 2.244 |
"""


def test_shortest_pulse_that_ran_in_any_order(tmp_path):
    path = tmp_path / "pulses.md"
    path.write_text(PULSES)
    assert datasheet.shortest_pulses(path) == {"tt": "6 ns", "ss_cold": "12 ns", "ff_hot": "3 ns"}


def test_pulse_record_without_a_corner_fails(tmp_path):
    path = tmp_path / "pulses.md"
    path.write_text(PULSES.replace("| ff_hot | 3 ns | yes", "| ff_hot | 3 ns | no"))
    with pytest.raises(MeasureError, match="ff_hot"):
        datasheet.shortest_pulses(path)


def test_missing_pulse_record_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet.shortest_pulses(tmp_path / "missing.md")


# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------
REPORT = {"name": "burca_rgc", "verdict": "PASS",
          "figures": {"burca_rgc.area_um2": 4205.378125, "burca_rgc.wiring_fF": 261.84489,
                      "spec.x_offset": 6.8428}}


def report(tmp_path, data=REPORT):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


def test_block_figures_known_answer(tmp_path):
    area, wiring = datasheet.block_figures(report(tmp_path), "burca_rgc")
    assert area == pytest.approx(4205.378125)
    assert wiring == pytest.approx(261.84489)


def test_missing_block_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="burca_rgc.toml"):
        datasheet.block_figures(tmp_path / "report.json", "burca_rgc")


@pytest.mark.parametrize("name", ["burca_rgc.area_um2", "burca_rgc.wiring_fF"])
def test_block_report_without_a_figure_fails(tmp_path, name):
    figures = {key: value for key, value in REPORT["figures"].items() if key != name}
    with pytest.raises(MeasureError, match=name):
        datasheet.block_figures(report(tmp_path, {**REPORT, "figures": figures}), "burca_rgc")


@pytest.mark.parametrize("text", ['{"figures": {"burca_rgc.area_um2": 4205.4,', '["figures"]', '{}', '{"figures": []}'])
def test_garbled_block_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        datasheet.block_figures(path, "burca_rgc")


def test_block_report_of_another_block_fails(tmp_path):
    with pytest.raises(MeasureError, match="burca_vbias.area_um2"):
        datasheet.block_figures(report(tmp_path), "burca_vbias")


def test_block_figure_that_is_not_a_number_fails(tmp_path):
    figures = {**REPORT["figures"], "burca_rgc.wiring_fF": "261.8"}
    with pytest.raises(MeasureError, match="wiring_fF"):
        datasheet.block_figures(report(tmp_path, {**REPORT, "figures": figures}), "burca_rgc")


def test_outline_known_answer(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("block")
    cell.add(gdstk.rectangle((1.0, 0.5), (11.0, 4.5), layer=68))
    library.write_gds(str(tmp_path / "block.gds"))
    assert datasheet.area_of(tmp_path / "block.gds") == pytest.approx((10.0, 4.0))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        datasheet.area_of(tmp_path / "block.gds")


# ------------------------------------------------------------------------------
# Full-scale settling of the update rate
# ------------------------------------------------------------------------------
STEPS = """row,where,value,unit,netlist
step_out_0_127,tt,1.12,us,configured
step_out_0_127,ss_cold,0.829,us,configured
step_out_0_127,ff_hot,1.49,us,configured
step_dump_127_0,tt,1.07,us,configured
step_dump_127_0,ss_cold,0.744,us,configured
step_dump_127_0,ff_hot,1.48,us,configured
"""


def test_full_scale_settling_known_answer(tmp_path):
    settle, slow = datasheet.full_scale_settling(values(tmp_path, STEPS))
    assert settle == pytest.approx(1.49)
    assert slow == ["tt", "ff_hot"]


def test_full_scale_settling_takes_the_dump_when_it_is_slower(tmp_path):
    text = STEPS.replace("step_dump_127_0,ss_cold,0.744", "step_dump_127_0,ss_cold,1.9")
    settle, slow = datasheet.full_scale_settling(values(tmp_path, text))
    assert settle == pytest.approx(1.9)
    assert slow == ["tt", "ss_cold", "ff_hot"]


def test_full_scale_settling_missing_corner_fails(tmp_path):
    text = "\n".join(line for line in STEPS.splitlines() if not line.startswith("step_dump_127_0,tt"))
    with pytest.raises(MeasureError):
        datasheet.full_scale_settling(values(tmp_path, text + "\n"))


@pytest.mark.parametrize("old, new", [("step_out_0_127,ff_hot,1.49", "step_out_0_127,ff_hot,2.3"),
                                      ("step_dump_127_0,tt,1.07", "step_dump_127_0,tt,2.0")])
def test_full_scale_settling_of_2_us_or_more_fails(tmp_path, old, new):
    with pytest.raises(MeasureError, match="0.5 MHz"):
        datasheet.full_scale_settling(values(tmp_path, STEPS.replace(old, new)))


def test_full_scale_settling_all_within_1_us_fails(tmp_path):
    text = STEPS.replace(",1.12,", ",0.9,").replace(",1.49,", ",0.95,").replace(",1.07,", ",0.8,") \
        .replace(",1.48,", ",0.97,")
    with pytest.raises(MeasureError, match="within 1 us"):
        datasheet.full_scale_settling(values(tmp_path, text))
