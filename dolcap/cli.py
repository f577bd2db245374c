import argparse
import sys

from dolcap import datasheet, extracted, kit, sar
from dolcap.write import xschem

SIZING = "designs/sar_core/sizing.json"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dolcap")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size a block and write its sizing.json")
    size.add_argument("block", choices=["sar"])
    size.add_argument("--out", default=SIZING)
    draw = commands.add_parser("draw", help="write the schematic, symbol and layout script of a block")
    draw.add_argument("block", choices=["sar"])
    draw.add_argument("--sizing", default=SIZING)
    draw.add_argument("--out", default="build/designs/sar_core")
    netlist = commands.add_parser("netlist", help="export a schematic's LVS netlist with xschem")
    netlist.add_argument("schematic")
    netlist.add_argument("--out", default="build/netlists")
    sheet = commands.add_parser("datasheet", help="write a block's datasheet from its sizing and sign-off run")
    sheet.add_argument("block", choices=["sar"])
    sheet.add_argument("--sizing", default=SIZING)
    sheet.add_argument("--extracted", default="build/extracted/sar_dac.spice")
    sheet.add_argument("--report", default="build/signoff/sar_core/report.json")
    sheet.add_argument("--out", default="doc/sar_core.rst")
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
        elif arguments.command == "netlist":
            print(xschem.export_netlist(arguments.schematic, arguments.out))
        else:
            text = datasheet.sar_core(arguments.sizing, arguments.extracted, arguments.report)
            with open(arguments.out, "w") as handle:
                handle.write(text)
            print(arguments.out)
    except (kit.KitError, sar.SizingError, xschem.NetlistError, extracted.ExtractionError,
            datasheet.DatasheetError, ValueError) as error:
        print(f"dolcap: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
