# ============================================================================
# network.py  small-signal nodal analysis at one frequency
# ============================================================================

from __future__ import annotations

import numpy as np
import numpy.typing as npt

GROUND = ""


class Network:
    """Linear nodes with admittances and transconductances, ground named ''."""

    def __init__(self) -> None:
        self.nodes:    dict[str, int]                       = {}
        self.elements: list[tuple[str, str, complex]]       = []
        self.sources:  list[tuple[str, str, str, str, float]] = []

    def node(self, name: str) -> int:
        if name != GROUND and name not in self.nodes:
            self.nodes[name] = len(self.nodes)
        return self.nodes.get(name, -1)

    def resistor(self, a: str, b: str, ohm: float) -> None:
        self.admittance(a, b, 1.0 / ohm)

    def capacitor(self, a: str, b: str, farad: float, omega: float) -> None:
        self.admittance(a, b, 1j * omega * farad)

    def admittance(self, a: str, b: str, siemens: complex) -> None:
        self.node(a)
        self.node(b)
        self.elements.append((a, b, siemens))

    def transconductance(self, out_from: str, out_to: str, plus: str, minus: str, siemens: float) -> None:
        """Current siemens * v(plus, minus) flowing from out_from through the source to out_to."""
        for name in (out_from, out_to, plus, minus):
            self.node(name)
        self.sources.append((out_from, out_to, plus, minus, siemens))

    def matrix(self) -> npt.NDArray[np.complex128]:
        size = len(self.nodes)
        y = np.zeros((size, size), dtype=np.complex128)
        for a, b, value in self.elements:
            i, j = self.node(a), self.node(b)
            if i >= 0:
                y[i, i] += value
            if j >= 0:
                y[j, j] += value
            if i >= 0 and j >= 0:
                y[i, j] -= value
                y[j, i] -= value
        for out_from, out_to, plus, minus, value in self.sources:
            rows = ((self.node(out_from), value), (self.node(out_to), -value))
            columns = ((self.node(plus), 1.0), (self.node(minus), -1.0))
            for row, row_sign in rows:
                for column, column_sign in columns:
                    if row >= 0 and column >= 0:
                        y[row, column] += row_sign * column_sign
        return y

    def drive(self, driven: str) -> tuple[dict[str, complex], complex]:
        """Node voltages with 1 V on driven, and the admittance seen into driven."""
        y = self.matrix()
        index = self.node(driven)
        rest = [i for i in range(len(self.nodes)) if i != index]
        solved = np.linalg.solve(y[np.ix_(rest, rest)], -y[rest, index])
        voltages = {GROUND: 0j, driven: 1 + 0j}
        names = {i: name for name, i in self.nodes.items()}
        for position, i in enumerate(rest):
            voltages[names[i]] = complex(solved[position])
        admittance = complex(y[index, index] + y[index, rest] @ solved)
        return voltages, admittance
