# ============================================================================
# test_sizing_kit_values.py  kit model values read back from the cards
# ============================================================================

from __future__ import annotations

import ast
import dataclasses
import math
import operator
import os
import re
from collections.abc import Callable, Iterable, Mapping
from dataclasses import dataclass
from pathlib import Path

import pytest

from gavbias.kit import KIT_NAME, NPN_EMITTERS_MAX
from gavbias.sizing.corners import PASSIVES, Corner
from gavbias.sizing.kit_values import (CMIM_FACTOR, HBT_CORNERS, NPN, RPPD_SHEET, RPPD_TC1, RPPD_TC2,
                                       HbtCorner, VbicCard)
from gavbias.sizing.npn import npn_point

RELATIVE         = 1e-9
EMITTERS         = 4
CELSIUS          = 27.0
SUBCIRCUIT       = "npn13G2"
NPN_MODEL        = "npn13G2_NX_vbic"
RPPD_MODEL       = "res_rppd"

HBT_MODELS       = "sg13g2_hbt_mod.lib"
HBT_CORNERS_FILE = "cornerHBT.lib"
RES_MODELS       = "resistors_mod.lib"
RES_CORNERS      = "cornerRES.lib"
CAP_CORNERS      = "cornerCAP.lib"

ASSIGNMENT       = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{}=]+)")
MULTIPLIER       = re.compile(r"\bvbic_\w+", re.IGNORECASE)

Line = tuple[int, str]


class CardError(ValueError):
    """A model card section, parameter or expression that cannot be read."""


# ----------------------------------------------------------------------------
# Kit folder
# ----------------------------------------------------------------------------

def models_folder(environment: Mapping[str, str]) -> Path:
    root = environment.get("PDK_ROOT")
    if not root:
        raise CardError("PDK_ROOT is not set, the kit's model cards cannot be read")
    folder = Path(root) / KIT_NAME / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise CardError(f"{folder} is missing, the kit's model cards cannot be read")
    return folder


@pytest.fixture(scope="module")
def models() -> Path:
    # fail rather than skip, a kit that is not there is not a pass
    try:
        return models_folder(os.environ)
    except CardError as error:
        pytest.fail(str(error))


# ----------------------------------------------------------------------------
# Card lines and assignments
# ----------------------------------------------------------------------------

def logical_lines(path: Path) -> list[Line]:
    """Lines without comments, each '+' continuation joined to the line it continues."""
    # the kit's cards carry Latin-1 micro signs in their comments
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise CardError(f"{path}: cannot read the card ({error.strerror})") from error

    lines: list[Line] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        body = raw.split(";", 1)[0].strip()
        if not body or body.startswith("*"):
            continue
        if body.startswith("+"):
            if not lines:
                raise CardError(f"{path}:{number}: continuation with no line before it")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {body[1:]}")
        else:
            lines.append((number, body))
    return lines


def assignments(text: str, where: str) -> dict[str, str]:
    """name = value pairs by lower-case name, quotes and braces taken off the value."""
    values: dict[str, str] = {}
    position = 0
    while text[position:].strip():
        match = ASSIGNMENT.match(text, position)
        if match is None:
            raise CardError(f"{where}: cannot read '{text[position:].strip()}' as name = value")
        name, value = match.group(1).lower(), match.group(2)
        if name in values:
            raise CardError(f"{where}: parameter {name} is given twice")
        values[name] = value[1:-1] if value[0] in "'{" else value
        position = match.end()
    return values


def words(text: str) -> list[str]:
    return text.lower().split()


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

UNARY: dict[type[ast.unaryop], Callable[[float], float]] = {
    ast.UAdd:  operator.pos,
    ast.USub:  operator.neg,
}

BINARY: dict[type[ast.operator], Callable[[float, float], float]] = {
    ast.Add:   operator.add,
    ast.Sub:   operator.sub,
    ast.Mult:  operator.mul,
    ast.Div:   operator.truediv,
    ast.Pow:   operator.pow,
}


def evaluate(expression: str, names: Mapping[str, float], where: str) -> float:
    """Numbers, bound names, + - * / ** and parentheses, nothing else."""
    try:
        tree = ast.parse(expression.strip().lower(), mode="eval")
    except SyntaxError as error:
        raise CardError(f"{where}: cannot evaluate '{expression}' ({error.msg})") from error

    def value(node: ast.expr) -> float:
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise CardError(f"{where}: '{node.id}' in '{expression}' has no value")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and type(node.op) in UNARY:
            return UNARY[type(node.op)](value(node.operand))
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            return BINARY[type(node.op)](value(node.left), value(node.right))
        raise CardError(f"{where}: cannot evaluate '{ast.unparse(node)}' in '{expression}'")

    try:
        result = value(tree.body)
    except ArithmeticError as error:
        raise CardError(f"{where}: cannot evaluate '{expression}' ({error})") from error
    if not isinstance(result, float) or not math.isfinite(result):
        raise CardError(f"{where}: '{expression}' gives {result!r}, not a finite number")
    return result


def bind(parameters: Iterable[tuple[str, str]], names: Mapping[str, float], where: str) -> dict[str, float]:
    """Parameters evaluated in order, each seeing those above it and the names given."""
    bound = dict(names)
    for name, text in parameters:
        if name not in names:
            bound[name] = evaluate(text, bound, f"{where}: {name}")
    return bound


# ----------------------------------------------------------------------------
# Models, subcircuits and library sections
# ----------------------------------------------------------------------------

def find_model(lines: list[Line], name: str, where: str) -> dict[str, str]:
    found = [(number, text) for number, text in lines if words(text)[:2] == [".model", name.lower()]]
    if not found:
        raise CardError(f"{where}: no .model {name}")
    number, text = found[0]
    parts = text.split(None, 3)
    return assignments(parts[3] if len(parts) > 3 else "", f"{where}:{number}: .model {name}")


def require(values: Mapping[str, str], parameters: Iterable[str], where: str) -> None:
    missing = [name for name in parameters if name not in values]
    if missing:
        raise CardError(f"{where}: parameter {', '.join(missing)} missing")


@dataclass(frozen=True)
class Subcircuit:
    where:       str
    parameters:  list[tuple[str, str]]     # .param lines, in order
    model:       dict[str, str]
    rsub:        str


def read_subcircuit(path: Path) -> Subcircuit:
    """The first four-terminal .subckt npn13G2 of the card, as text."""
    lines = logical_lines(path)
    start = next((index for index, (_, text) in enumerate(lines)
                  if words(text)[:2] == [".subckt", SUBCIRCUIT.lower()]), None)
    if start is None:
        raise CardError(f"{path}: no .subckt {SUBCIRCUIT}")
    number, header = lines[start]
    where = f"{path}:{number}: .subckt {SUBCIRCUIT}"
    if len(words(header)) != 6:
        raise CardError(f"{where}: expected the four terminals c b e bn, found '{header}'")

    end = next((index for index in range(start + 1, len(lines)) if words(lines[index][1])[0] == ".ends"), None)
    if end is None:
        raise CardError(f"{where}: no .ends")
    block = lines[start + 1:end]

    parameters: list[tuple[str, str]] = []
    for line, text in block:
        if words(text)[0] == ".param":
            parameters.extend(assignments(text.split(None, 1)[1], f"{path}:{line}: .param").items())

    rsub = [(line, text) for line, text in block if words(text)[0] == "rsub"]
    if not rsub:
        raise CardError(f"{where}: no Rsub")
    line, text = rsub[0]
    fields = text.split(None, 3)
    values = assignments(fields[3] if len(fields) > 3 else "", f"{path}:{line}: Rsub")
    require(values, ["r"], f"{path}:{line}: Rsub")

    return Subcircuit(where, parameters, find_model(block, NPN_MODEL, where), values["r"])


def read_section(path: Path, section: str) -> list[tuple[str, str]]:
    """The .param assignments between .LIB section and its .ENDL, in order."""
    lines = logical_lines(path)
    starts = [index for index, (_, text) in enumerate(lines) if words(text) == [".lib", section.lower()]]
    if not starts:
        raise CardError(f"{path}: no section {section}")
    if len(starts) > 1:
        raise CardError(f"{path}: section {section} is given twice")

    parameters: list[tuple[str, str]] = []
    for line, text in lines[starts[0] + 1:]:
        if words(text)[0] == ".endl":
            return parameters
        if words(text)[0] == ".param":
            parameters.extend(assignments(text.split(None, 1)[1], f"{path}:{line}: .param").items())
    raise CardError(f"{path}: section {section} has no .endl")


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def npn_names(subcircuit: Subcircuit, emitters: float) -> dict[str, float]:
    """Nx of the instance, every vbic_* multiplier at 1 and temper at 27 C."""
    names = {name.lower(): 1.0 for text in subcircuit.model.values() for name in MULTIPLIER.findall(text)}
    names.update(nx=float(emitters), temper=CELSIUS)
    return bind(subcircuit.parameters, names, subcircuit.where)


def model_values(subcircuit: Subcircuit, emitters: float, parameters: Iterable[str]) -> dict[str, float]:
    wanted = list(parameters)
    require(subcircuit.model, wanted, f"{subcircuit.where}: .model {NPN_MODEL}")
    names = npn_names(subcircuit, emitters)
    return {name: evaluate(subcircuit.model[name], names, f"{subcircuit.where}: {name}") for name in wanted}


def rsub_value(subcircuit: Subcircuit, emitters: float) -> float:
    return evaluate(subcircuit.rsub, npn_names(subcircuit, emitters), f"{subcircuit.where}: Rsub")


def section_values(path: Path, section: str, parameters: Iterable[str]) -> dict[str, float]:
    wanted = list(parameters)
    assigned = read_section(path, section)
    require(dict(assigned), wanted, f"{path}: section {section}")
    bound = bind(assigned, {}, f"{path}: section {section}")
    return {name: bound[name] for name in wanted}


def card_name(field: str) -> str:
    """Dataclass field name as the card spells it, is_ for is."""
    return field.removesuffix("_")


def vbic_expected() -> dict[str, float]:
    return {card_name(field.name): getattr(NPN, field.name)
            for field in dataclasses.fields(VbicCard) if field.name != "rsub"}


def mismatches(expected: Mapping[str, float], found: Mapping[str, float]) -> list[str]:
    return [f"{name}: kit_values {expected[name]:.6g}, card {found[name]:.6g}"
            for name in expected if not math.isclose(expected[name], found[name], rel_tol=RELATIVE)]


# ----------------------------------------------------------------------------
# npn13G2 card
# ----------------------------------------------------------------------------

def test_vbic_card_matches_the_kit(models: Path) -> None:
    expected = vbic_expected()
    found    = model_values(read_subcircuit(models / HBT_MODELS), EMITTERS, expected)
    assert mismatches(expected, found) == []


def test_rsub_constant_part_matches_the_kit(models: Path) -> None:
    subcircuit = read_subcircuit(models / HBT_MODELS)
    assert rsub_value(subcircuit, 0) == pytest.approx(NPN.rsub, rel=RELATIVE)


@pytest.mark.parametrize("emitters", range(1, NPN_EMITTERS_MAX + 1))
def test_rsub_per_emitter_part_matches_npn_point(models: Path, emitters: int) -> None:
    # npn_point adds 100 ohm per emitter to the card's constant part
    typical    = Corner(name="typ", process="tt", vdd=1.2, celsius=CELSIUS, res="typ", cap="typ", hbt="typ")
    subcircuit = read_subcircuit(models / HBT_MODELS)
    point      = npn_point(typical, 1e-3, emitters, 0.0)
    assert point.rsub == pytest.approx(rsub_value(subcircuit, emitters), rel=RELATIVE)


def test_a_changed_card_value_is_caught(models: Path, tmp_path: Path) -> None:
    text    = (models / HBT_MODELS).read_text(encoding="latin-1")
    changed = text.replace("re = '7.13E+00", "re = '7.31E+00", 1)
    assert changed != text
    path = tmp_path / HBT_MODELS
    path.write_text(changed, encoding="latin-1")

    expected = vbic_expected()
    found    = model_values(read_subcircuit(path), EMITTERS, expected)
    assert mismatches(expected, found) == ["re: kit_values 7.13, card 7.31"]


# ----------------------------------------------------------------------------
# Corner files and passive models
# ----------------------------------------------------------------------------

def test_hbt_corners_match_the_kit(models: Path) -> None:
    assert set(HBT_CORNERS) == set(PASSIVES)
    fields = [field.name for field in dataclasses.fields(HbtCorner)]
    for corner, multipliers in HBT_CORNERS.items():
        assigned = [name for name, _ in read_section(models / HBT_CORNERS_FILE, f"hbt_{corner}")
                    if name.startswith("vbic_")]
        assert sorted(assigned) == sorted(f"vbic_{card_name(field)}" for field in fields), corner

        expected = {f"vbic_{card_name(field)}": getattr(multipliers, field) for field in fields}
        found    = section_values(models / HBT_CORNERS_FILE, f"hbt_{corner}", expected)
        assert mismatches(expected, found) == [], corner


def test_rppd_sheet_matches_the_kit(models: Path) -> None:
    assert set(RPPD_SHEET) == set(PASSIVES)
    for corner, sheet in RPPD_SHEET.items():
        found = section_values(models / RES_CORNERS, f"res_{corner}", ["rsh_rppd"])
        assert found["rsh_rppd"] == pytest.approx(sheet, rel=RELATIVE), corner


def test_rppd_temperature_coefficients_match_the_kit(models: Path) -> None:
    path  = models / RES_MODELS
    where = f"{path}: .model {RPPD_MODEL}"
    model = find_model(logical_lines(path), RPPD_MODEL, str(path))
    require(model, ["tc1", "tc2"], where)
    assert evaluate(model["tc1"], {}, f"{where}: tc1") == pytest.approx(RPPD_TC1, rel=RELATIVE)
    assert evaluate(model["tc2"], {}, f"{where}: tc2") == pytest.approx(RPPD_TC2, rel=RELATIVE)


def test_cmim_factor_matches_the_kit(models: Path) -> None:
    assert set(CMIM_FACTOR) == set(PASSIVES)
    typical = section_values(models / CAP_CORNERS, "cap_typ", ["cap_carea"])["cap_carea"]
    for corner, factor in CMIM_FACTOR.items():
        area = section_values(models / CAP_CORNERS, f"cap_{corner}", ["cap_carea"])["cap_carea"]
        assert area / typical == pytest.approx(factor, rel=RELATIVE), corner


# ----------------------------------------------------------------------------
# Reader failures on small cards
# ----------------------------------------------------------------------------

SMALL_CARD = """\
.subckt npn13G2 c b e bn
.param Nx=1 selft=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic m=1
.model npn13G2_NX_vbic npn
+ re = '7.13E+00*(4/Nx)**1*vbic_re'
+ rbi = '2.20E+01*(4/Nx)**0.95*vbic_rbx'
+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'
+ tf = '2.08E-13*vbic_tf*((temper+273)/300)**0.7'
+ xre = -0.42
Rsub s1 bn R = '300+100*Nx'
.ends npn13G2
"""

SMALL_CORNERS = """\
.LIB hbt_typ
.param vbic_re = 1.0
.ENDL hbt_typ

.LIB hbt_bcs
.param vbic_re = 0.73
.ENDL hbt_bcs
"""

SMALL_PARAMETERS = ["re", "rbi", "rth", "tf", "xre"]


def write_card(tmp_path: Path, text: str, name: str = HBT_MODELS) -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def test_small_card_reads(tmp_path: Path) -> None:
    subcircuit = read_subcircuit(write_card(tmp_path, SMALL_CARD))
    found      = model_values(subcircuit, EMITTERS, SMALL_PARAMETERS)
    assert found == pytest.approx({"re": 7.13, "rbi": 22.0, "rth": 3260.0, "tf": 2.08e-13, "xre": -0.42},
                                  rel=RELATIVE)
    assert rsub_value(subcircuit, EMITTERS) == pytest.approx(700.0, rel=RELATIVE)


def test_a_removed_parameter_is_reported(tmp_path: Path) -> None:
    text       = SMALL_CARD.replace("+ rbi = '2.20E+01*(4/Nx)**0.95*vbic_rbx'\n", "")
    subcircuit = read_subcircuit(write_card(tmp_path, text))
    with pytest.raises(CardError, match=r"parameter rbi missing"):
        model_values(subcircuit, EMITTERS, SMALL_PARAMETERS)


def test_a_garbled_expression_is_reported(tmp_path: Path) -> None:
    text       = SMALL_CARD.replace("'7.13E+00*(4/Nx)**1*vbic_re'", "'7.13E+00*(4/Nx'")
    subcircuit = read_subcircuit(write_card(tmp_path, text))
    with pytest.raises(CardError, match=r"re: cannot evaluate '7\.13E\+00\*\(4/Nx'"):
        model_values(subcircuit, EMITTERS, SMALL_PARAMETERS)


def test_an_unbound_name_is_reported(tmp_path: Path) -> None:
    text       = SMALL_CARD.replace("selft*", "selfheat*")
    subcircuit = read_subcircuit(write_card(tmp_path, text))
    with pytest.raises(CardError, match=r"'selfheat' in .* has no value"):
        model_values(subcircuit, EMITTERS, SMALL_PARAMETERS)


def test_a_call_in_an_expression_is_refused() -> None:
    with pytest.raises(CardError, match=r"cannot evaluate 'abs\(nx\)'"):
        evaluate("abs(Nx)", {"nx": 4.0}, "small card")


def test_a_missing_subcircuit_is_reported(tmp_path: Path) -> None:
    text = SMALL_CARD.replace(".subckt npn13G2 ", ".subckt npn13G2l ")
    with pytest.raises(CardError, match=r"no \.subckt npn13G2$"):
        read_subcircuit(write_card(tmp_path, text))


def test_a_missing_corner_section_is_reported(tmp_path: Path) -> None:
    path = write_card(tmp_path, SMALL_CORNERS, HBT_CORNERS_FILE)
    assert section_values(path, "hbt_bcs", ["vbic_re"]) == {"vbic_re": 0.73}
    with pytest.raises(CardError, match=r"no section hbt_wcs"):
        section_values(path, "hbt_wcs", ["vbic_re"])


def test_a_missing_corner_parameter_is_reported(tmp_path: Path) -> None:
    path = write_card(tmp_path, SMALL_CORNERS, HBT_CORNERS_FILE)
    with pytest.raises(CardError, match=r"section hbt_typ: parameter vbic_tf missing"):
        section_values(path, "hbt_typ", ["vbic_re", "vbic_tf"])


def test_an_unset_pdk_root_fails(tmp_path: Path) -> None:
    with pytest.raises(CardError, match=r"PDK_ROOT is not set"):
        models_folder({})
    with pytest.raises(CardError, match=r"is missing"):
        models_folder({"PDK_ROOT": str(tmp_path)})
