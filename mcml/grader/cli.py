"""`mcml-grade LAB [student.gds]`: grade a layout against a lab's datasheet.
`mcml-grade LAB a.gds b.gds ... | FOLDER --out DIR [--jobs N] [--force]`: grade a class."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import kit, labs
from .engine import grade
from .inputs import InputError


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mcml-grade", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("lab", help=f"lab name ({', '.join(labs.lab_names())}) or a cell of the registry")
    parser.add_argument("gds", nargs="*", type=Path,
                        help="layout(s) or folder(s) of layouts (default: the lab's reference)")
    parser.add_argument("--json", type=Path, help="also write the verdict as JSON here")
    parser.add_argument("--junit", type=Path, help="also write a JUnit XML here")
    parser.add_argument("--jobs", type=int, default=None,
                        help="parallel simulations; in a class run, submissions at once")
    parser.add_argument("--out", type=Path,
                        help="class run: write class.md, class.csv and each verdict here")
    parser.add_argument("--force", action="store_true",
                        help="class run: grade again submissions unchanged since their verdict")
    args = parser.parse_args(argv)
    if args.out or len(args.gds) > 1 or any(p.is_dir() for p in args.gds):
        return _class_run(parser, args)
    try:
        cells = _cells_to_grade(args.lab, args.gds[0] if args.gds else None)
        verdicts = [grade(args.lab, args.gds[0] if args.gds else None, jobs=args.jobs, cell=c)
                    for c in cells]
    except (InputError, labs.LabError, kit.KitError) as err:
        print(f"mcml-grade: {err}", file=sys.stderr)
        return 2
    for verdict in verdicts:
        print(verdict.table())
    if len(verdicts) == 1:
        for path, write in ((args.json, verdicts[0].write_json), (args.junit, verdicts[0].write_junit)):
            if path:
                path.parent.mkdir(parents=True, exist_ok=True)
                write(path)
    else:     # one verdict per reference: a JSON list, one JUnit file per cell beside --junit
        import json
        from dataclasses import asdict
        if args.json:
            args.json.parent.mkdir(parents=True, exist_ok=True)
            args.json.write_text(json.dumps([asdict(v) | {"passed": v.passed} for v in verdicts],
                                            indent=2, default=str) + "\n")
        if args.junit:
            args.junit.parent.mkdir(parents=True, exist_ok=True)
            for v in verdicts:
                v.write_junit(args.junit.with_name(f"{args.junit.stem}.{v.cell}{args.junit.suffix}"))
    return 0 if all(v.passed for v in verdicts) else 1


def _cells_to_grade(lab_name: str, gds: Path | None) -> list[str | None]:
    """No GDS: every reference the lab names (one verdict each). A GDS: the lab's cell
    whose name is its top cell (the first cell when none is)."""
    lab = labs.load_lab(lab_name)
    if len(lab.cells) < 2:
        return [None]
    if gds is None:
        return list(lab.cells)
    try:
        import klayout.db as db
        layout = db.Layout()
        layout.read(str(gds))
        tops = {c.name for c in layout.top_cells()}
    except Exception:          # unreadable: the grade itself says why (read_submission)
        tops = set()
    return [next((c for c in lab.cells if c in tops), lab.cells[0])]


def _class_run(parser, args) -> int:
    """Exit status 0 when the class table is written (the verdicts are in it), 2 when
    the class cannot be graded at all."""
    from .classrun import run_class
    if args.json or args.junit:
        parser.error("a class run writes each verdict under --out; --json/--junit are for one layout")
    if not args.gds:
        parser.error("a class run needs the submissions: files or folders")
    out = args.out or Path("build") / "grade" / args.lab / "class"
    try:
        run_class(args.lab, args.gds, out, args.jobs, args.force)
    except (labs.LabError, kit.KitError, ValueError) as err:
        print(f"mcml-grade: {err}", file=sys.stderr)
        return 2
    print(f"class table: {out / 'class.md'} and {out / 'class.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
