import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import pin_table  # noqa: E402

LEF = """VERSION 5.7 ;
MACRO rimstone_rom
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN A0
    PORT
      LAYER Metal3 ;
        RECT 0.000 10.000 3.000 10.200 ;
    END
  END A0
  PIN D0
    PORT
      LAYER Metal3 ;
        RECT 60.000 20.000 100.000 20.200 ;
    END
  END D0
  PIN VDD
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 48.360 100.000 50.000 ;
    END
  END VDD
END rimstone_rom
END LIBRARY
"""


def test_pins_are_placed_on_their_edges():
    size, pins = pin_table.read_pins(LEF)
    assert size == (100.0, 50.0)
    assert pins["A0"] == ("Metal3", (0.0, 10.0, 3.0, 10.2))
    assert pin_table.place(pins["A0"][1], size) == ("left", "y = 10.10")
    assert pin_table.place(pins["D0"][1], size) == ("right", "y = 20.10")
    assert pin_table.place(pins["VDD"][1], size)[0] == "top"


def test_table_follows_the_port_order():
    size, pins = pin_table.read_pins(LEF)
    lines = pin_table.table(size, pins, ["D0", "A0", "VDD"])
    names = [line.split("- ")[1] for line in lines if line.startswith("   * - ")][1:]
    assert names == ["D0", "A0", "VDD"]


def test_a_missing_or_extra_pin_fails():
    size, pins = pin_table.read_pins(LEF)
    with pytest.raises(pin_table.PinError, match="missing"):
        pin_table.table(size, pins, ["A0", "A1", "D0", "VDD"])
    with pytest.raises(pin_table.PinError, match="not in the port list"):
        pin_table.table(size, pins, ["A0", "VDD"])


def test_garbled_lef_fails():
    with pytest.raises(pin_table.PinError, match="no SIZE"):
        pin_table.read_pins(LEF.replace("SIZE 100.000 BY 50.000 ;", ""))
    with pytest.raises(pin_table.PinError, match="no MACRO"):
        pin_table.read_pins(LEF.replace("rimstone_rom", "other"))
    with pytest.raises(pin_table.PinError, match="0 rectangles"):
        pin_table.read_pins(LEF.replace("RECT 0.000 10.000 3.000 10.200 ;", ""))


def test_a_pin_inside_the_outline_fails():
    with pytest.raises(pin_table.PinError, match="touches no edge"):
        pin_table.place((40.0, 20.0, 41.0, 20.2), (100.0, 50.0))
