import math
from dataclasses import dataclass

import numpy as np

from .waveform import R0
from .wrdata import MeasureError


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def load_power(vload, resistance=R0):
    return 0.5 * abs(vload) ** 2 / resistance


def delivered_power(voltage, current):
    return 0.5 * float(np.real(voltage * np.conj(current)))


def added_efficiency(pout, pin, pdc):
    return (pout - pin) / pdc


@dataclass
class Compression:
    index: int              # first drive step at or beyond the point
    weight: float           # from step index - 1 towards step index
    input_dbm: float
    output_dbm: float
    reference_db: float

    def interpolate(self, values):
        below, above = values[self.index - 1], values[self.index]
        return below + self.weight * (above - below)


def compression_point(input_dbm, output_dbm, drop_db=1.0):
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if len(input_dbm) < 2:
        raise MeasureError(f"{len(input_dbm)} drive step(s); a compression point needs at least two")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("drive steps do not rise in power from one step to the next")

    gain = output_dbm - input_dbm
    reference = gain[0]
    compressed = np.flatnonzero(gain <= reference - drop_db)
    if not len(compressed):
        raise MeasureError(f"no {drop_db:g} dB compression: gain falls at most {reference - gain.min():.3f} dB "
                           f"below {reference:.3f} dB up to {input_dbm[-1]:.2f} dBm available")

    index = int(compressed[0])
    weight = (gain[index - 1] - (reference - drop_db)) / (gain[index - 1] - gain[index])
    point = Compression(index, float(weight), 0.0, 0.0, float(reference))
    point.input_dbm = float(point.interpolate(input_dbm))
    point.output_dbm = float(point.interpolate(output_dbm))
    return point
