"""The oscillator's gains at the corner, from transistor tank runs, for the phase-domain oscillator."""

import dataclasses

from . import tank
from .ngspice import SimulationError

REFERENCE_HZ = 125e6
VCM = 0.6
FINE_MID = 128


@dataclasses.dataclass
class Fit:
    """f = fc + kf*(code - code0) + kvp*(vh - vcm) + kvp2*(vh - vcm)**2 about the preset band."""

    ratio: int
    coarse: int
    code0: float
    fc: float
    kf: float
    kvp: float
    kvp2: float

    def frequency(self, code, vh):
        dv = vh - VCM
        return self.fc + self.kf * (code - self.code0) + self.kvp * dv + self.kvp2 * dv ** 2


def dc_level(folder, coarse, fine):
    """Mean tank voltage over the last cycles: where the varactor's tank side sits in the settling run."""
    table = tank.simulate(folder, f"dc_c{coarse}_f{fine}", coarse, fine, 0, VCM)
    last = table["time"] > table["time"][-1] * 0.6
    return float(((table["v(tankp)"] + table["v(tankn)"])[last]).mean() / 2)


def band(folder, target, tag):
    """The coarse band whose fine-bank middle lies nearest the target: a binary search, then its neighbours."""
    measured = {}

    def at(coarse):
        if coarse not in measured:
            measured[coarse] = tank.frequency(folder, f"{tag}_c{coarse}", coarse, FINE_MID, 0, VCM)
        return measured[coarse]

    low, high = 0, 31
    while low < high:
        middle = (low + high) // 2
        if at(middle) < target:
            low = middle + 1
        else:
            high = middle
    near = [coarse for coarse in (low - 1, low, low + 1) if 0 <= coarse <= 31]
    return min(near, key=lambda coarse: abs(at(coarse) - target)), measured


def gains(folder, ratio, coarse=16, tag=None):
    """Fine and varactor gains in one band, for a bench that needs the loop gain but not the band."""
    tag = tag or f"gain{ratio}"
    middle = tank.frequency(folder, f"{tag}_fc", coarse, FINE_MID, 0, VCM)
    up = tank.frequency(folder, f"{tag}_fup", coarse, FINE_MID + 32, 0, VCM)
    high = tank.frequency(folder, f"{tag}_vhi", coarse, FINE_MID, 0, VCM + 0.1)
    low = tank.frequency(folder, f"{tag}_vlo", coarse, FINE_MID, 0, VCM - 0.1)
    kf = (up - middle) / 32
    if kf <= 0:
        raise SimulationError(f"fine code 160 does not raise the frequency over 128 in band {coarse}")
    return Fit(ratio, coarse, FINE_MID, ratio * REFERENCE_HZ, kf, (high - low) / 0.2, (high + low - 2 * middle) / (2 * 0.1 ** 2))


def fit(folder, ratio, tag=None):
    """Band, fine gain and varactor gain at the preset code that puts the oscillator on ratio*fref."""
    tag = tag or f"fit{ratio}"
    target = ratio * REFERENCE_HZ
    coarse, measured = band(folder, target, tag)
    middle = measured[coarse]
    up = tank.frequency(folder, f"{tag}_fup", coarse, FINE_MID + 32, 0, VCM)
    kf = (up - middle) / 32
    if kf <= 0:
        raise SimulationError(f"fine code 160 does not raise the frequency over 128 in band {coarse} ({middle:.6g} -> {up:.6g} Hz)")
    code = FINE_MID + (target - middle) / kf
    if not 8 <= code <= 247:
        raise SimulationError(f"band {coarse} needs fine code {code:.1f} for {target / 1e9:.4f} GHz, outside its span")
    near = round(code)
    fc = tank.frequency(folder, f"{tag}_fc", coarse, near, 0, VCM)
    high = tank.frequency(folder, f"{tag}_vhi", coarse, near, 0, VCM + 0.1)
    low = tank.frequency(folder, f"{tag}_vlo", coarse, near, 0, VCM - 0.1)
    kvp = (high - low) / 0.2
    kvp2 = (high + low - 2 * fc) / (2 * 0.1 ** 2)
    code0 = near + (target - fc) / kf
    return Fit(ratio, coarse, code0, target, kf, kvp, kvp2)
