import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import kit_cells  # noqa: E402


def extracted():
    config = tomllib.loads(kit_cells.CONFIG.read_text())
    return {cell["name"] for cell in config.get("cell", [])
            if cell.get("schematic") == "" and cell.get("parasitics") == "c"}


def test_every_kit_cell_is_extracted():
    missing = set(kit_cells.cells()) - extracted()
    assert not missing, f"kit cells simulated from the plain netlists: {sorted(missing)}"


def test_list_holds_no_unused_cell():
    unused = extracted() - set(kit_cells.cells())
    assert not unused, f"listed kit cells that nothing instantiates: {sorted(unused)}"
