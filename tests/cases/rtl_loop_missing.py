# Loop of a calibration table without its third pole
from dataclasses import dataclass


@dataclass(frozen=True)
class Loop:
    r:         float = 3.9e3
    c1:        float = 220e-12
    c2:        float = 5.0e-12
