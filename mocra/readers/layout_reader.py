import argparse
import sys
from pathlib import Path

from mocra.readers import bank_reader
from mocra.readers.count_check import check_count
from mocra.readers.layout import CHECKS, TITLES, Layout, ReaderError, gdstk, read_text
from mocra.readers.order_check import check_order
from mocra.readers.placement import read_place
from mocra.readers.ring_check import check_ring


# COMMAND LINE
RUNNERS = {"ring": check_ring, "order": check_order, "count": check_count}


def default_place(gds):
    gds = Path(gds)
    return gds.parent.parent / "place" / f"{gds.stem}.place"


def read_array(gds, place_path, checks):
    if Path(gds).exists() and Path(place_path).exists() and bank_reader.is_bank(read_text(place_path, "placement file")):
        return bank_reader.read_bank(gds, place_path, checks)
    name = Path(gds).stem
    layout = Layout(gds, name)
    place = read_place(place_path)
    if place.cell != name:
        raise ReaderError(f"{place_path}: describes cell {place.cell}, the GDS's top cell is {name}")
    lines, errors = [], []
    for check in checks:
        try:
            lines.append(f"{TITLES[check]}: {RUNNERS[check](layout, place)}")
        except ReaderError as error:
            errors.append(f"{TITLES[check]}: {error}")
    return lines, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mocra.readers.layout_reader")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--place", type=Path, help="placement file, for one GDS only")
    parser.add_argument("--check", action="append", choices=CHECKS,
                        help="run this check only, may be repeated")
    parser.add_argument("--quiet", action="store_true", help="print failures only")
    args = parser.parse_args(argv)
    if gdstk is None:
        print("layout_reader: gdstk is not installed, run make requirements", file=sys.stderr)
        return 1
    if args.place and len(args.gds) > 1:
        print("layout_reader: --place names the placement of one GDS, not of several", file=sys.stderr)
        return 1
    checks = [check for check in CHECKS if check in args.check] if args.check else list(CHECKS)

    failed = 0
    for gds in args.gds:
        place = args.place or default_place(gds)
        try:
            lines, errors = read_array(gds, place, checks)
        except ReaderError as error:
            lines, errors = [], [str(error)]
        except (ValueError, IndexError, KeyError, ArithmeticError) as error:
            lines, errors = [], [f"{gds}: the reader failed ({type(error).__name__}: {error})"]
        for line in lines if not args.quiet else ():
            print(line)
        for error in errors:
            print(f"layout_reader: {error}", file=sys.stderr)
        failed += bool(errors)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
