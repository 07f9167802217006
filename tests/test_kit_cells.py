# ==============================================================================
# test_kit_cells.py  logic cells against the extracted kit cells
# ==============================================================================
import json
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
LOGIC  = ROOT / "build" / "logic" / "burca_logic.json"
CONFIG = ROOT / "signoff" / "burca.toml"


def extracted_kit_cells(config):
    cells = tomllib.loads(config.read_text()).get("cell", [])
    return {cell["name"] for cell in cells
            if cell["name"].startswith("sky130_fd_sc_hd__")
            and cell.get("schematic") == "" and cell.get("parasitics") == "c"}


def logic_cell_types(netlist):
    module = json.loads(netlist.read_text())["modules"]["burca_logic"]
    return {cell["type"] for cell in module["cells"].values()}


# A cell type missing from signoff/burca.toml would be simulated from the kit's
# SPICE, with no junctions, and nothing else would say so.
def test_every_logic_cell_is_extracted():
    used = logic_cell_types(LOGIC)
    assert used, f"no cells in {LOGIC}"
    missing = used - extracted_kit_cells(CONFIG)
    assert not missing, f"kit cells of the logic with no extracted [[cell]] entry: {sorted(missing)}"


def test_missing_entry_is_found(tmp_path):
    config = tmp_path / "burca.toml"
    config.write_text('[[cell]]\nname = "sky130_fd_sc_hd__or2_0"\nschematic = ""\nparasitics = "c"\n'
                      '[[cell]]\nname = "sky130_fd_sc_hd__and2_0"\nparasitics = "c"\n')
    assert extracted_kit_cells(config) == {"sky130_fd_sc_hd__or2_0"}
