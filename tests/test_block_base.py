# ============================================================================
# test_block_base.py  block table, sizes and netlist refusals
# ============================================================================

import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from gavbias.cells import block, blocks, registry
from gavbias.cells.block import BlockParameters, Part, load_blocks, load_sizes, role, size
from gavbias.cells.mos_mirror import MosMirror, MosSingle
from gavbias.cells.rppd_array import RppdArray
from gavbias.errors import ParameterError

CASES = Path(__file__).parent / "cases" / "blocks"


@dataclass(frozen=True)
class Sample(BlockParameters):
    mirror:   str   = field(metadata=role(MosMirror))
    resistor: str   = field(metadata=role(RppdArray))
    rrep:     float = field(metadata=size("rrep", 1e3, 1e5))
    nodes:    int   = 3

    def ports(self) -> tuple[str, ...]:
        return ("VDD", "VSS", "OUT")

    def parts(self, table: registry.Table) -> list[Part]:
        return [Part("XMIRROR", self.mirror, ("OUT", "OUT", "VDD")),
                Part("XLOAD", self.resistor, ("VDD", "OUT", "VSS", "OUT")[: self.nodes])]


KINDS = {"sample": Sample}
ROW = '[[block]]\nname = "sample_block"\nkind = "sample"\nmirror = "mos_mirror_pmos_k4"\nresistor = "rppd_array_feed"\n'


def blocks_from(tmp_path: Path, text: str, sizes: dict[str, object] | None = None) -> block.Blocks:
    (tmp_path / "blocks.toml").write_text(text)
    table = registry.load_table()
    return load_blocks(KINDS, table, load_sizes(CASES / "sizes.toml") if sizes is None else sizes,
                       tmp_path / "blocks.toml")


def test_a_block_reads_its_roles_and_sizes(tmp_path: Path) -> None:
    found = blocks_from(tmp_path, ROW)
    sample = found["sample_block"]
    assert isinstance(sample, Sample)
    assert sample.rrep == pytest.approx(8250.0)
    text = block.netlist(sample, registry.load_table())
    assert text.index(".subckt mos_mirror_pmos_k4") < text.index(".subckt sample_block VDD VSS OUT")
    assert "XMIRROR OUT OUT VDD mos_mirror_pmos_k4" in text


def test_a_role_of_the_wrong_primitive_is_refused(tmp_path: Path) -> None:
    with pytest.raises(ParameterError, match="resistor"):
        blocks_from(tmp_path, ROW.replace("rppd_array_feed", "cmim_array_cb"))


def test_a_missing_role_is_refused(tmp_path: Path) -> None:
    with pytest.raises(ParameterError, match="mirror"):
        blocks_from(tmp_path, ROW.replace('mirror = "mos_mirror_pmos_k4"\n', ""))


def test_an_unknown_field_or_kind_is_refused(tmp_path: Path) -> None:
    with pytest.raises(ParameterError, match="colour"):
        blocks_from(tmp_path, ROW + 'colour = "red"\n')
    with pytest.raises(ParameterError, match="kind"):
        blocks_from(tmp_path, ROW.replace('kind = "sample"', 'kind = "other"'))
    with pytest.raises(ParameterError, match="rrep"):
        blocks_from(tmp_path, ROW + "rrep = 9000.0\n")


def test_a_size_missing_garbled_or_out_of_range_is_refused(tmp_path: Path) -> None:
    for sizes in ({}, {"rrep": "8 kohm"}, {"rrep": float("nan")}, {"rrep": 2e5}, {"rrep": True}):
        with pytest.raises(ParameterError, match="sizes.rrep"):
            blocks_from(tmp_path, ROW, sizes)


def test_a_wrong_node_count_is_refused(tmp_path: Path) -> None:
    with pytest.raises(ParameterError, match="nodes for the ports"):
        blocks_from(tmp_path, ROW.replace("[[block]]", "[[block]]\nnodes = 2"))


def test_a_garbled_or_empty_block_table_is_refused(tmp_path: Path) -> None:
    with pytest.raises(ParameterError, match="garbled"):
        blocks_from(tmp_path, "[[block]\n")
    with pytest.raises(ParameterError, match="at least one"):
        blocks_from(tmp_path, "")
    with pytest.raises(ParameterError, match="used once"):
        blocks_from(tmp_path, ROW + ROW)
    with pytest.raises(ParameterError, match="used once"):
        blocks_from(tmp_path, ROW.replace("sample_block", "rppd_array_feed"))


def test_a_missing_sizes_file_is_refused(tmp_path: Path) -> None:
    with pytest.raises(ParameterError, match="make sizing"):
        load_sizes(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[sizes\n")
    with pytest.raises(ParameterError, match="garbled"):
        load_sizes(tmp_path / "bad.toml")


# ----------------------------------------------------------------------------
# Drawn ratios of single devices
# ----------------------------------------------------------------------------

def test_finger_ratio_of_two_single_devices() -> None:
    table = registry.load_table()
    assert block.finger_ratio("cell", table, "mos_mirror_pmos_detector_output", "mos_mirror_pmos_detector_load") == 4.0
    with pytest.raises(ParameterError, match="single-form"):
        block.finger_ratio("cell", table, "mos_mirror_nmos_detector_pair", "mos_mirror_pmos_detector_load")
    with pytest.raises(ParameterError, match="finger width"):
        block.finger_ratio("cell", table, "mos_mirror_pmos_detector_output", "mos_mirror_pmos_detector_cascode_load")


def test_a_detector_output_of_the_wrong_ratio_is_refused() -> None:
    table = registry.load_table()
    output = table["mos_mirror_pmos_detector_output"]
    assert isinstance(output, MosSingle)
    table["mos_mirror_pmos_detector_output"] = dataclasses.replace(output, unit_fingers=7)
    with pytest.raises(ParameterError, match="3.5 times"):
        block.load_blocks(blocks.KINDS, table, load_sizes(block.SIZES))


def test_a_reference_twin_of_the_wrong_finger_count_is_refused() -> None:
    table = registry.load_table()
    twin = table["mos_mirror_pmos_reference_twin"]
    assert isinstance(twin, MosSingle)
    table["mos_mirror_pmos_reference_twin"] = dataclasses.replace(twin, unit_fingers=twin.unit_fingers + 1)
    with pytest.raises(ParameterError, match="REP over TWIN"):
        block.load_blocks(blocks.KINDS, table, load_sizes(block.SIZES))
