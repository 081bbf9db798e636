import argparse
import sys
from pathlib import Path

from mocra import loop, loop_spice
from mocra.spice import MeasureError

COMPARISON = """
## Second simulation in ngspice

benches/loop/ideal_loop.sp builds the same loop from ideal elements (op-amps of gain 1e9, the T-network, and a clocked XSPICE comparator), with its values written from the same table by mocra/loop_spice.py. At tt, -4 dBFS and input phase 0 it gives {spice_db:.2f} dB against {loop_db:.2f} dB here, and the two bitstreams agree for the first {identical} of {periods} periods. `make loop-spice` fails when the two SNDRs differ by more than 1.5 dB, and tests/test_loop_spice.py shows that a doubled R2 splits the bitstreams within a few tens of periods and fails it.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mocra.loop_doc",
                                     description="Runs the behavioural loop's studies and the same loop in ngspice, "
                                                 "and writes both to DOC.")
    parser.add_argument("doc", type=Path)
    parser.add_argument("--table", type=Path, default=loop.TABLE)
    args = parser.parse_args(argv)
    try:
        table = loop.read_table(args.table)
        second = loop_spice.run(loop.ROOT / "build" / "loop_spice", table)
        comparison = COMPARISON.format(spice_db=second.spice_db, loop_db=second.loop_db, identical=second.identical,
                                       periods=second.periods)
        text = loop.document(table, f"python3 -m mocra.loop_doc {args.doc}", loop.studies(table), comparison)
    except MeasureError as error:
        print(f"loop_doc: {error}", file=sys.stderr)
        return 1
    args.doc.write_text(text)
    print(f"loop_doc: wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
