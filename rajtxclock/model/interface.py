"""What the logic and the analog side exchange once every reference period."""

from dataclasses import dataclass, field
from typing import Protocol

F_REF = 75e6
T_REF = 1 / F_REF


@dataclass
class Controls:
    """Logic outputs, as they stand at a REF rising edge (they change on REF's falling edge)."""
    band: int = 8            # 0 to 15, higher is slower
    trim: int = 32           # 0 to 63, 32 in the middle
    osc_en: int = 0
    pat: int = 0             # held start pattern, 0 or 1
    pll_en: int = 0
    inj_en: int = 0
    preset: int = 1
    pump_code: int = 0       # 2-bit pump-current code, 0 where the design has none


@dataclass
class Outputs:
    """The analog side over one reference period, from a REF rising edge to the next."""
    div_edges: list = field(default_factory=list)   # (seconds after the REF rising edge, new DIV level)
    bb: int = 0              # 1 when REF came before A2; valid from bb_time on
    bb_time: float = 1e-9
    order: int = 0           # ORDER[2:0]
    vlow: int = 0
    vhigh: int = 0
    vctrl: float = 0.0       # records only: the logic never sees these
    phase_error: float = 0.0
    period: float = 0.0


class Analog(Protocol):
    def step(self, controls: Controls) -> Outputs: ...
    def shift_reference(self, seconds: float) -> None: ...
    def set_environment(self, vdd: float, temp: float) -> None: ...
