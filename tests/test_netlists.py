"""Generated netlists match the scripts that type them out."""

import importlib.util
from pathlib import Path

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


def test_trim_dac_matches_its_script():
    spec = importlib.util.spec_from_file_location("trim_dac", CIRCUITS / "trim_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (CIRCUITS / "trim_dac.spice").read_text() == module.netlist()
