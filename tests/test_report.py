"""Report tests"""

import pytest

from mautrim.report import ReportError, netlist_kind

CORE = "* mautrim_core, extracted by Magic\n.subckt mautrim_core inp inn out x a nb iref vdd vss\n.ends\n"
DAC = "* mautrim_trimdac, extracted by Magic\n.subckt mautrim_trimdac x a nb\n.ends\n"
DIVIDER = "* mautrim_divider, extracted by Magic\n.subckt mautrim_divider out inn vref gain vdd vss\n.ends\n"
SCHEMATIC_CORE = ".subckt mautrim_core inp inn out x a nb iref vdd vss\n.ends\n"
SCHEMATIC_DAC = ".subckt mautrim_trimdac x a nb\n.ends\n"


@pytest.mark.parametrize("cells, kind", [
    (CORE + DAC + DIVIDER, "extracted leaves"),
    (CORE + SCHEMATIC_DAC, "extracted core"),
    (CORE + DIVIDER + SCHEMATIC_DAC, "extracted core and divider"),
    (SCHEMATIC_CORE + SCHEMATIC_DAC, "schematic"),
])
def test_netlist_kind_names_the_extracted_leaves(tmp_path, cells, kind):
    print(f"cells giving {kind}")
    (tmp_path / "cells.spice").write_text("* The cells of bench loop\n" + cells)
    assert netlist_kind(tmp_path) == kind


def test_netlist_kind_refuses_a_run_without_cells(tmp_path):
    with pytest.raises(ReportError):
        netlist_kind(tmp_path)


def test_netlist_kind_refuses_cells_without_the_core(tmp_path):
    (tmp_path / "cells.spice").write_text(DAC + DIVIDER)
    with pytest.raises(ReportError):
        netlist_kind(tmp_path)
