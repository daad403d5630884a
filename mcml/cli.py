"""Command line behind the Makefile: `python -m mcml.cli <command>`."""
from __future__ import annotations

import argparse
import sys

from . import kit


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mcml")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("check-tools", help="stop with one line if a tool or the kit is missing")
    sub.add_parser("cells", help="build every cell to build/gds/<cell>.gds")
    sub.add_parser("lef", help="build every cell and write build/lef/<cell>.lef with Magic")
    views = sub.add_parser("views", help="write views/<cell>/ LEF and Liberty (3 corners) for every cell")
    views.add_argument("cells", nargs="*", help="only these cells (default: every shipped cell)")
    block = sub.add_parser("block", help="place and route the CI block with ORFS, check it, "
                           "write reports/block_ci.md")
    block.add_argument("--full", action="store_true",
                       help="the full design (>= 96 MCML instances), reports/block.md")
    sub.add_parser("grade-all", help="grade every reference lab")
    sub.add_parser("grade-cells", help="grade every logic cell of the registry as its own reference")
    args = parser.parse_args(argv)
    try:
        if args.command == "check-tools":
            kit.check_tools()
            print(f"tools ok, kit at {kit.pdk_root()}")
        elif args.command == "cells":
            from .cells import build_all
            for path in build_all():
                print(path)
        elif args.command == "lef":
            from .cells import build_all
            from .harness.lef import write_lefs
            for path in write_lefs({p.stem: p for p in build_all()}).values():
                print(path)
        elif args.command == "views":
            from .cells import CELLS
            from .views.generate import generate
            shipped = {e.name: e for e in CELLS}
            unknown = [n for n in args.cells if n not in shipped]
            if unknown:
                print(f"mcml: no shipped cell {', '.join(unknown)} (drafts get no views)",
                      file=sys.stderr)
                return 2
            for paths in generate([shipped[n] for n in args.cells] or None).values():
                for path in paths:
                    print(path)
        elif args.command == "block":
            from .block.run import main as block_main
            return block_main(full=args.full)
        elif args.command == "grade-all":
            from .grader.engine import grade_all
            return grade_all()
        elif args.command == "grade-cells":
            from .cells import LOGIC_CELLS
            from .grader.engine import grade_all
            return grade_all([e.name for e in LOGIC_CELLS])
    except kit.KitError as err:
        print(f"mcml: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
