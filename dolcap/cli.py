import argparse
import sys

from dolcap import datasheet, extracted, kit, layoutcheck, sar, weightbench
from dolcap.write import xschem

SIZING = "designs/sar_core/sizing.json"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dolcap")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size a block and write its sizing.json")
    size.add_argument("block", choices=["sar"])
    size.add_argument("--out", default=SIZING)
    stray = commands.add_parser("parasitics", help="read the plate nodes' parasitics from signoff's extraction")
    stray.add_argument("block", choices=["sar"])
    stray.add_argument("--extracted", default=sar.EXTRACTED)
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
    sheet = commands.add_parser("datasheet", help="write a block's datasheet from its sizing and sign-off run")
    sheet.add_argument("block", choices=["sar"])
    sheet.add_argument("--sizing", default=SIZING)
    sheet.add_argument("--extracted", default="build/extracted/sar_dac.spice")
    sheet.add_argument("--report", default="build/signoff/sar_core/report.json")
    sheet.add_argument("--out", default="doc/sar_core.rst")
    bench = commands.add_parser("bench", help="a command bench run by signoff for each corner and sample")
    bench.add_argument("name", choices=["dnl"])
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "size":
            sizing = sar.size()
            sar.write_sizing(sizing, arguments.out)
            unit, predicted = sizing["unit"], sizing["predicted"]
            print(f"unit {unit['w_um']} um, Cu {unit['cu_pred_ff']} fF, DNL yield {predicted['dnl_yield']}, "
                  f"DAC {predicted['dac_power_nw']} nW -> {arguments.out}")
        elif arguments.command == "draw":
            sizing = sar.read_sizing(arguments.sizing)
            for path in sar.draw(sizing, arguments.out):
                print(path)
        elif arguments.command == "parasitics":
            figures = sar.parasitics(arguments.extracted)
            sar.write_sizing(figures, arguments.out)
            print(f"Cp_X {figures['cp_x_ff']} fF, Cp_Y {figures['cp_y_ff']} fF, C_XY {figures['c_xy_ff']} fF "
                  f"-> {arguments.out}")
        elif arguments.command == "bench":
            print(weightbench.run_from_environment())
        elif arguments.command == "check-layout":
            print(layoutcheck.check(arguments.gds).summary())
        elif arguments.command == "netlist":
            print(xschem.export_netlist(arguments.schematic, arguments.out))
        else:
            text = datasheet.sar_core(arguments.sizing, arguments.extracted, arguments.report)
            with open(arguments.out, "w") as handle:
                handle.write(text)
            print(arguments.out)
    except (kit.KitError, sar.SizingError, xschem.NetlistError, extracted.ExtractionError,
            datasheet.DatasheetError, weightbench.BenchError, ValueError) as error:
        print(f"dolcap: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
