# ============================================================================
# test_block_netlists.py  the core's cells hold primitive instances only
# ============================================================================

import re

import pytest

from gavbias.cells import block, blocks, registry

KIT_DEVICES = re.compile(r"\b(sg13_lv_nmos|sg13_lv_pmos|sg13_hv_nmos|sg13_hv_pmos|npn13G2\w*|rppd|rsil|rhigh|cap_cmim)\b")


@pytest.fixture(scope="module")
def table() -> registry.Table:
    return registry.load_table()


@pytest.fixture(scope="module")
def found(table: registry.Table) -> block.Blocks:
    return block.load_blocks(blocks.KINDS, table, block.load_sizes(block.SIZES))


def subcircuits(text: str) -> dict[str, list[str]]:
    """Instance lines of every subcircuit of a netlist, by name."""
    bodies: dict[str, list[str]] = {}
    current: list[str] | None = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = bodies.setdefault(words[1], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.append(line)
    return bodies


def test_every_block_of_the_table_is_built_by_make(found: block.Blocks) -> None:
    assert sorted(found) == ["gavbias_detector", "gavbias_follower", "gavbias_reference"]


@pytest.mark.parametrize("name", ["gavbias_reference", "gavbias_follower", "gavbias_detector"])
def test_a_block_holds_only_primitive_subcircuits(name: str, found: block.Blocks, table: registry.Table) -> None:
    bodies = subcircuits(block.netlist(found[name], table))
    assert list(bodies)[-1] == name
    for line in bodies[name]:
        words = line.split()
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
