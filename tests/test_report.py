"""Report tests"""

import json

import pytest

from mautrim.report import ReportError, block_table, netlist_kind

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


@pytest.mark.parametrize("deck", ["run.sp", "levels.spice"])
def test_netlist_kind_names_the_drawn_routing(tmp_path, deck):
    (tmp_path / "cells.spice").write_text(CORE + DAC + DIVIDER)
    (tmp_path / deck).write_text(".subckt mautrim_routing vdd vss x a\nc0 x vss 1f\n.ends\n")
    assert netlist_kind(tmp_path) == "extracted leaves, drawn routing"


def test_netlist_kind_names_the_flat_macro(tmp_path):
    (tmp_path / "cells.spice").write_text("* mautrim, extracted by Magic\n.subckt mautrim vdd vss\n.ends\n")
    assert netlist_kind(tmp_path) == "flat extracted macro"


def test_netlist_kind_refuses_a_run_without_cells(tmp_path):
    with pytest.raises(ReportError):
        netlist_kind(tmp_path)


def test_netlist_kind_refuses_cells_without_the_core(tmp_path):
    (tmp_path / "cells.spice").write_text(DAC + DIVIDER)
    with pytest.raises(ReportError):
        netlist_kind(tmp_path)


def block_run(folder, values, figures):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},nA,layout" for row, where, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "report.json").write_text(json.dumps({"figures": figures}))


def test_block_table_gives_each_corner_and_the_area(tmp_path):
    print("a drawn DAC's run at two corners")
    block_run(tmp_path, [("trimdac_step", "tt", 49.688), ("trimdac_step", "ff_1v98", 57.2354)],
              {"mautrim_trimdac.area_um2": 9573.98, "mautrim_trimdac.wiring_fF": 607.97})
    rows = (("trimdac_step", "Step", "40 to 60", "nA", "{:.2f}"),)
    lines = block_table(tmp_path, "mautrim_trimdac", "Trim DAC", rows, ("tt", "ss_1v62", "ff_1v98"))
    assert lines[2] == "| Step | 40 to 60 | nA | 49.69 |  | 57.24 |"
    assert lines[-1] == "Trim DAC area 9574.0 um^2, wiring capacitance 608.0 fF."


@pytest.mark.parametrize("missing", ["mautrim_trimdac.area_um2", "trimdac_step"])
def test_block_table_refuses_a_run_without_its_figures(tmp_path, missing):
    figures = {"mautrim_trimdac.area_um2": 9573.98, "mautrim_trimdac.wiring_fF": 607.97}
    figures.pop(missing, None)
    values = [] if missing == "trimdac_step" else [("trimdac_step", "tt", 49.688)]
    block_run(tmp_path, values, figures)
    with pytest.raises(ReportError):
        block_table(tmp_path, "mautrim_trimdac", "Trim DAC", (("trimdac_step", "Step", "", "nA", "{:.2f}"),), ("tt",))
