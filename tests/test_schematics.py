import pytest

from mimet import schematics

REFERENCE = """.subckt inv a y vdd vss mult=1
* pull-down
Mn y a vss vss nmos_lvt l=20n nfin=2 m={mult}
Mp y a vdd vdd pmos_lvt l=20n nfin=3
Cw y vss {0.15f*wire_scale}
.ends inv
"""


def test_equal_netlists_have_no_differences():
    drawn = REFERENCE.replace("nfin=3", "nfin=3 m=1").replace("Cw y vss {0.15f*wire_scale}",
                                                               "Cw y vss {0.15f*wire_scale} m=1")
    assert schematics.differences(REFERENCE, drawn) == []


def test_swapped_nodes_are_found():
    drawn = REFERENCE.replace("Mn y a vss", "Mn a y vss")
    found = schematics.differences(REFERENCE, drawn)
    assert len(found) == 1 and found[0].startswith("inv.mn")


def test_size_and_parameter_changes_are_found_both_ways():
    drawn = REFERENCE.replace("nfin=2", "nfin=4").replace("mult=1", "mult=2")
    assert len(schematics.differences(REFERENCE, drawn)) == 2
    assert len(schematics.differences(drawn, REFERENCE)) == 2


def test_missing_element_and_pin_are_found():
    drawn = REFERENCE.replace("Cw y vss {0.15f*wire_scale}\n", "").replace("a y vdd vss", "a y vdd")
    found = schematics.differences(REFERENCE, drawn)
    assert any("pins" in line for line in found) and any("inv.cw" in line for line in found)


def test_a_cell_without_schematic_fails(tmp_path):
    with pytest.raises(schematics.SchematicError):
        schematics.render("nokit_cell", tmp_path)


def test_netlist_without_the_cell_fails():
    with pytest.raises(schematics.SchematicError):
        schematics.cell_blocks("* expanding   symbol:  x.sym\n.subckt other a\n.ends\n.end\n", "inv")


def test_leaf_cells_follow_the_signoff_library(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["latch", "esd_pad"]\nschematic = "cells/{cell}.sp"\n')
    assert schematics.leaf_cells(config) == ["latch", "esd_pad"]
    assert "strongarm" in schematics.leaf_cells()


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        schematics.leaf_cells(tmp_path / "none.toml")
