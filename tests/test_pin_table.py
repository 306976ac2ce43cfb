"""Pin table read from the macro's LEF, and the copies of it in the README and the datasheet"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_pin_table():
    spec = importlib.util.spec_from_file_location("pin_table", ROOT / "doc" / "pin_table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pin_table = load_pin_table()

SMALL_LEF = """MACRO small
  SIZE 20.000 BY 10.000 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 2.000 10.000 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 2.600 2.600 4.600 7.400 ;
    END
  END VDD
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.000 4.800 20.000 5.200 ;
    END
  END OUT
  OBS
      LAYER met1 ;
        RECT 0.500 0.500 19.500 9.500 ;
  END
END small
"""


def test_each_pin_gets_its_layer_edge_and_place():
    summary, lines = pin_table.table(SMALL_LEF)
    assert summary == "Macro 20.00 um by 10.00 um."
    assert lines[2:] == [
        "| VSS | inout | ground | met4 | left | 5.00 | 0.00, 0.00 to 2.00, 10.00 |",
        "| VDD | inout | power | met4 | left, 2.60 in | 5.00 | 2.60, 2.60 to 4.60, 7.40 |",
        "| OUT | output | signal | met2 | right | 5.00 | 15.00, 4.80 to 20.00, 5.20 |",
    ]


@pytest.mark.parametrize("change, message", [
    (("SIZE 20.000 BY 10.000 ;", ""), "no SIZE"),
    (("    USE SIGNAL ;\n", ""), "lacks its direction, use or shapes"),
    (("RECT 15.000 4.800 20.000 5.200 ;", "RECT 15.000 4.800 20.000 ;"), "cannot read"),
])
def test_a_lef_that_cannot_be_read_is_refused(change, message):
    old, new = change
    assert old in SMALL_LEF
    with pytest.raises(pin_table.LefError, match=message):
        pin_table.table(SMALL_LEF.replace(old, new))


@pytest.mark.parametrize("document", ["README.md", "doc/datasheet.md"])
def test_documents_carry_the_pin_table_of_the_drawn_macro(document):
    if not pin_table.LEF.is_file():
        pytest.fail(f"no {pin_table.LEF.relative_to(ROOT)}; run make lef")
    summary, lines = pin_table.table(pin_table.LEF.read_text())
    text = (ROOT / document).read_text()
    assert summary in text
    assert "\n".join(lines) in text
