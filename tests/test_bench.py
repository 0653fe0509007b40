import pytest

from rodoc.bench import BenchError, mismatch_only

NETLIST = """* cells
.subckt cell a b
xu a b gnd gnd sg13_lv_nmos w=1u l=1u
.ends cell
.subckt block a b
xq a b gnd gnd npn13G2 Nx=1
xr a b gnd rppd w=1u
+ l=2u
xc a b cell
cw a gnd 1f
.ends block
.subckt other a b
xq a b gnd gnd npn13G2 Nx=1
xb a b block
.ends other
"""


def study(tmp_path, block):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    lines = mismatch_only(source, block, tmp_path / "copy.spice").read_text().splitlines()
    return {line.split()[0] + "@" + str(index): line for index, line in enumerate(lines) if line.startswith("x")}


def test_draw_stays_on_in_the_block_and_what_it_uses(tmp_path):
    lines = list(study(tmp_path, "block").values())
    off = [line.split()[0] for line in lines if line.endswith("mm_ok=0")]
    # the other block's npn goes off; the block's npn, rppd and the cell it uses stay on
    assert off == ["xq"]
    assert any(line.startswith("xr") and "l=2u" in line and "mm_ok" not in line for line in lines)


def test_instances_of_subcircuits_are_left_alone(tmp_path):
    lines = list(study(tmp_path, "cell").values())
    off = sorted(line.split()[0] for line in lines if line.endswith("mm_ok=0"))
    assert off == ["xq", "xq", "xr"]
    assert not any(line.startswith(("xc", "xb")) and "mm_ok" in line for line in lines)


def test_unknown_block_fails(tmp_path):
    with pytest.raises(BenchError):
        study(tmp_path, "nokit_block")


def test_logic_supply_needs_signoff(monkeypatch):
    from rodoc.bench import logic_supply

    monkeypatch.delenv("SIGNOFF_VDD_LOGIC", raising=False)
    with pytest.raises(BenchError):
        logic_supply()
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.08")
    assert logic_supply() == 1.08
