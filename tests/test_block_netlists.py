# ============================================================================
# test_block_netlists.py  the core's cells hold primitive instances only
# ============================================================================

import re

import pytest

from gavbias.blocks.devices import subcircuits
from gavbias.cells import block, registry

KIT_DEVICES = re.compile(r"\b(sg13_lv_nmos|sg13_lv_pmos|sg13_hv_nmos|sg13_hv_pmos|npn13G2\w*|rppd|rsil|rhigh|cap_cmim)\b")


def test_every_block_of_the_table_is_built_by_make(found: block.Blocks) -> None:
    assert sorted(found) == ["gavbias_detector", "gavbias_follower", "gavbias_reference"]


@pytest.mark.parametrize("name", ["gavbias_reference", "gavbias_follower", "gavbias_detector"])
def test_a_block_holds_only_primitive_subcircuits(name: str, found: block.Blocks, table: registry.Table) -> None:
    bodies = subcircuits(block.netlist(found[name], table))
    assert list(bodies)[-1] == name
    for words in bodies[name]:
        line = " ".join(words)
        assert words[0].upper().startswith("X"), f"{name}: {line} is no subcircuit instance"
        assert words[-1] in table, f"{name}: {line} names no primitive cell"
        assert words[-1] in bodies, f"{name}: {words[-1]} is not written in the same file"
        assert not KIT_DEVICES.search(line), f"{name}: {line} is a bare kit device"
        assert "=" not in line, f"{name}: {line} carries a parameter"
    for cell in bodies:
        assert cell == name or cell in table


@pytest.mark.parametrize("name", ["gavbias_reference", "gavbias_follower", "gavbias_detector"])
def test_the_committed_view_is_the_generator_output(name: str, found: block.Blocks, table: registry.Table) -> None:
    view = (registry.INSTANCES.parent.parent.parent / "views" / f"{name}.spice").read_text()
    assert view == block.netlist(found[name], table)
