"""quflat command line: build cells and their LEF views."""

import argparse
import sys
import time

from . import cells, devices, layout, tech


def main(argv=None):
    parser = argparse.ArgumentParser(prog="quflat")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("cells", help="generate the GDS and LEF of cells")
    build.add_argument("names", nargs="*", help="cells to build (default: all)")
    build.add_argument("--gds", default="build/gds")
    build.add_argument("--lef", default="build/lef")
    commands.add_parser("list", help="print the known cells")
    args = parser.parse_args(argv)

    if args.command == "list":
        print("\n".join(cells.CELLS))
        return 0

    start = time.monotonic()
    try:
        for name in args.names or cells.CELLS:
            cell, gds = cells.build(name, out=args.gds, lef_dir=args.lef)
            area = cell.width * tech.ROW_HEIGHT * tech.DBU * tech.DBU
            print(f"{name}: {gds}, {cell.width * tech.DBU:.2f} x {tech.ROW_HEIGHT * tech.DBU:.2f} um, {area:.2f} um2")
    except (cells.CellError, devices.DeviceError, layout.LayoutError, tech.KitError) as error:
        print(f"quflat: {error}", file=sys.stderr)
        return 1
    print(f"cells built in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
