"""The oscillator's gains at the corner, from transistor tank runs, for the phase-domain oscillator."""

import dataclasses
from concurrent.futures import ThreadPoolExecutor

from . import tank
from .ngspice import SimulationError, run, values

REFERENCE_HZ = 125e6
FINE_MID = 128
FIT_CYCLES = 16


@dataclasses.dataclass
class Fit:
    """f = fc + kf*(code - code0) + kvp*(vh - vcm) + kvp2*(vh - vcm)**2 about the preset band, vcm being the bias block's."""

    ratio: int
    vcm: float
    coarse: int
    code0: float
    fc: float
    kf: float
    kvp: float
    kvp2: float

    def frequency(self, code, vh):
        dv = vh - self.vcm
        return self.fc + self.kf * (code - self.code0) + self.kvp * dv + self.kvp2 * dv ** 2

    def inverse_square(self):
        """(osc_a, osc_b, osc_c) of 1/f0^2 = osc_a + osc_b*coarse + osc_c*fine, tangent at the preset code.

        The band is fixed in the runs that use the fit, so osc_b is 0 and osc_a holds the band."""
        if self.fc <= 0 or self.kf <= 0:
            raise SimulationError(f"the fit needs a positive frequency and fine gain, not {self.fc:g} and {self.kf:g} Hz")
        osc_c = -2 * self.kf / self.fc ** 3
        return self.fc ** -2 - osc_c * self.code0, 0.0, osc_c


def measure(folder, name, coarse, fine, vh):
    """Tank frequency from a 16-cycle run, as the tank bench takes it."""
    return tank.frequency(folder, name, coarse, fine, 0, vh, cycles=FIT_CYCLES)


def vcm_level(folder):
    """The bias block's vcm at the corner: where vh rests while the proportional path is off, as in the fine search."""
    log = run(folder, "vcm", f"""
.include "{tank.stdcells()}"
vsup vdd 0 {{vdd}}
xen en vdd 0 sg13g2_tiehi
xbias en ibias_cp ibias_vco vcm vdd 0 bias
xcpload ibias_cp ibias_cp 0 0 sg13_lv_nmos w=0.75u l=0.5u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 as=1.7p ad=0.95p ps=10.68u pd=5.38u
.nodeset v(vcm)={{0.5*vdd}}
.op
.control
run
let vcm_level = v(vcm)
print vcm_level
.endc
""")
    level = values(log).get("vcm_level")
    if level is None or not 0.3 < level < 0.9:
        raise SimulationError(f"the bias block's vcm is {level} V at this corner; see vcm.log")
    return level


def band(folder, target, vcm, tag, ends=None):
    """The coarse band whose fine-bank middle lies nearest the target, with every frequency measured.

    The tank's 1/f^2 grows nearly linearly with the band (the coarse units add equal capacitance), so
    the two end bands (given as ends, or measured side by side) place the target; that band and its
    neighbours run side by side, and the search walks on while the target lies beyond the measured
    bands. The frequency rises with the band, so the nearest of the measured bands is the nearest of
    all, as a binary search would find it, in two or three rounds instead of six."""
    measured = dict(ends or {})

    def run_all(bands):
        measured.update(middles(folder, [coarse for coarse in bands if 0 <= coarse <= 31 and coarse not in measured], vcm, tag))

    run_all([0, 31])
    low, high = measured[0] ** -2, measured[31] ** -2
    if not low > high > 0:
        raise SimulationError(f"band 31 ({measured[31]:.6g} Hz) does not run above band 0 ({measured[0]:.6g} Hz)")
    guess = min(31, max(0, round(31 * (low - target ** -2) / (low - high))))
    first, last = max(0, guess - 1), min(31, guess + 1)
    run_all(range(first, last + 1))
    while True:
        if measured[last] < target and last < 31:
            last += 1
            run_all([last])
        elif measured[first] > target and first > 0:
            first -= 1
            run_all([first])
        else:
            break
    # The bands first..last bracket the target (or reach an end), and the frequency rises with the
    # band, so the nearest of them is the nearest of all.
    return min(range(first, last + 1), key=lambda coarse: abs(measured[coarse] - target)), measured


def middles(folder, bands, vcm, tag):
    """{band: frequency with the fine bank at its middle}, the bands run side by side."""
    bands = list(dict.fromkeys(bands))
    with ThreadPoolExecutor(max(1, len(bands))) as pool:
        return dict(zip(bands, pool.map(lambda coarse: measure(folder, f"{tag}_c{coarse}", coarse, FINE_MID, vcm), bands)))


def ends(folder, vcm, tag):
    """Bands 0 and 31 side by side, for band() of several ratios."""
    return middles(folder, (0, 31), vcm, tag)


def gains(folder, ratio, vcm, coarse=16, tag=None):
    """Fine and varactor gains in one band, for a bench that needs the loop gain but not the band."""
    tag = tag or f"gain{ratio}"
    middle = measure(folder, f"{tag}_fc", coarse, FINE_MID, vcm)
    up = measure(folder, f"{tag}_fup", coarse, FINE_MID + 32, vcm)
    high = measure(folder, f"{tag}_vhi", coarse, FINE_MID, vcm + 0.1)
    low = measure(folder, f"{tag}_vlo", coarse, FINE_MID, vcm - 0.1)
    kf = (up - middle) / 32
    if kf <= 0:
        raise SimulationError(f"fine code 160 does not raise the frequency over 128 in band {coarse}")
    return Fit(ratio, vcm, coarse, FINE_MID, ratio * REFERENCE_HZ, kf, (high - low) / 0.2, (high + low - 2 * middle) / (2 * 0.1 ** 2))


def fit(folder, ratio, vcm, tag=None, end_bands=None):
    """Band, fine gain and varactor gain at the preset code that puts the oscillator on ratio*fref.

    end_bands, when given, holds the frequencies of bands 0 and 31 from ends()."""
    tag = tag or f"fit{ratio}"
    target = ratio * REFERENCE_HZ
    coarse, measured = band(folder, target, vcm, tag, end_bands)
    middle = measured[coarse]
    up = measure(folder, f"{tag}_fup", coarse, FINE_MID + 32, vcm)
    kf = (up - middle) / 32
    if kf <= 0:
        raise SimulationError(f"fine code 160 does not raise the frequency over 128 in band {coarse} ({middle:.6g} -> {up:.6g} Hz)")
    code = FINE_MID + (target - middle) / kf
    if not 8 <= code <= 247:
        raise SimulationError(f"band {coarse} needs fine code {code:.1f} for {target / 1e9:.4f} GHz, outside its span")
    near = round(code)
    with ThreadPoolExecutor(3) as pool:
        fc, high, low = pool.map(lambda job: measure(folder, f"{tag}_{job[0]}", coarse, near, vcm + job[1]),
                                 (("fc", 0.0), ("vhi", 0.1), ("vlo", -0.1)))
    kvp = (high - low) / 0.2
    kvp2 = (high + low - 2 * fc) / (2 * 0.1 ** 2)
    code0 = near + (target - fc) / kf
    return Fit(ratio, vcm, coarse, code0, target, kf, kvp, kvp2)
