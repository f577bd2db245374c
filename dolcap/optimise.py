import math
import time

import numpy as np
from scipy import optimize

from dolcap import comparator, flicker, gmid
from dolcap.switchtables import TableError

LENGTHS = gmid.LENGTHS
# a finger is read only inside the searched widths, from tables of its own model bin
W_MIN, W_MAX = gmid.SEARCHED
TAIL = {"l": 4.0, "gm_id": 10.0}
# each side's load is three diode units and two cross-coupled units of one size, so the feedback R
# is two thirds by construction and the side's conductance is (1 - R) / (1 + R) of the diodes alone
DIODE_UNITS = 3
CROSS = 2 / 3
WIRE_FF = 5.0                    # output wiring of one side
AZ_BOTTOM = 0.1                  # bottom-plate parasitic of a MIM, of its capacitance
# the conversion rate: the auto-zero takes out the noise below it, so the noise is integrated from there up
LOW_HZ = 2000.0
NETWORK = {"wire_ff": WIRE_FF, "az_bottom": AZ_BOTTOM, "low_hz": LOW_HZ}
TAIL_HEADROOM_V = 0.25
BODY_PASSES = 4
DRAIN_MARGIN_V = 0.1
START = {"w_in": 2.0, "w_load": 0.42, "current": 0.3e-6, "c_az": 100e-15}
GRID = 0.005
BINDING = 0.02                   # a constraint within 2 % of its budget binds
FEASIBLE = -1e-6                 # least slack that still counts as feasible
# the minimiser keeps 1 % over every budget, so that the sizes rounded to the grid still hold
MARGIN = 0.01
# SLSQP's finite-difference step for a search that calls ngspice, in log10 of each size (0.023 %):
# scipy's own step (1.5e-8) is below the solution noise of ngspice's figures, about 3e-9 of the gain
NGSPICE_STEP = 1e-4
BOUNDS = {"w_in": (W_MIN, W_MAX), "w_load": (W_MIN, W_MAX), "current": (1e-9, 20e-6),
          "c_az": (10e-15, 2e-12)}


class OptimiseError(ValueError):
    pass


def stage(model, corner, lengths, values, network=None):
    """Small-signal figures of one preamplifier at one corner, the next stage and AZ capacitor behind it.

    network holds the output wiring (wire_ff) and the AZ capacitor's bottom-plate share (az_bottom).
    """
    network = network or NETWORK
    side = values["current"] / 2
    diode = side / (1 + CROSS)
    cross_units = round(CROSS * DIODE_UNITS)
    counts = (2, DIODE_UNITS, cross_units)

    # one finger or unit of each, as drawn, scaled by how many stand in parallel; the pair at its own VSB
    vsb = pair_body(model, corner, values["w_in"], lengths["input"], side / 2)
    fingers = model.devices(corner, [("nfet", values["w_in"], lengths["input"], side / 2, vsb),
                                     ("pfet", values["w_load"], lengths["load"], diode / DIODE_UNITS),
                                     ("pfet", values["w_load"], lengths["load"], (side - diode) / cross_units)])
    pair, load, cross = ({name: (value if name == "vgs" else value * count) for name, value in finger.items()}
                         for finger, count in zip(fingers, counts))
    conductance = load["gm"] - cross["gm"] + pair["gds"] + load["gds"] + cross["gds"]
    gain = pair["gm"] / conductance

    # load: the diode, the cross pair with its gate-drain capacitance seen twice, the pair's drain,
    # the AZ capacitor's bottom plate and, through it, the next input
    following = pair["cgg"] + pair["cgd"] * gain
    series = values["c_az"] * following / (values["c_az"] + following)
    load_f = (load["cgg"] + cross["cgg"] + 2 * cross["cgd"] + pair["cgd"] + network["az_bottom"] * values["c_az"]
              + series + network["wire_ff"] * 1e-15)
    bandwidth = conductance / (2 * math.pi * load_f)

    # thermal and 1/f noise of the pair and the loads, referred to the input; the tail's is common mode
    density = 2 * comparator.thermal(pair["gm"], corner["temp"]) * (1 + (load["gm"] + cross["gm"]) / pair["gm"])
    terms = flicker_terms(model, corner, lengths, values, side, diode, cross_units, pair, load, cross)
    first = density * math.pi / 2 * bandwidth + flicker.power(terms, [bandwidth], network["low_hz"])

    # two identical stages and the AZ capacitors, referred to the first input
    az = 2 * comparator.BOLTZMANN * (corner["temp"] + 273.15) / values["c_az"]
    noise = math.sqrt(first * (1 + 1 / gain ** 2) + az / gain ** 2)

    # headroom: the tail and the pair stay saturated
    vcm = corner["vdd"] / 2
    source = vcm - pair["vgs"]
    output = corner["vdd"] - load["vgs"]
    saturation = max(2 / (pair["gm"] / side), DRAIN_MARGIN_V)
    charge = comparator.switch_charge(model.cox(corner), corner["vdd"], vcm)
    return {
        "gain": gain,
        "bandwidth_hz": bandwidth,
        "noise_v": noise,
        "stage_noise_v": math.sqrt(first),
        "thermal_density": density,
        "flicker_terms": terms,
        "current_a": values["current"],
        "switch_offset_v": charge / values["c_az"] / gain,
        "tail_headroom_v": source - TAIL_HEADROOM_V,
        "pair_headroom_v": output - source - saturation - DRAIN_MARGIN_V,
        "gm_id_input": pair["gm"] / side,
        "gm_id_load": load["gm"] / diode,
        "load_ff": load_f * 1e15,
        "output_v": output,
    }


def pair_body(model, corner, w, l, current):
    """Source-to-body voltage (V) of an input finger whose gate is at VCM: its tail sits VGS below, and VGS rises
    with VSB, so the two are read in turn BODY_PASSES times."""
    vsb = 0.0
    for _ in range(BODY_PASSES):
        finger = model.devices(corner, [("nfet", w, l, current, vsb)])[0]
        vsb = max(corner["vdd"] / 2 - finger["vgs"], 0.0)
    return vsb


def flicker_terms(model, corner, lengths, values, side, diode, cross_units, pair, load, cross):
    """Each device group's 1/f law referred to the differential input: (coefficient, exponent)."""
    input_law = model.flicker(corner, "nfet", values["w_in"], lengths["input"], side / 2)
    diode_law = model.flicker(corner, "pfet", values["w_load"], lengths["load"], diode / DIODE_UNITS)
    cross_law = model.flicker(corner, "pfet", values["w_load"], lengths["load"], (side - diode) / cross_units)

    # two fingers a side halve a finger's law and two sides double it; a load unit's drain noise is divided by
    # the side's transconductance
    terms = [input_law]
    for (coefficient, exponent), group, units in ((diode_law, load, DIODE_UNITS), (cross_law, cross, cross_units)):
        unit_gm = group["gm"] / units
        terms.append((2 * units * unit_gm ** 2 * coefficient / pair["gm"] ** 2, exponent))
    return terms


def next_input(model, corner, lengths, values, gain):
    """Capacitance (F) of one input of the following preamplifier, its gate-drain part times the gain."""
    current = values["current"] / 4
    vsb = pair_body(model, corner, values["w_in"], lengths["input"], current)
    finger = model.devices(corner, [("nfet", values["w_in"], lengths["input"], current, vsb)])[0]
    return 2 * (finger["cgg"] + finger["cgd"] * gain)


def tail_width(model, corner, current):
    return max(W_MIN, model.width_at(corner, "nfet", TAIL["l"], TAIL["gm_id"], current / 2))


def area(lengths, values, tail_w, mim_ff_um2):
    """Gate area of the quad, its two dummies, the loads and the tail, and both AZ capacitors (um2)."""
    units = DIODE_UNITS * (1 + CROSS)
    gates = (6 * values["w_in"] * lengths["input"] + 2 * units * values["w_load"] * lengths["load"]
             + 2 * tail_w * TAIL["l"])
    return gates + 2 * values["c_az"] * 1e15 / mim_ff_um2


def worst(results, key, sense="min"):
    """The corner where key is least (sense min) or greatest (max)."""
    if not results:
        raise OptimiseError(f"no corners to pick the worst {key} from")
    pick = min if sense == "min" else max
    return pick(results, key=lambda entry: entry[key])


def holds(slack):
    return bool(min(slack) >= FEASIBLE)


def least(tried):
    """The feasible search of least area, or None."""
    feasible = [entry for entry in tried if entry["feasible"]]
    return min(feasible, key=lambda entry: entry["area_um2"]) if feasible else None


def snapped(model, corners, best):
    """Sizes on the kit's grid, widths rounded up, in the groups of dolcap.preamp."""
    # a width within 0.05 nm above a grid point is taken as on it, so a bound of 0.42 um stays 0.42
    def up(value):
        return round(math.ceil(value / GRID - 0.01) * GRID, 3)

    values, lengths = best["values"], best["lengths"]
    typical = [corner for corner in corners if corner["name"] == "tt"][0]
    sizes = {
        "input": {"w": up(values["w_in"]), "l": lengths["input"]},
        "load": {"w": up(values["w_load"]), "l": lengths["load"]},
        "tail": {"w": up(tail_width(model, typical, values["current"])), "l": TAIL["l"]},
    }

    # rounding up can carry the tail into the next bin, so it is read again at its drawn width
    drawn = tail_gm_id(model, typical, sizes["tail"]["w"], values["current"])
    if drawn < TAIL["gm_id"] * (1 - 1e-6):
        raise OptimiseError(f"tail nfet: W = {sizes['tail']['w']:g} um reads a gm/ID of {drawn:.4g} /V at tt, "
                            f"under its {TAIL['gm_id']:g} /V")
    return sizes


def tail_gm_id(model, corner, w, current):
    return model.device(corner, "nfet", w, TAIL["l"], current / 2)["gm"] / (current / 2)


def report(model, corners, lengths, values, network=None):
    """One stage's figures at every corner and the worst corner of each."""
    per_corner = [{"corner": corner["name"], **{key: float(value) for key, value in
                                                stage(model, corner, lengths, values, network).items()
                                                if key != "flicker_terms"}}
                  for corner in corners]
    return {
        "corners": per_corner,
        "worst": {"gain": worst(per_corner, "gain")["corner"], "bandwidth_hz": worst(per_corner, "bandwidth_hz")["corner"],
                  "noise_v": worst(per_corner, "noise_v", "max")["corner"]},
    }


def binding(per_corner):
    """Each constraint within BINDING of its budget at its worst corner, the least margin first."""
    least = {}
    for entry in per_corner:
        for name, value in entry["margins"].items():
            if name not in least or value < least[name][1]:
                least[name] = (entry["corner"], float(value))
    bound = sorted(((name, corner, value) for name, (corner, value) in least.items() if value < BINDING),
                   key=lambda item: item[2])
    return [{"constraint": name, "corner": corner, "margin": value} for name, corner, value in bound]


class TableModel:
    """Device figures interpolated from the gm/ID tables at a given current: by ID/W along each curve (gm and
    gds in log), then in 1/W between the two tables of the device's own model bin around its width.

    A finger is read only where it was swept. A width outside the searched widths, a width whose bin has
    no table on one side of it, a length without a table, or a current density beyond the ends of a curve
    is refused, because the models are binned by width and length, so a table of another bin is no
    stand-in. spans holds each device's bins ({kind: [(narrowest, widest)]}), read from the models if None.
    """

    LOGARITHMIC = ("gm_s_um", "gds_s_um")
    LINEAR = ("cgg_f_um", "cgd_f_um", "vgs_v")

    def __init__(self, tables, spans=None, flicker_table=None):
        self.flicker_table = flicker_table
        self.curves = {}
        for key, rows in tables.items():
            kind, width = key if isinstance(key, tuple) else (key, gmid.W_REF)
            for row in rows:
                self.curves.setdefault((kind, row["corner"], row["l_um"], float(width), float(row.get("vsb_v", 0.0))),
                                       []).append(row)
        self.swept_widths, self.swept_bodies = {}, {}
        for kind, name, l, width, vsb in sorted(self.curves):
            if vsb == 0:
                self.swept_widths.setdefault((kind, name, l), []).append(width)
            self.swept_bodies.setdefault((kind, name, l, width), []).append(vsb)
        kinds = sorted({kind for kind, *_ in self.curves})
        self.spans = spans if spans is not None else {kind: gmid.bins(kind) for kind in kinds}
        for key, rows in self.curves.items():
            rows.sort(key=lambda row: row["vgs_v"])
            current = np.array([row["id_a_um"] for row in rows])

            # above the subthreshold floor, where the current rises with every step
            start = int(np.argmax(current > current.max() * 1e-9))
            kept = rows[start:]
            self.curves[key] = {
                "log_id": np.log([row["id_a_um"] for row in kept]),
                **{name: np.log(np.maximum([row[name] for row in kept], 1e-300)) for name in self.LOGARITHMIC},
                **{name: np.array([row[name] for row in kept]) for name in self.LINEAR},
            }

    def widths(self, corner, kind, l):
        found = self.swept_widths.get((kind, corner["name"], float(l)), [])
        if not found:
            lengths = sorted({length for each, name, length, *_ in self.curves
                              if each == kind and name == corner["name"]})
            swept = ", ".join(f"{length:g}" for length in lengths) or "none"
            raise OptimiseError(f"gm/ID table: no {kind} L = {l:g} um at corner {corner['name']} "
                                f"(swept L: {swept} um)")
        return found

    def curve(self, corner, kind, l, width=gmid.W_REF):
        if float(width) not in self.widths(corner, kind, l):
            raise OptimiseError(f"gm/ID table: no {kind} W = {width:g} um table at L = {l:g} um, {corner['name']}")
        return self.curves[(kind, corner["name"], float(l), float(width), 0.0)]

    def bodies(self, corner, kind, l, width):
        """Source-to-body voltages swept for a table."""
        return self.swept_bodies.get((kind, corner["name"], float(l), float(width)), [])

    def per_width(self, corner, kind, l, width, density, drawn=None, vsb=0.0):
        curve = self.curves[(kind, corner["name"], float(l), width, vsb)]
        level = math.log(density) if density > 0 else -math.inf
        if not curve["log_id"][0] <= level <= curve["log_id"][-1]:
            raise OptimiseError(f"{kind} W = {drawn or width:g} um L = {l:g} um at {corner['name']}: ID/W "
                                f"{density:.3g} A/um is outside the table's {math.exp(curve['log_id'][0]):.3g} to "
                                f"{math.exp(curve['log_id'][-1]):.3g} A/um (W = {width:g} um)")
        figures = {name: float(np.interp(level, curve["log_id"], curve[name])) for name in self.LINEAR}
        figures.update({name: math.exp(np.interp(level, curve["log_id"], curve[name])) for name in self.LOGARITHMIC})
        return figures

    def span(self, kind, w):
        """The model bin of a finger, or a refusal where it lies outside the searched widths."""
        spans = self.spans.get(kind)
        found = gmid.bin_of(w, spans) if spans else None
        if found is None:
            low, high = (spans[0][0], spans[-1][1]) if spans else (W_MIN, W_MAX)
            raise OptimiseError(f"{kind} W = {w:g} um: width outside the searched {low:g} to {high:g} um")
        return found

    def bracket(self, corner, kind, w, l):
        """The two tables of the finger's own bin on either side of it (one, where it sits on a table)."""
        span = self.span(kind, w)
        first = span == self.spans[kind][0]
        own = [width for width in self.widths(corner, kind, l) if gmid.in_bin(width, span, first)]
        below = [width for width in own if width <= w * (1 + 1e-9)]
        above = [width for width in own if width >= w * (1 - 1e-9)]
        if not below or not above:
            side = "below" if not below else "above"
            raise OptimiseError(f"{kind} W = {w:g} um L = {l:g} um at {corner['name']}: no table of its model bin "
                                f"({span[0]:g} to {span[1]:g} um) {side} it, and a table of another bin is no stand-in")
        return max(below), min(above)

    def blend(self, below, above, share):
        figures = {name: below[name] + share * (above[name] - below[name]) for name in self.LINEAR}
        figures.update({name: below[name] * (above[name] / below[name]) ** share for name in self.LOGARITHMIC})
        return figures

    def at_width(self, corner, kind, w, l, density, vsb):
        low, high = self.bracket(corner, kind, w, l)
        below = self.per_width(corner, kind, l, low, density, w, vsb)
        if high == low:
            return below
        above = self.per_width(corner, kind, l, high, density, w, vsb)
        return self.blend(below, above, (1 / w - 1 / low) / (1 / high - 1 / low))

    def device(self, corner, kind, w, l, current, vsb=0.0):
        """A finger's figures at its current, between the tables of its bin in 1/W and between the swept
        source-to-body voltages in VSB."""
        density = current / w
        if vsb == 0:
            figures = self.at_width(corner, kind, w, l, density, 0.0)
        else:
            swept = self.bodies(corner, kind, l, self.bracket(corner, kind, w, l)[0])
            below = [value for value in swept if value <= vsb]
            above = [value for value in swept if value >= vsb]
            if not below or not above:
                raise OptimiseError(f"{kind} W = {w:g} um L = {l:g} um at {corner['name']}: VSB {vsb:.3g} V is "
                                    f"outside the swept {swept[0]:g} to {swept[-1]:g} V")
            low, high = max(below), min(above)
            figures = self.at_width(corner, kind, w, l, density, low)
            if high != low:
                figures = self.blend(figures, self.at_width(corner, kind, w, l, density, high),
                                     (vsb - low) / (high - low))
        return {"gm": figures["gm_s_um"] * w, "gds": figures["gds_s_um"] * w, "cgg": figures["cgg_f_um"] * w,
                "cgd": figures["cgd_f_um"] * w, "vgs": figures["vgs_v"]}

    def devices(self, corner, requests):
        """Figures of each (kind, w, l, current) or (kind, w, l, current, vsb)."""
        return [self.device(corner, *request) for request in requests]

    def flicker(self, corner, kind, w, l, current):
        """The finger's gate-referred 1/f law (coefficient, exponent) from the flicker table."""
        if self.flicker_table is None:
            raise OptimiseError("no flicker table read")
        try:
            return flicker.coefficient(self.flicker_table, self.spans, corner, kind, w, l, current)
        except TableError as error:
            raise OptimiseError(str(error)) from None

    def cox(self, corner):
        """Gate capacitance per um2 of the nfet in strong inversion, from the longest curve."""
        longest = max(l for kind, name, l in self.swept_widths if kind == "nfet" and name == corner["name"])
        return float(self.curve(corner, "nfet", longest)["cgg_f_um"][-1] / longest)

    def width_at(self, corner, kind, l, gm_id, current):
        """Narrowest finger on the searched widths whose gm/ID at this current, read at its own width, reaches
        gm_id, to a tenth of the grid."""
        def ratio(w):
            try:
                return self.device(corner, kind, w, l, current)["gm"] / current
            except OptimiseError:
                # a density past the strong end of a curve is far below any gm/ID target
                curve = self.curves[(kind, corner["name"], float(l), self.bracket(corner, kind, w, l)[0], 0.0)]
                if math.log(current / w) > curve["log_id"][-1]:
                    return -math.inf
                raise

        found = narrowest(self.spans[kind], lambda w: ratio(w) >= gm_id, GRID / 10)
        if found is None:
            raise OptimiseError(f"{kind} L = {l:g} um at {corner['name']}: gm/ID stays under {gm_id:g} /V at "
                                f"{current:.3g} A up to W = {self.spans[kind][-1][1]:g} um")
        return found


def narrowest(spans, reaches, resolution):
    """Narrowest width on the bins spans at which reaches(width) holds, or None: bin by bin from the narrowest,
    so that a figure stepping down at an edge cannot hide a narrower finger, then a bisection in log W to
    resolution inside the first bin whose top reaches. A bin but the first starts one grid step above its
    bottom edge, which belongs to the bin below."""
    for index, (bottom, top) in enumerate(spans):
        low = bottom if index == 0 else round(bottom + GRID, 6)
        if not reaches(top):
            continue
        if reaches(low):
            return low
        high = top
        while high - low > resolution:
            middle = math.sqrt(low * high)
            low, high = (middle, high) if not reaches(middle) else (low, middle)
        return high
    return None


def az_width(law, c_az):
    """Side of a square MIM (um, on the grid, rounded up) whose capacitance is at least c_az (F)."""
    side = math.sqrt(c_az * 1e15 / law.area_ff_um2) - law.edge_um
    return round(math.ceil(max(side, 0.0) / GRID - 1e-9) * GRID, 3)


def section(model, corners, chosen, law, wiring=None, low_hz=LOW_HZ):
    """The preamplifier's section of sizing.json at the chain's minimum: sizes on the grid and each stage's
    figures.

    wiring holds the output wiring read from the extracted sar_preamp (parasitics.json), which then
    replaces the estimate. The design keeps the AZ capacitor's bottom-plate share; the prediction
    is made for the bench's network, whose kit MIM capacitor has none.
    """
    wire = wiring["out_ff"] if wiring else WIRE_FF
    design = {"wire_ff": wire, "az_bottom": AZ_BOTTOM, "low_hz": low_hz}
    bench = {"wire_ff": wire, "az_bottom": 0.0, "low_hz": low_hz}
    sizes = snapped(model, corners, chosen)
    side = az_width(law, chosen["values"]["c_az"])
    drawn = {"w_in": sizes["input"]["w"], "w_load": sizes["load"]["w"], "current": chosen["values"]["current"],
             "c_az": law.capacitance_ff(side) * 1e-15}
    lengths = {"input": sizes["input"]["l"], "load": sizes["load"]["l"]}
    return {
        "topology": "nfet pair as a common-centroid quad between dummies, each output loaded by three diode pfet "
                    "units and two cross-coupled units, two tail nfets on BIAS; output offset storage on AZ "
                    "capacitors",
        "sizes": sizes,
        "cross_ratio": CROSS,
        "diode_units": DIODE_UNITS,
        "tail_current_a": drawn["current"],
        "tail_gm_id": {"target": TAIL["gm_id"], **{corner["name"]: tail_gm_id(model, corner, sizes["tail"]["w"],
                                                                                drawn["current"]) for corner in corners}},
        "bias_reference_a": drawn["current"] / 2,
        "az": {"c_ff": drawn["c_az"] * 1e15, "w_um": side, "l_um": side,
               "minimum_ff": chosen["values"]["c_az"] * 1e15},
        "area_um2": area(lengths, drawn, sizes["tail"]["w"], law.area_ff_um2),
        "network": {"design": design, "bench": bench,
                    "wiring": "extracted sar_preamp" if wiring else "estimate, no extraction read yet"},
        "designed": report(model, corners, lengths, drawn, design),
        "predicted": report(model, corners, lengths, drawn, bench),
    }
