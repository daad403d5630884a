"""`mcml-grade LAB [student.gds]`: grade a layout against a lab's datasheet."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import kit, labs
from .engine import grade
from .inputs import InputError


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mcml-grade", description=__doc__)
    parser.add_argument("lab", help=f"lab name ({', '.join(labs.lab_names())}) or a cell of the registry")
    parser.add_argument("gds", nargs="?", help="layout to grade (default: the lab's reference)")
    parser.add_argument("--json", type=Path, help="also write the verdict as JSON here")
    parser.add_argument("--junit", type=Path, help="also write a JUnit XML here")
    parser.add_argument("--jobs", type=int, default=None, help="parallel simulations")
    args = parser.parse_args(argv)
    try:
        verdict = grade(args.lab, Path(args.gds) if args.gds else None, jobs=args.jobs)
    except (InputError, labs.LabError, kit.KitError) as err:
        print(f"mcml-grade: {err}", file=sys.stderr)
        return 2
    print(verdict.table())
    for path, write in ((args.json, verdict.write_json), (args.junit, verdict.write_junit)):
        if path:
            path.parent.mkdir(parents=True, exist_ok=True)
            write(path)
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
