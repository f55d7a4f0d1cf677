# ---------------------------------------------------------------------------
# test_drawn_nodes.py    node names inside the drawn int1
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import common  # noqa: E402
import swap_start  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parents[1]


def corner_with(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    return common.Corner("tt", 1.2, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "")


def test_the_extraction_is_flat(tmp_path):
    corner = corner_with(tmp_path, (CASES / "extracted_cint1.spice").read_text())
    assert common.inner(corner, "xdut.xint1", "xnet.apg") == "xdut.xint1.xnet_apg"
    assert common.inner(corner, "xdut.xint1", "xampi.xhp.g") == "xdut.xint1.xampi_xhp_g"
    assert common.int1_probe(corner) == "v(xdut.xint1.xnet_apg)"


def test_int2_keeps_its_hierarchy(tmp_path):
    corner = corner_with(tmp_path, (CASES / "extracted_cint1.spice").read_text())
    assert common.inner(corner, "xdut.xint2", "xnet.apg") == "xdut.xint2.xnet.apg"


def test_the_schematic_keeps_its_hierarchy(tmp_path):
    corner = corner_with(tmp_path, (ROOT / "circuits/cint1.spice").read_text())
    assert common.inner(corner, "xdut.xint1", "xnet.apg") == "xdut.xint1.xnet.apg"


def test_a_netlist_without_cint1_raises(tmp_path):
    corner = corner_with(tmp_path, "* nothing here\n")
    with pytest.raises(common.SimulationError):
        common.inner(corner, "xdut.xint1", "xnet.apg")


def test_the_swap_start_follows_the_netlist():
    text = "\n".join(swap_start.lines(flat=True))
    assert "v(xint1.xnet_apg)" in text and "v(xint1.xdac_tip)" in text
    assert "v(xint2.xnet.apg)" in text and "xint1.xnet." not in text
    assert text.endswith(".save v(xint1.xnet_apg)")
    text = "\n".join(swap_start.lines(flat=False))
    assert "v(xint1.xnet.apg)" in text and "xnet_" not in text


def test_the_swap_start_reads_the_layout_key(tmp_path):
    config = tmp_path / "drawn.toml"
    config.write_text('[[cell]]\nname = "cint1"\nlayout = "build/layout/cint1.gds"\n')
    assert swap_start.drawn(config)
    config.write_text('[[cell]]\nname = "trimladder"\nlayout = "build/layout/trimladder.gds"\n')
    assert not swap_start.drawn(config)


def test_a_bench_copy_of_cint1_is_flat_too(tmp_path):
    corner = corner_with(tmp_path, (CASES / "extracted_cint1.spice").read_text())
    assert common.inner(corner, "xg1", "xnet.bip", cint1=True) == "xg1.xnet_bip"
    assert common.inner(corner, "xg1", "xnet.bip") == "xg1.xnet.bip"


def test_a_net_the_extraction_lacks_raises(tmp_path):
    corner = corner_with(tmp_path, (CASES / "extracted_cint1.spice").read_text())
    with pytest.raises(common.SimulationError, match="xnet_cqp"):
        common.inner(corner, "xdut.xint1", "xnet.cqp")
