# Loop of a calibration table with a negative capacitance
from dataclasses import dataclass


@dataclass(frozen=True)
class Loop:
    r:         float = 3.9e3
    c1:        float = 220e-12
    c2:        float = -5.0e-12
    r3:        float = 3.0e3
    c3:        float = 2.0e-12
