"""Channel placement tests for the schematic and a flat extraction."""

import os

from akaspike import channel

SCHEMATIC = """\
.subckt pad_in pad core vdd vss
.ends
.subckt lna_ota inp inn outp outn ib vcm vdd vss
.ends
.subckt channel e ref vtune rst rst_b out_p out_n ib_lna ib_s2 ib_dc vcm_lna vcm_out vdd vss
XL lip lin lop lon ib_lna vcm_lna vdd vss lna_ota
.ends
"""

FLAT = """\
.subckt channel e ref vtune rst rst_b out_p out_n ib_lna ib_s2 ib_dc vcm_lna vcm_out vdd vss
X4 xl_xcore_d2 lin xl_xcore_tail xl_xcore_tail sg13_hv_pmos w=25u l=2u
.ends channel
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_flat_extraction_gets_the_pad_cell_and_no_inner_names(tmp_path):
    netlist = write(str(tmp_path), "flat.spice", FLAT)
    text = channel.placement(netlist, str(tmp_path))
    assert f".include {tmp_path}/cells/pad_in.sp" in text
    assert "Xwires" not in text and "xl.xcore" not in text
    assert "Laidlp xchannel.lip xchannel.lon 1e21" in text


def test_schematic_keeps_its_own_pad_cell(tmp_path):
    netlist = write(str(tmp_path), "schematic.spice", SCHEMATIC)
    text = channel.placement(netlist, str(tmp_path))
    assert "Xwires" not in text and "cells/pad_in.sp" not in text


def test_transient_placement_leaves_out_the_operating_point_aid(tmp_path):
    netlist = write(str(tmp_path), "flat.spice", FLAT)
    text = channel.placement(netlist, str(tmp_path), op_aid=False)
    assert "Laid" not in text
    assert "Xchannel e0 ref_core vtune rst rst_b out_p out_n" in text


def test_schematic_and_flat_are_told_apart():
    assert channel.is_schematic(SCHEMATIC)
    assert not channel.is_schematic(FLAT)
