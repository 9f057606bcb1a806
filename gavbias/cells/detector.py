# ============================================================================
# detector.py  envelope detector and inverting stage of the core
# ============================================================================

from __future__ import annotations

from dataclasses import dataclass, field
from typing import ClassVar

from gavbias.cells import registry
from gavbias.cells.block import BlockParameters, Part, finger_ratio, require_near, role, size
from gavbias.cells.cmim_array import CmimArray
from gavbias.cells.guard_ring import GuardRing
from gavbias.cells.mos_mirror import MosPair, MosSingle
from gavbias.cells.npn_array import NpnArray
from gavbias.cells.rppd_array import RppdArray
from gavbias.errors import ParameterError

TOLERANCE = 0.01     # drawn against sized values


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Detector(BlockParameters):
    kind: ClassVar[str] = "detector"

    # detector input
    input_cap:      str   = field(metadata=role(CmimArray))      # CDET
    divider:        str   = field(metadata=role(RppdArray))      # Rb and RSH
    twin_cap:       str   = field(metadata=role(CmimArray))      # RF ground of the twin node
    devices:        str   = field(metadata=role(GuardRing))      # QDET and QDREF in their guard ring

    # PMOS load and output
    load:           str   = field(metadata=role(MosSingle))
    output:         str   = field(metadata=role(MosSingle))
    load_cascode:   str   = field(metadata=role(MosSingle))
    output_cascode: str   = field(metadata=role(MosSingle))
    bias:           str   = field(metadata=role(MosSingle))
    bias_sink:      str   = field(metadata=role(MosSingle))

    # NMOS sink
    sink_pair:           str   = field(metadata=role(MosPair))
    sink_cascode_input:  str   = field(metadata=role(MosSingle))
    sink_cascode_output: str   = field(metadata=role(MosSingle))
    sink_copy:           str   = field(metadata=role(MosSingle))    # one load finger on node A
    sink_bias:           str   = field(metadata=role(MosSingle))

    # sizes
    cdet:           float = field(metadata=size("cdet", 0.1e-12, 5e-12))
    rb:             float = field(metadata=size("rb", 100.0, 10e3))
    rsh:            float = field(metadata=size("rsh", 100.0, 10e3))
    k:              float = field(metadata=size("k", 1, 8))
    fingers:        float = field(metadata=size("detector_fingers", 1, 8))
    emitters:       float = field(metadata=size("detector_emitters", 1, 10))

    def ports(self) -> tuple[str, ...]:
        return ("VDD", "VSS", "RFIN", "TWIN", "REP")

    def parts(self, table: registry.Table) -> list[Part]:
        return [
            # detector input, CDET's bottom plate on RFIN for its substrate capacitance
            Part("XCDET",           self.input_cap,      ("drive", "RFIN")),
            Part("XDIVIDER",        self.divider,        ("drive", "base", "base", "TWIN", "VSS")),
            Part("XTWIN_CAP",       self.twin_cap,       ("TWIN", "VSS")),

            # QDET on node A, QDREF diode-connected on TWIN
            Part("XPAIR",           self.devices,        ("a", "base", "TWIN", "TWIN", "VSS", "VSS", "VDD")),

            # PMOS load and output of gain k
            Part("XLOAD",           self.load,           ("load_drain", "a", "VDD", "VDD")),
            Part("XOUTPUT",         self.output,         ("output_drain", "a", "VDD", "VDD")),

            # Both cascodes share one gate, so that load and output drains sit at one voltage.
            Part("XCASCODE_LOAD",   self.load_cascode,   ("a", "cascode_gate", "load_drain", "VDD")),
            Part("XCASCODE_OUTPUT", self.output_cascode, ("mirror", "cascode_gate", "output_drain", "VDD")),

            # cascode gate bias
            Part("XBIAS",           self.bias,           ("cascode_gate", "cascode_gate", "VDD", "VDD")),
            Part("XBIAS_SINK",      self.bias_sink,      ("cascode_gate", "mirror", "VSS", "VSS")),

            # NMOS sink
            Part("XBOTTOM",         self.sink_pair,           ("bottom_in", "mirror", "bottom_out", "mirror", "VSS", "VSS")),
            Part("XCASCODE_IN",     self.sink_cascode_input,  ("mirror", "sink_gate", "bottom_in", "VSS")),
            Part("XCASCODE_OUT",    self.sink_cascode_output, ("REP", "sink_gate", "bottom_out", "VSS")),

            # The sink's cascode gate is an NMOS diode fed half of IDET from node A,
            # so that it follows both the NMOS threshold and the drive.
            Part("XCOPY",           self.sink_copy,           ("sink_gate", "a", "VDD", "VDD")),
            Part("XSINK_BIAS",      self.sink_bias,           ("sink_gate", "sink_gate", "VSS", "VSS")),
        ]

    def check(self, table: registry.Table) -> None:
        cdet = table[self.input_cap]
        divider = table[self.divider]
        devices = table[self.devices]
        assert isinstance(cdet, CmimArray) and isinstance(divider, RppdArray) and isinstance(devices, GuardRing)

        require_near(self.name, f"{self.input_cap} capacitance", cdet.capacitance * 1e-12, self.cdet, TOLERANCE)
        if sorted(divider.resistors.names()) != ["RB", "RSH"]:
            raise ParameterError(self.name, "divider", self.divider, "an rppd_array of RB and RSH")
        require_near(self.name, f"{self.divider} RB", divider.nominal("RB"), self.rb, TOLERANCE)
        require_near(self.name, f"{self.divider} RSH", divider.nominal("RSH"), self.rsh, TOLERANCE)

        array = table[devices.around]
        if not isinstance(array, NpnArray) or array.devices != 2:
            raise ParameterError(self.name, "devices", self.devices, "a guard ring around a two-device npn_array")
        if array.fingers != self.fingers or array.emitters != self.emitters:
            raise ParameterError(self.name, "devices", self.devices,
                                 f"{self.fingers:g} fingers of Nx {self.emitters:g} a device, as sized")

        for output, load, ratio in ((self.output, self.load, self.k), (self.load, self.sink_copy, 2.0),
                                    (self.output_cascode, self.load_cascode, self.k)):
            drawn = finger_ratio(self.name, table, output, load)
            if abs(drawn - ratio) > 1e-9:
                raise ParameterError(self.name, output, f"{drawn:g} times {load}", f"{ratio:g} times {load}")

