import argparse
import subprocess
import sys

from dolcap import (datasheet, extracted, gmid, kit, layoutcheck, linearity, noisebench, sar, sequencer, sizingfile,
                    switchtables, weightbench)
from dolcap.write import corelayout, xschem

SIZING = "designs/sar_core/sizing.json"


def size_pass():
    sizing = sar.size()
    sizingfile.write_sizing(sizing, SIZING)
    bridge = sizing["bridge"]
    print(f"unit {sizing['unit']['w_um']} um, bridge {bridge['w_um']} um ({bridge['trim_steps']} steps) -> {SIZING}")
    if "switches" in sizing:
        print(switch_summary(sizing))
    return bridge["w_um"]


def switch_summary(sizing):
    section = sizing["switches"]
    timing, predicted = section["timing"], section["predicted"]
    droop = predicted["droop"]["worst"]
    sizes = section["sizes"]
    text = (f"hold {timing['hold_x_us']} us on X, {timing['hold_y_us']} us on Y; input gate n {sizes['input_n']['l']} um, "
            f"p {sizes['input_p']['l']} um; droop {droop['droop_lsb']:.3f} LSB ({droop['corner']}, input {droop['input']})")
    drawn = sizing.get("predicted_extracted", {})
    if "trimmed" in drawn:
        text += f"\nnominal main carry {drawn['trimmed']['main_carry_dnl_lsb']:+.3f} LSB on sar_core"
    return text


def rebuild():
    result = subprocess.run(["make", "views", "extract"], capture_output=True, text=True)
    if result.returncode:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise sizingfile.SizingError(f"make views extract: exit {result.returncode}: {tail[0]}")
    sizingfile.write_sizing(sar.parasitics(sar.EXTRACTED), sar.PARASITICS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dolcap")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size a block and write its sizing.json")
    size.add_argument("block", choices=["sar"])
    size.add_argument("--out", default=SIZING)
    settle = commands.add_parser("settle", help="size, draw, extract and read the parasitics until the bridge settles")
    settle.add_argument("block", choices=["sar"])
    stray = commands.add_parser("parasitics", help="read the plate nodes' parasitics from signoff's extraction")
    stray.add_argument("block", choices=["sar"])
    stray.add_argument("--cell", default=corelayout.CELL, help="the cell whose extraction holds X and Y")
    stray.add_argument("--extracted", help="default build/extracted/CELL.spice")
    stray.add_argument("--out", default=sar.PARASITICS)
    draw = commands.add_parser("draw", help="write the schematic, symbol and layout script of a block")
    draw.add_argument("block", choices=["sar"])
    draw.add_argument("--sizing", default=SIZING)
    draw.add_argument("--out", default="build/designs/sar_core")
    netlist = commands.add_parser("netlist", help="export a schematic's LVS netlist with xschem")
    netlist.add_argument("schematic")
    netlist.add_argument("--out", default="build/netlists")
    layout = commands.add_parser("check-layout", help="check the sar_dac GDS: plates, centroids, dummy rings, X/Y edges")
    layout.add_argument("gds")
    layout.add_argument("--sizing", help="also hold the bridge of the GDS and of --netlist to this sizing.json")
    layout.add_argument("--netlist")
    sheet = commands.add_parser("datasheet", help="write a block's datasheet from its sizing and sign-off run")
    sheet.add_argument("block", choices=["sar"])
    sheet.add_argument("--sizing", default=SIZING)
    sheet.add_argument("--extracted", default="build/extracted/sar_dac.spice")
    sheet.add_argument("--report", default="build/signoff/sar_core/report.json")
    sheet.add_argument("--out", default="doc/sar_core.rst")
    keep = commands.add_parser("dnl-record", help="keep the weight bench's figures of a signoff run outside CI")
    keep.add_argument("--runs", default="build/signoff/sar_core/spec/dnl")
    keep.add_argument("--report", default="build/signoff/sar_core/report.json")
    keep.add_argument("--netlist", default="build/netlists/sar_dac.spice")
    keep.add_argument("--run-command", required=True, help="the signoff command that made the run")
    keep.add_argument("--commit", required=True)
    keep.add_argument("--out", required=True)
    post = commands.add_parser("post", help="figures from a deck's run, run by signoff after the deck")
    post.add_argument("bench", choices=["preamp", "kickback", "chain"])
    commands.add_parser("switch-tables", help="sweep the switches' off current and on-resistance at every corner")
    benchmark = commands.add_parser("benchmark", help="size the preamplifier once on the tables and once on ngspice")
    benchmark.add_argument("block", choices=["preamp"])
    tables = commands.add_parser("tables", help="sweep the gm/ID tables of the 3.3 V nfet and pfet at every corner")
    tables.add_argument("--out", default=gmid.FOLDER)
    tables.add_argument("--jobs", type=int, help="ngspice runs at a time (default: every core)")
    commands.add_parser("gmid-figure", help="plot the W = 1 um gm/ID tables into doc/figures/gmid.png")
    widths = commands.add_parser("table-widths", help="choose the gm/ID tables' widths, probing between them")
    widths.add_argument("--jobs", type=int, help="ngspice runs at a time (default: every core)")
    matched = commands.add_parser("mismatch", help="fit the Pelgrom law to a Monte Carlo of matched nfet and pfet pairs")
    matched.add_argument("--jobs", type=int, help="ngspice runs at a time (default: every core)")
    noisy = commands.add_parser("flicker-table", help="fit the 1/f noise law of one finger at every corner, width and length")
    noisy.add_argument("--jobs", type=int, help="ngspice runs at a time (default: every core)")
    commands.add_parser("kick-variants", help="the kick bench at tt on three latches, into a record and a plot")
    bench = commands.add_parser("bench", help="a command bench run by signoff for each corner and sample")
    bench.add_argument("name", choices=["dnl", "noise"])
    phases = commands.add_parser("sequencer", help="write the sequencer's phases from sizing.json into a Verilog include")
    phases.add_argument("--sizing", default=SIZING)
    phases.add_argument("--out", default="build/rtl")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "size":
            sizing = sar.size()
            sizingfile.write_sizing(sizing, arguments.out)
            unit, predicted = sizing["unit"], sizing["predicted"]
            print(f"unit {unit['w_um']} um, Cu {unit['cu_pred_ff']} fF, DNL yield {predicted['dnl_yield']}, "
                  f"DAC {predicted['dac_power_nw']} nW -> {arguments.out}")
            if "switches" in sizing:
                print(switch_summary(sizing))
        elif arguments.command == "draw":
            sizing = sizingfile.read_sizing(arguments.sizing)
            for path in sar.draw(sizing, arguments.out):
                print(path)
        elif arguments.command == "parasitics":
            extracted_path = arguments.extracted or f"build/extracted/{arguments.cell}.spice"
            figures = sar.parasitics(extracted_path, arguments.cell)
            sizingfile.write_sizing(figures, arguments.out)
            print(f"Cp_X {figures['cp_x_ff']} fF, Cp_Y {figures['cp_y_ff']} fF, C_XY {figures['c_xy_ff']} fF "
                  f"-> {arguments.out}")
        elif arguments.command == "settle":
            widths = sar.settle(size_pass, rebuild)
            print(f"bridge settled after {len(widths)} passes: " + ", ".join(f"{width:.3f}" for width in widths) + " um")
        elif arguments.command == "dnl-record":
            figures = linearity.record(arguments.runs, arguments.report, arguments.netlist, arguments.run_command,
                                       arguments.commit)
            sizingfile.write_sizing(figures, arguments.out)
            print(f"DNL yield {figures['dnl_yield']} on {figures['samples']} samples -> {arguments.out}")
        elif arguments.command == "bench":
            runner = noisebench if arguments.name == "noise" else weightbench
            print(runner.run_from_environment())
        elif arguments.command == "check-layout":
            print(layoutcheck.check(arguments.gds).summary())
            if arguments.sizing:
                bridge = sizingfile.read_sizing(arguments.sizing)["bridge"]
                views = {arguments.gds: layoutcheck.bridge_size(arguments.gds)}
                if arguments.netlist:
                    views[arguments.netlist] = layoutcheck.netlist_size(arguments.netlist)
                layoutcheck.check_bridge((bridge["w_um"], bridge["l_um"]), views)
                print(f"bridge {bridge['w_um']} x {bridge['l_um']} um in {', '.join(views)}")
        elif arguments.command == "post":
            from dolcap import comparatorbench, latchbench, preampbench
            runner = {"kickback": latchbench, "chain": comparatorbench}.get(arguments.bench, preampbench)
            print(runner.run_from_environment())
        elif arguments.command == "benchmark":
            from dolcap import benchmark as timing
            result = timing.run()
            print(f"tables {result['tables']['seconds']:.3g} s, ngspice {result['ngspice']['seconds']:.3g} s "
                  f"({result['speedup']:.0f} times), areas {result['tables']['area_um2']:.2f} and "
                  f"{result['ngspice']['area_um2']:.2f} um2 -> {timing.OUT}")
        elif arguments.command == "switch-tables":
            for path in switchtables.write():
                print(path)
        elif arguments.command == "tables":
            written = gmid.write(arguments.out, workers=arguments.jobs)
            print(f"{len(written)} tables -> {arguments.out}")
        elif arguments.command == "gmid-figure":
            print(gmid.plot({kind: gmid.read(kind) for kind in gmid.KINDS}))
        elif arguments.command == "table-widths":
            from dolcap import tablewidths
            path, body = tablewidths.run(workers=arguments.jobs)
            print(", ".join(f"{kind} {len(body[kind]['widths'])} widths" for kind in gmid.KINDS) + f" -> {path}")
        elif arguments.command == "mismatch":
            from dolcap import mismatch
            path, body = mismatch.run(workers=arguments.jobs)
            print(", ".join(f"{kind} A_vt {body[kind]['a_vt_pair_mv_um']:g} mV um a pair, "
                            f"A_beta {body[kind]['a_beta_pair_pct_um']:g} % um" for kind in mismatch.KINDS)
                  + f" -> {path}")
        elif arguments.command == "flicker-table":
            from dolcap import flicker
            rows = flicker.write(workers=arguments.jobs)
            print(f"{len(rows)} rows -> {flicker.TABLE}")
        elif arguments.command == "kick-variants":
            from dolcap import latchvariants
            out, figure, record = latchvariants.run()
            print(", ".join(f"{name} {figures['latch_input_lsb']:.3g} LSB" for name, figures in record["variants"].items())
                  + f" -> {out}, {figure}")
        elif arguments.command == "netlist":
            print(xschem.export_netlist(arguments.schematic, arguments.out))
        elif arguments.command == "sequencer":
            print(sequencer.write(arguments.sizing, arguments.out))
        else:
            text = datasheet.sar_core(arguments.sizing, arguments.extracted, arguments.report)
            with open(arguments.out, "w") as handle:
                handle.write(text)
            print(arguments.out)
    except (kit.KitError, sizingfile.SizingError, xschem.NetlistError, extracted.ExtractionError,
            datasheet.DatasheetError, weightbench.BenchError, linearity.LinearityError, sequencer.SequencerError,
            ValueError) as error:
        print(f"dolcap: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
