import math
import pathlib

from dolcap import sequencer, switchtables
from dolcap.datasheet.common import (DatasheetError, digest, entries, named_signoff, named_sizing, numbers, paragraph,
                                     read_limits, read_log, read_report, read_sizing, report_figure, spec_bound,
                                     spec_items, table, value)

FIGURE = "doc/figures/sar_core.png"
GDS = "build/gds/sar_core.gds"
POWER = ("vdd_uw", "vrefp_uw", "vrefn_uw", "vcm_uw", "analog_uw", "power_ratio", "code", "ideal_code", "code_error")
PINS = {
    "VDD": ("supply", "3.3 V"),
    "VSS": ("supply", "ground, and the substrate and guard rings"),
    "VREFP": ("input", "top reference of the range, at VDD"),
    "VREFN": ("input", "bottom reference of the range, at VSS"),
    "VCM": ("input", "VREFP / 2: the comparator's reference and the level that RST puts on X and Y"),
    "VIN": ("input", "the input, sampled onto X while SAMP is high"),
    "IBIAS": ("input", "the comparator's bias current, 109.67 nA at tt"),
    "RST": ("input", "high puts X and Y at VCM"),
    "SAMP": ("input", "high joins VIN to X"),
    "AZ1": ("input", "high holds preamp 2's inputs at VCM"),
    "AZ2": ("input", "high holds the latch's inputs at VCM"),
    "CONV": ("input", "high joins X to the comparator's input through the isolation gate"),
    "LATCH": ("input", "high fires the latch"),
    "B11..B0": ("input", "bit lines: low puts VREFP on the bottom plates of a bit, high VREFN"),
    "COMP": ("output", "the comparator's decision, high for X above VCM"),
}
# layer, datatype and colour of the layers in the floor plan picture
LAYERS = ((64, 20, 0xc0c0c0), (65, 20, 0x00a000), (66, 20, 0xd00000), (68, 20, 0x4060ff), (69, 20, 0xff60c0),
          (70, 20, 0x00c0c0), (71, 20, 0xffa000), (89, 44, 0x8000ff))


def plot(gds=GDS, path=FIGURE):
    """The drawn sar_core, every level of its hierarchy, a few layers in colour."""
    import klayout.lay as lay

    gds, path = pathlib.Path(gds), pathlib.Path(path)
    if not gds.exists():
        raise DatasheetError(f"{gds}: file not found (run make views first)")
    path.parent.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 640, 880)
    return path


def read_power(path):
    """The power bench's figures at tt; the supplies must add to the whole."""
    printed = read_log(path, POWER)
    measured = {key: value(printed, key) for key in POWER}
    parts = sum(measured[key] for key in ("vdd_uw", "vrefp_uw", "vrefn_uw", "vcm_uw"))
    if not math.isclose(parts, measured["analog_uw"], rel_tol=1e-4):
        raise DatasheetError(f"{path}: the supplies add to {parts:.6g} uW, analog_uw is {measured['analog_uw']}")
    if measured["code"] - measured["ideal_code"] != measured["code_error"]:
        raise DatasheetError(f"{path}: code_error is not code - ideal_code")
    return measured


def core_section(sizing_path, report_path, runs="build/signoff/sar_core/spec", config="signoff/sar_core.toml",
                 gds=GDS, figure=FIGURE):
    sizing = read_sizing(sizing_path)
    report = read_report(report_path)
    limits = read_limits(config)
    power = entries(sizing.get("comparator"), ("power_tt",), f"{sizing_path}: comparator")[0]
    numbers(power, ("total_nw", "with_dac_nw", "limit_nw"), f"{sizing_path}: comparator.power_tt")
    dac_nw = sizing["predicted"]["dac_power_nw"]
    items = spec_items(report)
    for row in ("power", "core_power", "area", "kickback"):
        if row not in items:
            raise DatasheetError(f"{report_path}: no spec row {row}")
    measured = read_power(pathlib.Path(runs) / "power" / "tt" / "run.log")
    for row, key in (("power", "analog_uw"), ("core_power", "power_ratio")):
        reported = report_figure(report, report_path, f"spec.{row}")
        if not math.isclose(reported, measured[key], rel_tol=1e-5):
            raise DatasheetError(f"{report_path}: figure spec.{row} is {reported}, the power log {measured[key]}")
    area = report_figure(report, report_path, "sar_core.area_um2")

    # the kick at X, from the kick bench's post step at every corner
    corners = [corner["name"] for corner in switchtables.corners(switchtables.LIMITS)]
    kicks = {}
    for name in corners:
        posted = read_log(pathlib.Path(runs) / "kickback" / name / "post.log", ("dac_node_lsb", "dac_node_uv"))
        kicks[name] = {key: value(posted, key) for key in ("dac_node_lsb", "dac_node_uv")}
    worst_kick = max(corners, key=lambda name: kicks[name]["dac_node_lsb"])
    reported = report_figure(report, report_path, "spec.kickback")
    if not math.isclose(reported, kicks[worst_kick]["dac_node_lsb"], rel_tol=1e-5):
        raise DatasheetError(f"{report_path}: figure spec.kickback is {reported}, the logs' worst "
                             f"{kicks[worst_kick]['dac_node_lsb']}")
    try:
        phases = sequencer.phases(sizing)
    except sequencer.SequencerError as error:
        raise DatasheetError(str(error)) from None
    plot(gds, figure)
    run = named_signoff(report, "the drawn sar_core")
    cycle = phases["CYCLE"] / 1000

    return [
        "Assembled core",
        "--------------",
        "",
        paragraph("The top cell sar_core places sar_dac, sar_switches under it with the bit lines abutting, and sar_comparator "
                  "under both, mirrored so that its inputs face the switches' outputs. A channel of met3 tracks "
                  "between the two joins XC, CONV, VCM, VDD and VSS, and VSS reaches the DAC's guard ring west of "
                  "the cells. X and Y leave the DAC's met4 sheets on a met4 strap each, between the dummy "
                  "capacitors of its bottom row, to a via3 on the switches' met3 pin. X's strap and its jog pass "
                  "over the main bit lines' met2 buses, so a met3 plate on VSS, joined to the DAC's guard ring, "
                  "lies between them over every main bus east of the buses' exits. Unshielded, the strap couples "
                  "each main line to X by about the same few hundredths of a fF whatever the line's weight, and "
                  "a fF at X weighs 64 LSB over a unit's capacitance, about 1.6 LSB. Y's strap crosses the sub "
                  "buses bare, where a fF weighs 1/64 of that. X, Y, both outputs of each "
                  "preamplifier and the latch's inputs are labelled in the top cell. The channel also carries every "
                  "other port of sar_switches and sar_comparator on a met3 track to the nearer side edge, where it "
                  "is labelled, and LATCH and COMP leave on the bottom edge."),
        table(["port", "direction", "function"], [[name, *entry] for name, entry in PINS.items()]),
        f".. figure:: {pathlib.Path(figure).relative_to('doc')}",
        "",
        paragraph(f"The drawn sar_core, {area:.0f} um2 (from the top: sar_dac, sar_switches, the channel and "
                  "sar_comparator), drawn by ``dolcap datasheet sar`` from build/gds/sar_core.gds.", "   "),
        "Sequencer",
        "~~~~~~~~~",
        "",
        paragraph("rtl/sar_seq.v drives the core in the benches through XSPICE's d_cosim with Icarus Verilog. Its "
                  "phases come from sizing.json through build/rtl/sar_seq_phases.vh, which ``dolcap sequencer`` "
                  "writes in ``make views``. The bridges drive VDD and decide COMP at VDD / 2. In each bit cycle the "
                  "trial bit is set low (its plates on VREFP) at the start, LATCH rises at "
                  f"{phases['FIRE'] / 1000:g} us and falls at {phases['RELEASE'] / 1000:g} us, and COMP high at that "
                  "edge (X above VCM) sets the bit high at the start of the next cycle. B11..B0 in the output phase "
                  "are the output code, the complement of the bottom-plate pattern. The bit lines go back to the "
                  "sampling pattern (B11 low, the others high) halfway through the purge, while RST holds X and Y "
                  "at VCM."),
        table(["phase", "from (us)", "to (us)"], [
            ["purge, RST high", f"{phases['PURGE_START'] / 1000:g}", f"{phases['PURGE_END'] / 1000:g}"],
            ["sampling, SAMP high", f"{phases['SAMPLE_START'] / 1000:g}", f"{phases['SAMPLE_END'] / 1000:g}"],
            ["az1", f"{phases['AZ1_START'] / 1000:g}", f"{phases['AZ1_END'] / 1000:g}"],
            ["az2", f"{(phases['AZ2_START'] + phases['EDGE']) / 1000:g}", f"{phases['AZ2_END'] / 1000:g}"],
            [f"conversion, CONV high, 12 bit cycles of {cycle:g} us", f"{phases['CONV_START'] / 1000:g}",
             f"{phases['CONV_END'] / 1000:g}"],
            ["output", f"{phases['CONV_END'] / 1000:g}", f"{phases['PERIOD'] / 1000:g}"],
        ]),
        "Kick at X",
        "~~~~~~~~~",
        "",
        paragraph("The kick bench of sar_latch runs on the extracted sar_core (sar_latch, Kick) and also reads X, "
                  "the DAC's top plate, from just before LATCH rises to the end of the bit cycle; the figure is "
                  "its peak deviation, worst of the two decisions. The comparator's two preamplifiers stand "
                  "between the latch and XC, and XC reaches X through the isolation gate."),
        table(["corner", "kick at X (uV)", "kick at X (LSB)"],
              [[name, f"{kicks[name]['dac_node_uv']:.2f}", f"{kicks[name]['dac_node_lsb']:.4f}"] for name in corners]),
        paragraph(f"The worst is {kicks[worst_kick]['dac_node_lsb']:.4f} LSB at {worst_kick}, against the kickback "
                  f"row's {spec_bound(limits, config, 'kickback', 'max'):g} LSB. Run: {run}."),
        "Power and area",
        "~~~~~~~~~~~~~~",
        "",
        paragraph("benches/sar_core/power.sp runs one 500 us conversion of the extracted sar_core under the "
                  "sequencer at tt and averages V times I over VDD, VREFP, VREFN and VCM; IBIAS is drawn from VDD. "
                  f"The input is {measured['ideal_code']:.0f}.5 LSB, and the code it gives is printed beside the "
                  "ideal one; a difference of more than 4 LSB voids the run. The row core_power holds the "
                  "simulated power to the sizing's prediction within the locked 20 % of power_uw."),
        table(["figure", "predicted", "simulated", "limit", "unit"], [
            ["VDD, with IBIAS", "", f"{measured['vdd_uw']:.3f}", "", "uW"],
            ["VREFP", "", f"{measured['vrefp_uw']:.3f}", "", "uW"],
            ["VREFN", "", f"{measured['vrefn_uw']:.3f}", "", "uW"],
            ["VCM", "", f"{measured['vcm_uw']:.3f}", "", "uW"],
            ["analog power", f"{power['with_dac_nw'] / 1000:.3f}", f"{measured['analog_uw']:.3f}",
             f"at most {spec_bound(limits, config, 'power', 'max'):g}", "uW"],
            ["code for the input", f"{measured['ideal_code']:.0f}", f"{measured['code']:.0f}", "within 4", "LSB"],
            ["area", "", f"{area:.0f}", f"at most {spec_bound(limits, config, 'area', 'max'):g}", "um2"],
        ]),
        paragraph(f"The prediction is the comparator's {power['total_nw']:.0f} nW and the DAC's {dac_nw:.1f} nW "
                  f"from {named_sizing(sizing_path)}. The DAC's part is the mean over all codes of its charge "
                  "model, which counts the plates' charge only, while the bench converts one input; the "
                  "prediction does not count the bit-line drivers' own charge or the charge that the "
                  "comparator's AZ and XC switches draw from VCM. The area's stretch row asks for at most "
                  f"{spec_bound(limits, config, 'area_stretch', 'max'):g} um2. The sizing does not predict the "
                  "drawn area yet, so the area's prediction row stays open. Run: "
                  f"{run}, layout script sha256 {digest('designs/sar_core/sar_core.tcl')}."),
    ]
