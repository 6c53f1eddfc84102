import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).parent.parent
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


def instantiated():
    logic = ROOT / "build" / "tdc_logic_wired.spice"
    assert logic.exists(), f"{logic} is missing; run make logic first"
    files = [logic, ROOT / "spice" / "tdc_top.spice", ROOT / "benches" / "power_extracted.sp",
             ROOT / "benches" / "power_run.inc"]
    return {name for path in files for name in KIT_CELL.findall(path.read_text())}


def extracted():
    config = tomllib.loads((ROOT / "signoff" / "tuned_taps_extracted.toml").read_text())
    return {cell["name"] for cell in config.get("cell", [])
            if cell.get("schematic") == "" and cell.get("parasitics") == "c"}


def test_every_kit_cell_is_extracted():
    missing = instantiated() - extracted()
    assert not missing, f"kit cells simulated from the plain netlists: {sorted(missing)}"


def test_list_holds_no_unused_cell():
    unused = extracted() - instantiated()
    assert not unused, f"listed kit cells that nothing instantiates: {sorted(unused)}"
