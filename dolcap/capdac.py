import math
from dataclasses import dataclass

import numpy as np

from dolcap.unitcell import GRID_UM, UnitCell, snap

BITS = (32, 16, 8, 4, 2, 1)
NAMES = tuple(f"D{index}" for index in range(11, -1, -1))
MAIN_BITS, SUB_BITS = NAMES[:6], NAMES[6:]
CODES = 4096
BOLTZMANN = 1.380649e-23

PATTERN_BITS = ((np.arange(CODES)[:, None] >> np.arange(11, -1, -1)[None, :]) & 1).astype(float)
SAMPLING_PATTERN = np.array([1.0] + [0.0] * 11)


@dataclass(frozen=True)
class Law:
    """Area capacitance and mismatch of one MIM unit of side w (um)."""

    name: str
    area_ff_um2: float
    edge_um: float
    mismatch_pct_um: float
    perimeter_ff_um: float = 0.0

    def capacitance_ff(self, w):
        side = w + self.edge_um
        return self.area_ff_um2 * side * side + self.perimeter_ff_um * 4 * side

    def sigma(self, w):
        """Relative sigma of one unit."""
        return self.mismatch_pct_um / 100 / (w + self.edge_um)


def combined_law(facts):
    return Law("combined", facts.mim_ca.value, facts.mim_dw.value,
               facts.mim_mm.value * facts.mismatch_factor.value)


def ngspice_law(facts):
    return Law("ngspice", facts.mim_ca.value, facts.ngspice_dw.value, facts.ngspice_mm.value,
               facts.ngspice_cperim.value)


def weights(main, sub, bridge, cp_x=0.0, cp_y=0.0, c_xy=0.0):
    """Step at X per volt on each bit line, D11..D0, for floating X and Y.

    main and sub hold the six bit capacitances of each array (last axis), bridge the bridge;
    any leading axes are samples.
    """
    main, sub = np.asarray(main, float), np.asarray(sub, float)
    coupling = np.asarray(bridge, float) + c_xy
    c_xx = main.sum(-1) + coupling + cp_x
    c_yy = sub.sum(-1) + coupling + cp_y
    det = c_xx * c_yy - coupling ** 2
    return np.concatenate([main * (c_yy / det)[..., None], sub * (coupling / det)[..., None]], -1)


def checked(weight):
    weight = np.asarray(weight, float)
    if weight.shape[-1:] != (12,) or not np.all(np.isfinite(weight)):
        raise ValueError(f"weights of shape {weight.shape}: need twelve finite weights, D11..D0")
    return weight


def levels(weight):
    """DAC level of every bottom-plate pattern 0..4095 (bit 11 on D11)."""
    return checked(weight) @ PATTERN_BITS.T


def transfer(weight):
    """Code transitions and DNL/INL of the output code.

    With MSB-to-VREF+ sampling the search settles X at VCM, so the bottom-plate pattern P
    approximates VREF - VIN and the output code is 4095 - P. The transition into output code
    c therefore lies at the level of pattern 4096 - c. Returns (dnl, inl), dnl for codes
    1..4094 and inl for 1..4095, both in end-point LSB.
    """
    level = levels(weight)
    edges = -level[..., 4095:0:-1]
    lsb = (edges[..., -1] - edges[..., 0]) / 4094
    width = np.diff(edges, axis=-1)
    dnl = width / lsb[..., None] - 1
    inl = (edges - edges[..., :1]) / lsb[..., None] - np.arange(4095)
    return dnl, inl


def carry_dnl(weight):
    """DNL at the carry of each bit D11..D1, where every lower bit flips at once."""
    weight = checked(weight)
    full = weight.sum(-1)
    lsb = (full - weight[..., -1]) / 4094
    steps = []
    for index in range(11):
        lower = weight[..., index + 1:].sum(-1)
        steps.append((weight[..., index] - lower) / lsb - 1)
    return np.stack(steps, -1)


def worst_carry(sigmas):
    """Name and sigma of the carry with the largest sigma."""
    if not sigmas:
        raise ValueError("no carry sigmas given")
    name = max(sigmas, key=lambda key: (sigmas[key], key))
    return name, sigmas[name]


def worst_dnl(carries):
    """Name and DNL of the carry farthest from zero, either sign."""
    if not carries:
        raise ValueError("no carry DNL given")
    name = max(carries, key=lambda key: (abs(carries[key]), key))
    return name, carries[name]


@dataclass(frozen=True)
class Dac:
    """Nominal 6+6 split array: unit capacitance in fF, the part that mismatches, parasitics.

    main_ff, sub_ff and bridge_ff, where given, replace the ideal multiples of the unit, as when
    each bit's capacitance is read from an extraction.
    """

    unit_ff: float
    mim_ff: float
    sigma_unit: float
    cp_x: float = 0.0
    cp_y: float = 0.0
    c_xy: float = 0.0
    main_ff: tuple | None = None
    sub_ff: tuple | None = None
    bridge_ff: float | None = None

    @classmethod
    def from_parasitics(cls, figures, mim_ff, sigma_unit, main=MAIN_BITS, sub=SUB_BITS):
        """The array as extracted: each bit's capacitance, the whole X-to-Y capacitance as the bridge."""
        bits = figures["bits"]
        units = sum(bits[name]["units"] for name in main + sub)
        unit = sum(bits[name]["capacitance_ff"] for name in main + sub) / units
        return cls(unit, mim_ff, sigma_unit, figures["cp_x_ff"], figures["cp_y_ff"], 0.0,
                   tuple(bits[name]["capacitance_ff"] for name in main),
                   tuple(bits[name]["capacitance_ff"] for name in sub), figures["c_xy_ff"])

    def nominal(self):
        bits = np.array(BITS, float) * self.unit_ff
        main = bits if self.main_ff is None else np.array(self.main_ff, float)
        sub = bits.copy() if self.sub_ff is None else np.array(self.sub_ff, float)
        return main, sub, self.unit_ff if self.bridge_ff is None else self.bridge_ff

    def nominal_weights(self):
        main, sub, bridge = self.nominal()
        return weights(main, sub, bridge, self.cp_x, self.cp_y, self.c_xy)

    def draw(self, samples, seed):
        """Bit capacitances with the kit's area mismatch drawn for each unit."""
        rng = np.random.default_rng(seed)
        spread = self.mim_ff * self.sigma_unit
        counts = np.array(BITS, float)
        main, sub, bridge = self.nominal()
        main = main + spread * np.sqrt(counts) * rng.standard_normal((samples, 6))
        sub = sub + spread * np.sqrt(counts) * rng.standard_normal((samples, 6))
        bridge = bridge + spread * rng.standard_normal(samples)
        return main, sub, bridge

    def carry_sigmas(self):
        """Linearised sigma of the DNL at every carry, from each bit's and the bridge's variance."""
        main, sub, bridge = self.nominal()
        base = carry_dnl(weights(main, sub, bridge, self.cp_x, self.cp_y, self.c_xy))
        step = self.unit_ff * 1e-6
        variance = np.zeros(11)
        counts = np.array(BITS, float)
        unit_var = (self.mim_ff * self.sigma_unit) ** 2
        for array in (0, 1):
            for index in range(6):
                shifted = [main.copy(), sub.copy()]
                shifted[array][index] += step
                moved = carry_dnl(weights(shifted[0], shifted[1], bridge, self.cp_x, self.cp_y, self.c_xy))
                variance += ((moved - base) / step) ** 2 * counts[index] * unit_var
        moved = carry_dnl(weights(main, sub, bridge + step, self.cp_x, self.cp_y, self.c_xy))
        variance += ((moved - base) / step) ** 2 * unit_var
        return {NAMES[index]: float(math.sqrt(variance[index])) for index in range(11)}

    def yield_mc(self, samples, seed, chunk=500):
        """Share of samples whose largest abs(DNL) is under 1 LSB, and the largest abs(DNL) of each."""
        main, sub, bridge = self.draw(samples, seed)
        worst = np.empty(samples)
        for start in range(0, samples, chunk):
            part = slice(start, start + chunk)
            weight = weights(main[part], sub[part], bridge[part], self.cp_x, self.cp_y, self.c_xy)
            dnl, _ = transfer(weight)
            worst[part] = np.abs(dnl).max(-1)
        return float(np.mean(worst < 1.0)), worst

    def main_carry_mc(self, samples, seed):
        main, sub, bridge = self.draw(samples, seed)
        return carry_dnl(weights(main, sub, bridge, self.cp_x, self.cp_y, self.c_xy))[:, 0]

    def sampling_capacitance_ff(self):
        """Capacitance at X with X driven and Y floating."""
        main, sub, bridge = self.nominal()
        coupling = bridge + self.c_xy
        c_yy = sub.sum() + coupling + self.cp_y
        return main.sum() + coupling + self.cp_x - coupling ** 2 / c_yy


def ktc_noise_uv(capacitance_ff, temp_k):
    return math.sqrt(BOLTZMANN * temp_k / (capacitance_ff * 1e-15)) * 1e6


def conversion_energy(dac, vref, vcm=None):
    """Mean energy a conversion drawn from VREFP and VCM, over the centres of all codes.

    Charge model of both arrays: purge with X and Y at VCM and the sampling pattern on the
    bit lines, sampling of VIN on X with Y floating, twelve trials, and the purge again.
    Returns (total, from VREFP, from VCM) in joules.
    """
    vcm = vref / 2 if vcm is None else vcm
    main, sub, bridge = dac.nominal()
    farad = 1e-15
    cm, cs = main * farad, sub * farad
    cb = (bridge + dac.c_xy) * farad
    cpx, cpy = dac.cp_x * farad, dac.cp_y * farad
    c_xx, c_yy = cm.sum() + cb + cpx, cs.sum() + cb + cpy
    det = c_xx * c_yy - cb * cb

    weight = dac.nominal_weights()
    pattern = CODES - 1 - np.arange(CODES)
    vin = vcm + weight[0] * vref - (pattern + 0.5) * weight.sum() / (CODES - 1) * vref
    count = CODES

    def node_charge(v, x, y):
        q_x = (cm * (x[:, None] - v[:, :6])).sum(1) + cb * (x - y) + cpx * x
        q_y = (cs * (y[:, None] - v[:, 6:])).sum(1) + cb * (y - x) + cpy * y
        return q_x, q_y

    def float_both(v, q_x, q_y):
        right_x = q_x + (cm * v[:, :6]).sum(1)
        right_y = q_y + (cs * v[:, 6:]).sum(1)
        return (c_yy * right_x + cb * right_y) / det, (cb * right_x + c_xx * right_y) / det

    def reference_charge(v_old, x_old, y_old, v_new, x_new, y_new):
        top_old = np.concatenate([np.repeat(x_old[:, None], 6, 1), np.repeat(y_old[:, None], 6, 1)], 1)
        top_new = np.concatenate([np.repeat(x_new[:, None], 6, 1), np.repeat(y_new[:, None], 6, 1)], 1)
        caps = np.concatenate([cm, cs])
        moved = caps * ((v_new - top_new) - (v_old - top_old))
        return (moved * (v_new > 0)).sum(1)

    purge_v = np.tile(SAMPLING_PATTERN * vref, (count, 1))
    purge_x = np.full(count, vcm)
    purge_y = np.full(count, vcm)
    q_vrefp = np.zeros(count)

    _, q_y = node_charge(purge_v, purge_x, purge_y)
    x = vin
    y = (q_y + (cs * purge_v[:, 6:]).sum(1) + cb * x) / c_yy
    q_vrefp += reference_charge(purge_v, purge_x, purge_y, purge_v, x, y)
    v = purge_v.copy()
    q_x, q_y = node_charge(v, x, y)

    for index in range(12):
        if index:
            trial = v.copy()
            trial[:, index] = vref
            new_x, new_y = float_both(trial, q_x, q_y)
            q_vrefp += reference_charge(v, x, y, trial, new_x, new_y)
            v, x, y = trial, new_x, new_y
        drop = x > vcm
        if drop.any():
            kept = v.copy()
            kept[drop, index] = 0.0
            new_x, new_y = float_both(kept, q_x, q_y)
            q_vrefp += reference_charge(v, x, y, kept, new_x, new_y)
            v, x, y = kept, new_x, new_y

    q_x_end, q_y_end = node_charge(v, x, y)
    q_vrefp += reference_charge(v, x, y, purge_v, purge_x, purge_y)
    q_x_purge, q_y_purge = node_charge(purge_v, purge_x, purge_y)
    q_vcm = (q_x_purge - q_x_end) + (q_y_purge - q_y_end)

    from_vrefp = float(np.mean(q_vrefp) * vref)
    from_vcm = float(np.mean(q_vcm) * vcm)
    return from_vrefp + from_vcm, from_vrefp, from_vcm


def unit_ff(law, cell, overlap_af_um2):
    """Unit capacitance as extracted: the kit's MIM plus Magic's met4-over-met3 overlap of the plate."""
    mim = law.capacitance_ff(cell.w)
    return mim + overlap_af_um2 * 1e-3 * cell.plate_area, mim


def make_dac(law, cell, overlap_af_um2):
    total, mim = unit_ff(law, cell, overlap_af_um2)
    return Dac(total, mim, law.sigma(cell.w))


def smallest_unit(law, rules, overlap_af_um2, target, samples, seed, low=None, high=40.0):
    """Smallest unit side on the kit's grid whose Monte Carlo DNL yield reaches the target.

    The same random draws serve every candidate, so the yield falls monotonically as the unit
    shrinks and a bisection over grid steps finds the edge.
    """
    grid = GRID_UM
    low = rules["capm.1"].value if low is None else low
    first, last = round(low / grid), round(high / grid)

    def passes(step):
        dac = make_dac(law, UnitCell.from_rules(step * grid, rules), overlap_af_um2)
        return dac.yield_mc(samples, seed)[0] >= target

    if not passes(last):
        raise ValueError(f"{law.name} law: no unit up to {high} um reaches a DNL yield of {target}")
    if passes(first):
        return snap(first * grid)
    while last - first > 1:
        middle = (first + last) // 2
        if passes(middle):
            last = middle
        else:
            first = middle
    return snap(last * grid)
