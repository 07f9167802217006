# ==============================================================================
# test_datasheet.py  tests of the datasheet's figure picking
# ==============================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path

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
