import argparse
import sys

from .choose import candidates, choose, record, table
from .mismatch import PELGROM_HV_PMOS
from .partition import PARTITION_FILE, write_partition


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m budget")
    parser.add_argument("--pelgrom", type=float, default=PELGROM_HV_PMOS,
                        help="Pelgrom figure of one device in mV um (default %(default)s, hv PMOS)")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("report", help="print pair sigma against unit count and arrangement")
    write = commands.add_parser("choose", help="choose the partitioning and write it")
    write.add_argument("--out", default=PARTITION_FILE, help="default %(default)s")
    args = parser.parse_args(argv)

    found = candidates(args.pelgrom)
    if args.command == "report":
        print(table(found, args.pelgrom))
        return 0

    chosen = choose(found, args.pelgrom)
    write_partition(record(chosen), args.out)
    print(f"{chosen.arrangement}, {chosen.units} units of {chosen.unit_w:g} um a device, "
          f"rows {' / '.join(chosen.layout.pattern)}, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
