import subprocess

import pytest

from mimet import merge

CHILD = """.subckt leg a b mult=1
R1 a mid 1k m={mult}
C1 mid b 1p m={mult}
.ends leg
"""

PARENT = """.subckt bank in out sel0 sel1 sel2 vss
* three copies on sel pins, two straight across
X0 in n0 leg mult=2
X1 in n1 leg mult=2
X2 in n2 leg mult=2
R0 n0 sel0 10k
R1 n1 sel1 10k
R2 n2 sel2 10k
Cw_n0 n0 vss 2f
Cw_n1 n1 vss 2f
Cw_n2 n2 vss 2f
X3 in out leg
X4 in out leg
.ends bank
"""


def elements(text):
    return [line.split()[0] for line in text.splitlines() if not line.startswith(".")]


def test_straight_copies_fold_into_one():
    text = merge.fold(PARENT, scalable={"leg"})
    assert "X3 in out leg mult=2" in text
    assert "X4" not in text


def test_copies_on_separate_pins_stay_apart_unless_tied():
    apart = merge.fold(PARENT, scalable={"leg"})
    assert {"X0", "X1", "X2", "R0", "R1", "R2"} <= set(elements(apart))

    tied = merge.fold(PARENT, tied=[["sel0", "sel1"]], scalable={"leg"})
    names = elements(tied)
    assert "X0 in n0 leg mult=4" in tied
    assert "R0 n0 sel0 10k m=2" in tied
    assert "Cw_n0 n0 vss 2f m=2" in tied
    assert "X1" not in names and "R1" not in names
    assert "X2 in n2 leg mult=2" in tied


def test_port_list_is_kept():
    text = merge.fold(PARENT, tied=[["sel0", "sel1", "sel2"]], scalable={"leg"})
    assert text.splitlines()[0] == ".subckt bank in out sel0 sel1 sel2 vss"
    assert text.splitlines()[-1] == ".ends bank"


def test_cell_without_multiplier_is_never_folded():
    text = merge.fold(PARENT, scalable=set())
    assert {"X3", "X4"} <= set(elements(text))


def test_unequal_values_stay_apart():
    text = merge.fold(PARENT.replace("Cw_n1 n1 vss 2f", "Cw_n1 n1 vss 3f"),
                      tied=[["sel0", "sel1"]], scalable={"leg"})
    assert {"X0", "X1"} <= set(elements(text))


def test_multiplier_cells_read_from_subckt_lines():
    assert merge.multiplier_cells(CHILD + PARENT) == {"leg"}


def test_garbled_cells_fail():
    with pytest.raises(merge.MergeError):
        merge.fold(PARENT.replace(".ends bank\n", ""))
    with pytest.raises(merge.MergeError):
        merge.fold(PARENT.replace("X4 in out leg", "V4 in out 1"))
    with pytest.raises(merge.MergeError):
        merge.fold(PARENT, tied=[["sel0", "nosuch"]])


def run_step(tmp_path, name, bank):
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join([
        f"folded bank {name}", CHILD, bank,
        "vin in 0 pwl(0 0 1n 0 1.01n 1)", "vsel sel 0 0.3",
        "rs0 sel sel0 1", "rs1 sel sel1 1", "rs2 sel sel2 1",
        "rout out 0 500", "xb in out sel0 sel1 sel2 0 bank",
        ".tran 1p 3n", ".control", "run", "meas tran vout find v(out) at=1.5n",
        "meas tran isel find i(vsel) at=1.5n", ".endc", ".end", ""]))
    log = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True).stdout
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in ("vout", "isel"):
            values[parts[0]] = float(parts[2])
    return values


def test_folded_bank_gives_the_same_waveform(tmp_path):
    whole = run_step(tmp_path, "whole", PARENT)
    folded = run_step(tmp_path, "folded",
                      merge.fold(PARENT, tied=[["sel0", "sel1", "sel2"]], scalable={"leg"}))
    assert whole["vout"] > 0.1
    assert folded["vout"] == pytest.approx(whole["vout"], rel=1e-6)

    # the tied pin of the folded bank carries all three branches through its own 1 ohm
    assert abs(whole["isel"]) > 1e-6
    assert folded["isel"] == pytest.approx(whole["isel"], rel=1e-3)
