import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rimstone_rom.py"
BLOCKS = ROOT / "build" / "gds"
BIST = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "rom_bist" / "base" / "6_final.gds"
sys.path.insert(0, str(SCRIPT.parent))
import rimstone_rom  # noqa: E402

EDGE = 0.70


def schematic_ports():
    for line in (ROOT / "cells" / "rimstone_rom.spice").read_text().splitlines():
        if line.lower().startswith(".subckt rimstone_rom "):
            return line.split()[2:]
    raise AssertionError("no .subckt rimstone_rom line")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The macro built twice from the blocks and the routed self-test that make build wrote."""
    missing = [str(path) for path in [BIST] + [BLOCKS / f"{name}.gds" for name in rimstone_rom.BLOCKS]
               if not path.is_file()]
    assert not missing, f"run make build first; missing {missing}"
    outs = [tmp_path_factory.mktemp("macro") / "rimstone_rom.gds" for _ in range(2)]
    for out in outs:
        subprocess.run([sys.executable, str(SCRIPT), "--gds", str(BLOCKS), "--bist", str(BIST), "--out", str(out)],
                       check=True)
    return outs


def test_every_port_is_labelled_at_the_edge(built):
    top, = gdstk.read_gds(str(built[0])).top_level()
    assert top.name == "rimstone_rom"
    labels = {label.text: label for label in top.labels}
    assert sorted(labels) == sorted(schematic_ports())
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0))

    # signals on Metal3 at the left or right edge, supplies on TopMetal1 along the top and bottom
    for name, label in labels.items():
        x, y = label.origin
        if name in ("VDD", "VSS"):
            assert (label.layer, label.texttype) == (126, 2)
            assert min(y - y0, y1 - y) < 1.0
        else:
            assert (label.layer, label.texttype) == (30, 2)
            assert min(x - x0, x1 - x) < EDGE
    assert labels["VDD"].origin[1] > labels["VSS"].origin[1]


def test_two_builds_are_byte_identical(built):
    assert built[0].read_bytes() == built[1].read_bytes()


def labelled_cell(labels):
    cell = gdstk.Cell("stripes")
    for text, x in labels:
        cell.add(gdstk.Label(text, (x, 28.0), layer=126, texttype=25))
    return cell


def test_stripe_nets_alternate_from_the_labelled_pair():
    cell = labelled_cell([("VSS", 7.36), ("VDD", 17.36)])
    assert [rimstone_rom.stripe_net(cell, x) for x in (7.36, 17.36, 27.36, 37.36, 47.36)] == \
        ["VSS", "VDD", "VSS", "VDD", "VSS"]

    # the labels the other way round swap every stripe
    cell = labelled_cell([("VDD", 7.36), ("VSS", 17.36)])
    assert rimstone_rom.stripe_net(cell, 27.36) == "VDD"


def test_stripe_net_refuses_a_missing_label_or_an_off_grid_stripe():
    with pytest.raises(ValueError, match="expected VDD and VSS"):
        rimstone_rom.stripe_net(labelled_cell([("VSS", 7.36)]), 7.36)
    with pytest.raises(ValueError, match="off the grid"):
        rimstone_rom.stripe_net(labelled_cell([("VSS", 7.36), ("VDD", 17.36)]), 12.0)
