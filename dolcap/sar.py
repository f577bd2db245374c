import hashlib
import math
import os
import pathlib

from dolcap import (capdac, chainsizing, comparatorcell, comparatorchain, extracted, gmid, kit, latch, preamp,
                    switches, switchtables)
from dolcap.sizingfile import PARASITICS_VERSION, VERSION, SizingError, read_parasitics, rounded
from dolcap.unitcell import GRID_UM, UnitCell, snap
from dolcap.write import (comparatorlayout, corelayout, devices, latchlayout, magic, preamplayout, switchlayout,
                          xschem)

CELL = "sar_dac"
PORTS = ["X", "Y"] + [f"D{index}" for index in range(11, -1, -1)] + ["VSS"]

SPECIFICATION = {
    "bits": 12,
    "vref_v": 3.3,
    "fs_hz": 2000.0,
    "temp_c": 27.0,
    "yield_target": 0.94,
    "samples": 4000,
    "seed": 1,
}
ARRAY = {"bits": list(capdac.BITS), "bridge_units": 1, "sub_dummy": False}
LAYOUT = {"columns": 9, "rows": 7, "dummy_um": 2.0}
PARASITICS = "designs/sar_core/parasitics.json"
# the bridge trim reads the assembled core, whose extraction holds the DAC with every wiring of the top cell
EXTRACTED = "build/extracted/sar_core.spice"
EXTRACTOR = "signoff extract signoff/sar_core.toml sar_core"
EXTRACTED_SWITCHES = "build/extracted/sar_switches.spice"
EXTRACTED_PREAMP = "build/extracted/sar_preamp.spice"
EXTRACTED_COMPARATOR = "build/extracted/sar_comparator.spice"


def source(fact, root):
    path = os.path.relpath(fact.path, root)
    return {"value": fact.value, "unit": fact.unit, "source": f"$PDK_ROOT/{path}:{fact.line}"}


def array_area(w, rules):
    plan = magic.plan_dac({"unit": {"w_um": w}, "bridge": {"w_um": w, "l_um": w}, "layout": LAYOUT, "array": ARRAY},
                          rules)
    x0, y0, x1, y1 = plan.boundary
    return x1 - x0, y1 - y0


def predict(law, w, facts, spec):
    cell = UnitCell.from_rules(w, facts.rules)
    dac = capdac.make_dac(law, cell, facts.m4_m3_overlap.value)
    passing, worst = dac.yield_mc(spec["samples"], spec["seed"])
    sigmas = dac.carry_sigmas()
    total, from_vrefp, from_vcm = capdac.conversion_energy(dac, spec["vref_v"])
    sampling = dac.sampling_capacitance_ff()
    noise = capdac.ktc_noise_uv(sampling, spec["temp_c"] + 273.15)
    full_scale = dac.nominal_weights().sum() * spec["vref_v"] * 1e6
    width, height = array_area(w, facts.rules)
    return cell, dac, {
        "dnl_yield": passing,
        "dnl_sigma_lsb": sigmas,
        "worst_carry": capdac.worst_carry(sigmas)[0],
        "dnl_sigma_main_carry_lsb": sigmas["D11"],
        "dnl_sigma_main_carry_hand_lsb": 64 * math.sqrt(63) * dac.sigma_unit * dac.mim_ff / dac.unit_ff,
        "dnl_sigma_main_carry_mc_lsb": float(dac.main_carry_mc(spec["samples"], spec["seed"]).std()),
        "sampling_capacitance_ff": sampling,
        "ktc_noise_uv": noise,
        "ktc_noise_lsb": noise / (full_scale / 4096),
        "dac_energy_pj": total * 1e12,
        "dac_energy_vrefp_pj": from_vrefp * 1e12,
        "dac_energy_vcm_pj": from_vcm * 1e12,
        "dac_power_nw": total * spec["fs_hz"] * 1e9,
        "array_width_um": width,
        "array_height_um": height,
        "array_area_um2": width * height,
    }


def predict_extracted(dac, figures, spec, bridge_ff):
    """The unit's mismatch on the array as extracted, with the whole X-to-Y capacitance set to bridge_ff."""
    drawn = capdac.Dac.from_parasitics({**figures, "c_xy_ff": bridge_ff}, dac.mim_ff, dac.sigma_unit)
    weight = drawn.nominal_weights()
    carries = dict(zip(capdac.NAMES, map(float, capdac.carry_dnl(weight))))
    sigmas = drawn.carry_sigmas()
    main = {name: carries[name] for name in capdac.MAIN_BITS}
    return {
        "c_xy_ff": bridge_ff,
        "sub_dac_weight": float(weight[6:].sum() / weight[:6].sum()),
        "main_carry_dnl_lsb": carries["D11"],
        "carry_dnl_lsb": carries,
        "worst_main_carry": capdac.worst_dnl(main)[0],
        "dnl_sigma_main_carry_lsb": sigmas["D11"],
        "dnl_sigma_main_carry_mc_lsb": float(drawn.main_carry_mc(spec["samples"], spec["seed"]).std()),
        "dnl_yield": drawn.yield_mc(spec["samples"], spec["seed"])[0],
    }


def bridge_slope(law, cell, overlap_af_um2):
    """fF a um of bridge width at the unit's length: the MIM and Magic's overlap of the wider plate."""
    x0, y0, x1, y1 = cell.plate
    return law.area_ff_um2 * (cell.w + law.edge_um) + overlap_af_um2 * 1e-3 * (y1 - y0)


def trimmed_width(figures, slope, units=63):
    """Bridge width that makes the whole X-to-Y capacitance (sub array to Y + Cp_Y) / units.

    figures hold the extraction at the drawn bridge width; the width is moved along the slope.
    Returns the exact width and the target capacitance.
    """
    target = (figures["sub_sum_ff"] + figures["cp_y_ff"]) / units
    drawn = figures["drawn"]["bridge"]["w_um"]
    return drawn + (target - figures["c_xy_ff"]) / slope, target


def scaled(figures, factor, unit_w):
    """The extraction moved to another unit: every capacitance scaled, the bridge's extra width kept."""
    drawn = figures["drawn"]
    bits = {name: {**bit, "capacitance_ff": bit["capacitance_ff"] * factor} for name, bit in figures["bits"].items()}
    extra = drawn["bridge"]["w_um"] - drawn["unit"]["w_um"]
    return {**figures, "bits": bits, **{key: figures[key] * factor for key in ("c_xy_ff", "cp_x_ff", "cp_y_ff",
                                                                            "sub_sum_ff")},
            "drawn": {"unit": {"w_um": unit_w, "l_um": unit_w}, "bridge": {"w_um": unit_w + extra, "l_um": unit_w}}}


def trim(law, facts, w, figures, spec):
    """Bridge trimmed against the extraction; the unit grows while the trimmed yield misses the target.

    The drawn width stands while the trim lies within one grid step of it, so that a design that
    is sized, drawn and extracted again keeps its width.
    """
    overlap = facts.m4_m3_overlap.value
    units = sum(ARRAY["bits"])
    drawn_unit = figures["drawn"]["unit"]["w_um"]
    drawn_cu = capdac.unit_ff(law, UnitCell.from_rules(drawn_unit, facts.rules), overlap)[0]
    while True:
        cell = UnitCell.from_rules(w, facts.rules)
        dac = capdac.make_dac(law, cell, overlap)
        here = figures if abs(w - drawn_unit) < 1e-9 else scaled(figures, dac.unit_ff / drawn_cu, w)
        slope = bridge_slope(law, cell, overlap)
        exact, target = trimmed_width(here, slope, units)
        drawn = here["drawn"]["bridge"]["w_um"]
        width = snap(exact)
        if abs(width - drawn) <= GRID_UM + 1e-9:
            width = drawn
        untrimmed = predict_extracted(dac, here, spec, here["c_xy_ff"] - slope * (drawn - w))
        trimmed = predict_extracted(dac, here, spec, here["c_xy_ff"] + slope * (width - drawn))
        if trimmed["dnl_yield"] >= spec["yield_target"]:
            break
        w = snap(w + GRID_UM)
        if w > 40.0:
            raise SizingError("no unit up to 40 um reaches the DNL yield target with the extracted parasitics")
    bridge = {
        "w_um": width,
        "l_um": w,
        "exact_w_um": exact,
        "trim_steps": round((width - w) / GRID_UM),
        "target_c_xy_ff": target,
        "slope_ff_um": slope,
        "drawn_w_um": drawn,
    }
    return w, bridge, {"untrimmed": untrimmed, "trimmed": trimmed}


def parasitics(extracted_path=EXTRACTED, cell=corelayout.CELL, facts=None, switches_path=EXTRACTED_SWITCHES,
               preamp_path=EXTRACTED_PREAMP, comparator_path=EXTRACTED_COMPARATOR):
    """Figures of the plate nodes read from signoff's extraction of the cell, the off capacitance of
    the extracted sar_switches with the part of it that is wiring, and the output wiring of the
    extracted sar_preamp, where extracted."""
    facts = facts or kit.load()
    figures = extracted.parasitics(extracted.Extraction(extracted_path, capdac.combined_law(facts)))
    digest = hashlib.sha256(pathlib.Path(extracted_path).read_bytes()).hexdigest()[:12]
    result = {
        "generator": "dolcap parasitics sar",
        "version": PARASITICS_VERSION,
        "cell": cell,
        "extraction": {"netlist": str(extracted_path), "made_by": EXTRACTOR, "sha256": digest},
        **figures,
    }
    if switches_path and pathlib.Path(switches_path).is_file():
        digest = hashlib.sha256(pathlib.Path(switches_path).read_bytes()).hexdigest()[:12]
        result["switches"] = {"netlist": str(switches_path), "sha256": digest, "bench": "benches/sar_core/offcap.sp",
                              **switches.off_capacitance(switches_path), **switches.off_wiring(switches_path)}
    if preamp_path and pathlib.Path(preamp_path).is_file():
        digest = hashlib.sha256(pathlib.Path(preamp_path).read_bytes()).hexdigest()[:12]
        result["preamp"] = {"netlist": str(preamp_path), "sha256": digest, **preamp.wiring(preamp_path)}
    if comparator_path and pathlib.Path(comparator_path).is_file():
        digest = hashlib.sha256(pathlib.Path(comparator_path).read_bytes()).hexdigest()[:12]
        result["comparator"] = {"netlist": str(comparator_path), "sha256": digest,
                                **comparatorchain.wiring(comparator_path)}
    return rounded(result, digits=9)


def size(facts=None, parasitics_path=PARASITICS):
    facts = facts or kit.load()
    spec = SPECIFICATION
    overlap = facts.m4_m3_overlap.value
    law = capdac.combined_law(facts)
    w = capdac.smallest_unit(law, facts.rules, overlap, spec["yield_target"], spec["samples"], spec["seed"])
    bridge, drawn = {"w_um": w, "l_um": w}, None
    figures = None
    if parasitics_path and pathlib.Path(parasitics_path).exists():
        bare = read_parasitics(parasitics_path)
        figures = switches.with_switches(bare)
        w, bridge, predictions = trim(law, facts, w, figures, spec)
        drawn = {"parasitics": str(parasitics_path), "extraction": figures.get("extraction"),
                 "drawn": figures["drawn"], **predictions}
    cell, dac, predicted = predict(law, w, facts, spec)
    below = snap(w - GRID_UM)
    below_dac = capdac.make_dac(law, UnitCell.from_rules(below, facts.rules), overlap)
    predicted["dnl_yield_one_step_below"] = below_dac.yield_mc(spec["samples"], spec["seed"])[0]

    # the other model set's law, for the caveat only
    other = capdac.ngspice_law(facts)
    other_w = capdac.smallest_unit(other, facts.rules, overlap, spec["yield_target"], spec["samples"], spec["seed"],
                                   low=w)
    _, other_dac, other_predicted = predict(other, other_w, facts, spec)
    at_unit = capdac.make_dac(other, cell, overlap).yield_mc(spec["samples"], spec["seed"])[0]


    root = facts.pdk_root
    sizing = {
        "generator": "dolcap size sar",
        "version": VERSION,
        "kit": {
            "name": facts.kit,
            "mim_ca": source(facts.mim_ca, root),
            "mim_dw": source(facts.mim_dw, root),
            "mim_mm": source(facts.mim_mm, root),
            "mismatch_factor": source(facts.mismatch_factor, root),
            "m4_m3_overlap": source(facts.m4_m3_overlap, root),
            "rules": {name: source(fact, root) for name, fact in sorted(facts.rules.items())},
        },
        "specification": spec,
        "array": ARRAY,
        "layout": LAYOUT,
        "unit": {
            "w_um": w,
            "l_um": w,
            "mim_ff": dac.mim_ff,
            "overlap_ff": dac.unit_ff - dac.mim_ff,
            "cu_pred_ff": dac.unit_ff,
            "sigma_pct": dac.sigma_unit * 100,
            "pitch_x_um": cell.pitch_x,
            "pitch_y_um": cell.pitch_y,
            "plate_area_um2": cell.plate_area,
        },
        "bridge": bridge,
        "predicted": predicted,
        "ngspice_law_caveat": {
            "mismatch": source(facts.ngspice_mm, root),
            "edge": source(facts.ngspice_dw, root),
            "perimeter": source(facts.ngspice_cperim, root),
            "dnl_yield_at_unit": at_unit,
            "w_um": other_w,
            "cu_ff": other_dac.unit_ff,
            "dac_power_nw": other_predicted["dac_power_nw"],
            "array_area_um2": other_predicted["array_area_um2"],
        },
    }
    if drawn:
        sizing["predicted_extracted"] = drawn
    if figures:
        corners = switchtables.corners()
        sizing["switches"] = switches.size(figures, switchtables.read_leakage(), switchtables.read_resistance(),
                                           corners)
        tables = gmid.read_all()
        sizing["preamp"], sizing["latch"], sizing["comparator"] = chainsizing.size(
            tables, corners, sizing["switches"]["timing"], predicted["dac_power_nw"],
            sizing["switches"]["predicted"]["ktc_uv"], law, {key: figures.get(key) for key in ("preamp", "comparator")})
    return rounded(sizing)


def draw(sizing, folder, facts=None, command="dolcap draw sar"):
    facts = facts or kit.load()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    w = sizing["unit"]["w_um"]
    bridge = (sizing["bridge"]["w_um"], sizing["bridge"]["l_um"])
    written = xschem.write_dac(folder, CELL, xschem.dac_instances(), w, w, PORTS, command, {"CB": bridge})
    plan = magic.plan_dac(sizing, facts.rules)
    script = folder / f"{CELL}.tcl"
    script.write_text(magic.tcl(plan, command))
    written.append(script)

    # the switches sit under the DAC with their bit-line pins at its pitch
    sizes = sizing["switches"]["sizes"]
    parts = [(name, kind, drain, gate, source, body, w, l)
             for name, kind, _, drain, gate, source, body, w, l in switches.devices(sizes)]
    rules = devices.load_rules()
    written += xschem.write_transistors(folder, switches.CELL, parts, switches.PORTS, command)
    written.append(switchlayout.write(folder, sizes, switchlayout.dac_pins(plan), rules, command))

    # one preamplifier, used twice in the comparator
    sizes = sizing["preamp"]["sizes"]
    parts = [(name, kind, drain, gate, source, body, w, l)
             for name, kind, _, drain, gate, source, body, w, l in preamp.devices(sizes)]
    written += xschem.write_transistors(folder, preamp.CELL, parts, preamp.PORTS, command)
    written.append(preamplayout.write(folder, sizes, rules, command))

    # the comparator's latch
    sizes = sizing["latch"]["sizes"]
    parts = [(name, kind, drain, gate, source, body, w, l)
             for name, kind, _, drain, gate, source, body, w, l in latch.devices(sizes)]
    written += xschem.write_transistors(folder, latch.CELL, parts, latch.PORTS, command)
    written.append(latchlayout.write(folder, sizes, rules, command))

    # the comparator places the preamplifier twice and the latch
    sizes = sizing["comparator"]["sizes"]
    parts = [(name, kind, drain, gate, source, body, w, l)
             for name, kind, _, drain, gate, source, body, w, l in comparatorcell.devices(sizes)]
    capacitors = comparatorcell.capacitors(sizing["preamp"]["az"])
    written += xschem.write_hierarchy(folder, comparatorcell.CELL, parts, capacitors, comparatorcell.cells_placed(),
                                      comparatorcell.PORTS, command, {preamp.CELL: preamp.PORTS, latch.CELL: latch.PORTS})
    written.append(comparatorlayout.write(folder, sizing, {**facts.rules, **rules}, command))

    # the core: the DAC, the switches under it and the comparator under both
    dac_nets = ["X", "Y", *switches.BITS, "VSS"]
    switch_nets = ["X", "Y", *switches.BITS, "XC", "VIN", "VCM", "VREFP", "VREFN", "SAMP", "RST", "CONV",
                   *switches.CONTROLS, "VDD", "VSS"]
    comparator_nets = ["XC", "VCM", "IBIAS", "AZ1", "AZ2", "CONV", "LATCH", "COMP", "VDD", "VSS"]
    placed = [("XDAC", CELL, dac_nets), ("XSW", switches.CELL, switch_nets),
              ("XCOMP", comparatorcell.CELL, comparator_nets)]
    written += xschem.write_hierarchy(folder, corelayout.CELL, [], [], placed, corelayout.PORTS, command,
                                      {CELL: PORTS, switches.CELL: switches.PORTS,
                                       comparatorcell.CELL: comparatorcell.PORTS})
    written.append(corelayout.write(folder, sizing, rules, facts, command))
    return written


def settle(size_pass, rebuild, passes=3):
    """Sizes, then draws and extracts again, until the bridge width stays within one grid step.

    size_pass() sizes from the current parasitics and returns the bridge width it wrote; rebuild()
    draws the views, extracts them and reads the parasitics again. Returns the widths of the passes.
    """
    widths = []
    for _ in range(passes):
        widths.append(size_pass())
        if len(widths) > 1 and abs(widths[-1] - widths[-2]) <= GRID_UM + 1e-9:
            return widths
        rebuild()
    raise SizingError("bridge trim does not settle: widths " + ", ".join(f"{width:.3f}" for width in widths) + " um")
