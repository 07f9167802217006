# ==============================================================================
# test_logic_bench.py  logic testbench script on good and broken copies
# ==============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
FILES  = ["scripts/logic_bench.sh", "tb/burca_logic_tb.sv", "tb/burca_logic_reset_tb.sv",
          "rtl/burca_logic.sv", "build/logic/burca_logic.v"]
FAULT  = ROOT / "tests/faults/logic_thermometer_ge.patch"


@pytest.fixture
def project(tmp_path):
    for name in FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tmp_path / name)
    return tmp_path


def run(project):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run(["bash", str(project / "scripts/logic_bench.sh")], env=environment,
                          capture_output=True, text=True)


def figures(out):
    lines = [line.split(" = ") for line in out.splitlines() if " = " in line]
    return {name: int(value) for name, value in lines}


def table(out):
    rows = [line.split() for line in out.splitlines()]
    return {row[0]: [int(word) for word in row[1:]] for row in rows if row[:1] in (["rtl"], ["gates"])}


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------------------
# Good copy and planted fault
# ------------------------------------------------------------------------------
def test_clean_copy_passes(project):
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "reset_unknowns": 0}
    assert result.stdout.splitlines()[-2:] == ["failures = 0", "reset_unknowns = 0"]


def test_fault_in_rtl_counts_once(project):
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=project, check=True)
    os.utime(project / "build/logic/burca_logic.v")
    result = run(project)
    assert result.returncode == 0, result.stderr
    rows = table(result.stdout)
    assert rows["rtl"][1] > 0
    assert rows["gates"][1] == 0
    assert figures(result.stdout)["failures"] == rows["rtl"][1]
    assert "FAIL" in result.stderr


@pytest.mark.parametrize("old, new", [
    ("always_ff @(posedge clk or negedge rst_n)", "always_latch"),
    ("always_ff @(posedge clk or negedge rst_n)", "always @(clk or negedge rst_n)"),
])
def test_latch_and_double_edge_rtl_are_caught(project, old, new):
    # A transparent latch and a flop on both edges load a code that moves
    # while clk is high or at its falling edge.
    edit(project / "rtl/burca_logic.sv", old, new)
    if new == "always_latch":
        edit(project / "rtl/burca_logic.sv", "end else begin", "end else if (clk) begin")
    os.utime(project / "build/logic/burca_logic.v")
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert table(result.stdout)["rtl"][1] > 0


# ------------------------------------------------------------------------------
# Broken copies must fail
# ------------------------------------------------------------------------------
def test_compile_error_fails(project):
    edit(project / "tb/burca_logic_tb.sv", "endmodule", "endmodul")
    result = run(project)
    assert result.returncode != 0
    assert "does not compile" in result.stderr
    assert figures(result.stdout) == {}


def test_missing_figure_line_fails(project):
    edit(project / "tb/burca_logic_reset_tb.sv", '$display("reset_unknowns', '$display("unknowns')
    result = run(project)
    assert result.returncode != 0
    assert "reset_unknowns = N" in result.stderr
    assert figures(result.stdout) == {}


def test_repeated_figure_line_fails(project):
    edit(project / "tb/burca_logic_tb.sv", "        $finish;",
         '        $display("failures = 0");\n        $finish;')
    result = run(project)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_stale_netlist_fails(project):
    os.utime(project / "build/logic/burca_logic.v", (0, 0))
    result = run(project)
    assert result.returncode != 0
    assert "older than" in result.stderr


def test_missing_netlist_fails(project):
    (project / "build/logic/burca_logic.v").unlink()
    result = run(project)
    assert result.returncode != 0
    assert "is missing" in result.stderr
