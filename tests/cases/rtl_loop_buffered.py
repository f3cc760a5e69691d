# Loop of a calibration table with a buffered port pole
from dataclasses import dataclass


@dataclass(frozen=True)
class Loop:
    r:         float = 3.9e3
    c1:        float = 220e-12
    c2:        float = 10.5e-12
    r3:        float = 4.5e3
    c3:        float = 5.0e-12
    port_pole: float = 15e6
