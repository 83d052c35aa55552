"""The specification's checker on the command line.

    python -m alevel.spec check TABLE [--pin PIN]  # exit 0: valid; 1: refused, naming the row and why;
                                                   # 2: the file is missing or not a readable table
                                                   # (PIN: the fixed table's pin, default the one beside it)
    python -m alevel.spec open [LIST]   # the open-figures list with its count; 1 refused, 2 unreadable
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import SpecError, SpecUnreadable, _holds_pin, load_spec, open_report, pin_beside


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m alevel.spec", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="command", required=True)
    c = sub.add_parser("check", help="validate a specification table: no limit eased, a fixed table unchanged")
    c.add_argument("table", type=Path)
    c.add_argument("--pin", type=Path, default=None, help="the fixed table's pin (default: TABLE's stem + .pin.toml beside it)")
    o = sub.add_parser("open", help="print the open-figures list with its count")
    o.add_argument("list", type=Path, nargs="?", default=None)
    try:
        args = ap.parse_args(argv)
    except SystemExit as e:  # argparse's usage errors: bad input, exit 2
        return 2 if e.code else 0
    try:
        if args.command == "check":
            pin = args.pin or pin_beside(args.table)
            sp = load_spec(args.table, pin)
            fixed = sp.conditions.get("fixed")
            held = (f"fixed ({fixed}), equal to its pin {pin.name}" if _holds_pin(sp.conditions, pin)
                    else "not a fixed table")
            print(f"{args.table}: valid: {len(sp.rows)} rows, no limit eased against its source figure; {held}")
        else:
            print(open_report(args.list) if args.list else open_report())
        return 0
    except SpecUnreadable as e:
        print(f"cannot read: {e}", file=sys.stderr)
        return 2
    except SpecError as e:
        print(f"refused: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
