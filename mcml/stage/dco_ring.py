"""The 4-stage differential ring DCO: four mcml_dco_stage_1 abutted in one row, one pair
of wires crossed, as one block cell.

The stages are instances of one subcell (the stage drawn without pin labels); the block
labels its own pins: D0..D3 on the first stage's code bars, Z_P/Z_N on the last stage's
outputs (the rails and bias tracks run through all four, labelled by the frame).
Wiring, above the stages' own layers (they use Metal1 and Metal2 only):
  each pin that is wired gets a via stack (Via1, Via2, Via3) at STACK_Y, above the pin
  band and below the VBP track, on a Metal1 stem from the pin (input tab stems, drain
  risers, code bars); Metal4 runs vertically from the stack to the net's track;
  ring nets run on Metal5 tracks (Via4 up: the farthest from the stages' bias and
  supply metal), code bits on Metal3 tracks (Via3 down), at y where no ring track lies
  over them (the two overlapping doubled the ring's wire capacitance).
The second and fourth stages are mirrored, so the first two stages' cores (pair, cross
pair, loads: the ring's nodes) sit side by side, and so do the last two: two ring
connections are a few um long instead of one stage width, the other two span two DACs.
Ring: stage k's Z_P -> stage k+1's A_P and Z_N -> A_N (k = 1..3); the last stage's Z_P
goes back to the first stage's A_N and Z_N to A_P: the crossed pair that makes the loop
invert. Runs that overlap in x take different tracks (interval colouring, left to right).
"""
from __future__ import annotations

import klayout.db as db

from .. import kit, template as T
from ..devices.geometry import Pen, snap
from .dco import DAC_BITS, DcoSizes, draw_dco_stage

STAGES = 4
STACK_Y = 2.39            # via stacks: Mn.b above the pins (1.915), below VBP (2.79)
PAD = 0.29                # via landing: Vn_a with 0.05 on every side
PAD_LONG = 0.50           # Metal2/Metal3 pads of a stack: PAD x PAD_LONG meets Mn.d
# Track centres y, PAD wide, Mn.b apart. Code bits (Metal3) clear of the stacks' Metal3
# pads at STACK_Y; ring (Metal5) between and above them, overlapping none.
CODE_TRACKS = (0.30, 0.80, 1.30, 1.80)
# ring tracks taken in this order: runs side by side are complementary nets (P and N of
# one connection), whose coupling counts twice; every other track first keeps them apart
RING_TRACKS = (3.45, 2.45, 1.55, 0.55, 2.95, 1.05)
MIRRORED = (False, True, False, True)     # stage k drawn mirrored in x


def ring_nets() -> list[tuple[str, list[tuple[int, str]]]]:
    """(net, [(stage, pin)]) of every ring wire the block draws."""
    nets = []
    for k in range(STAGES - 1):
        nets.append((f"p{k + 1}", [(k, "Z_P"), (k + 1, "A_P")]))
        nets.append((f"n{k + 1}", [(k, "Z_N"), (k + 1, "A_N")]))
    last = STAGES - 1
    nets.append(("Z_P", [(last, "Z_P"), (0, "A_N")]))     # the crossed pair
    nets.append(("Z_N", [(last, "Z_N"), (0, "A_P")]))
    return nets


def assign_tracks(spans: dict[str, tuple[float, float]], tracks: tuple) -> dict[str, float]:
    """Interval colouring: each run (x0, x1) the first track free of runs overlapping it
    (with PAD + Mn.b between ends)."""
    gap = PAD + kit.rule("Mn_b")
    used: dict[float, float] = {}        # track -> right end of its last run
    out = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda kv: kv[1][0]):
        y = next((t for t in tracks if used.get(t, -1e9) + gap <= x0), None)
        if y is None:
            raise ValueError(f"no free track for {net}")
        out[net], used[y] = y, x1
    return out


def _box(pen: Pen, layer: str, xc: float, yc: float, w: float, h: float) -> None:
    pen.box(layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)


def stack(pen: Pen, x: float, pin: db.Box, stem: bool, y: float = STACK_Y) -> None:
    """Via1/Via2/Via3 at (x, y) with their pads; stem: a Metal1 stem from the pin's
    top (a drain riser needs none: it already runs up to its load)."""
    a = kit.rule("V1_a")
    y0 = pin.top * T.DBU - 0.05 if stem else y - PAD / 2
    pen.box("Metal1", x - PAD / 2, y0, x + PAD / 2, y + PAD / 2)
    for via in ("Via1", "Via2", "Via3"):
        _box(pen, via, x, y, a, a)
    _box(pen, "Metal2", x, y, PAD_LONG, PAD)
    _box(pen, "Metal3", x, y, PAD_LONG, PAD)


def drop(pen: Pen, x: float, y_track: float, via: str | None, y_stack: float = STACK_Y) -> None:
    """Metal4 from a stack at y_stack to a track and the via onto it (None: no via, the
    Metal4 ends over the track unconnected: a cut for the tests)."""
    a = kit.rule("V1_a")
    lo, hi = min(y_stack, y_track) - PAD / 2, max(y_stack, y_track) + PAD / 2
    short = max(0.0, PAD_LONG - (hi - lo)) / 2      # a short drop still meets Mn.d
    pen.box("Metal4", x - PAD / 2, lo - short, x + PAD / 2, hi + short)
    if via is not None:
        _box(pen, via, x, y_track, a, a)


def draw_dco_ring(layout: db.Layout, cell: db.Cell, sz: DcoSizes, stage_name: str,
                  crossed: bool = True) -> None:
    """crossed=False: a damaged copy for the tests, the last pair wired straight (Z_P back
    to A_P): the loop no longer inverts, DRC clean, rejected by LVS."""
    pen = Pen(layout, cell)
    stage = layout.cell(stage_name) if layout.has_cell(stage_name) else None
    if stage is None:
        stage = layout.create_cell(stage_name)
        pins, stack_x = draw_dco_stage(layout, stage, sz, labels=False)
    else:
        raise ValueError(f"{stage_name} already exists in the layout")
    width = round(stage.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary"))).width() * T.DBU, 3)
    for k in range(STAGES):
        t = db.DTrans(db.DTrans.M90, (k + 1) * width, 0) if MIRRORED[k] else db.DTrans(k * width, 0)
        cell.insert(db.DCellInstArray(stage.cell_index(), t))
    T.draw_frame(layout, cell, round(STAGES * width / T.SLICE_PITCH))

    def at(k: int, pin: str) -> tuple[float, db.Box]:
        """Stack x (um) and pin box (DBU) of stage k's pin, in the block."""
        if MIRRORED[k]:
            b = pins[pin].transformed(db.Trans(db.Trans.M90, T.um((k + 1) * width), 0))
            return round((k + 1) * width - stack_x[pin], 3), b
        return round(stack_x[pin] + k * width, 3), pins[pin].moved(T.um(k * width), 0)

    nets = ring_nets()
    if not crossed:
        nets = [(n, [e[0], (0, "A_P" if n == "Z_P" else "A_N")]) if n in ("Z_P", "Z_N") else (n, e)
                for n, e in nets]
    xs = {n: [at(k, pin)[0] for k, pin in ends] for n, ends in nets}
    track = assign_tracks({n: (min(v), max(v)) for n, v in xs.items()}, RING_TRACKS)
    for net, ends in nets:
        for k, pin in ends:
            x, b = at(k, pin)
            stack(pen, x, b, stem=pin.startswith("A_"))
            drop(pen, x, track[net], "Via4")
        pen.box("Metal5", min(xs[net]) - PAD / 2, track[net] - PAD / 2,
                max(xs[net]) + PAD / 2, track[net] + PAD / 2)
    for bit, y in zip(DAC_BITS, CODE_TRACKS):
        bx = [at(k, bit)[0] for k in range(STAGES)]
        for k in range(STAGES):
            x, b = at(k, bit)
            stack(pen, x, b, stem=True)
            drop(pen, x, y, "Via3")
        pen.box("Metal3", min(bx) - PAD / 2, y - PAD / 2, max(bx) + PAD / 2, y + PAD / 2)
    # the block's own pins: code bars of the first stage, outputs of the last
    for bit in DAC_BITS:
        T.label(cell, layout, "Metal1", bit, at(0, bit)[1])
    for out in ("Z_P", "Z_N"):
        T.label(cell, layout, "Metal1", out, at(STAGES - 1, out)[1])


def write_block_lef(name: str, out: "Path | None" = None) -> "Path":
    """A block's own LEF (Magic, mcml/harness/lef.py), committed beside its cell:
    cells/<name>/<name>.lef, pin directions from its datasheet. A test regenerates it byte
    for byte."""
    from pathlib import Path
    import shutil
    from ..cells import build_cell, entry, load_cell
    from ..harness.common import BUILD
    from ..harness.lef import write_lefs
    cell = load_cell(name)
    work = BUILD / "lef_block"
    gds = build_cell(entry(name), work / "gds")
    pins = cell.raw_datasheet["pins"]
    signal = {**{p: ("input", "signal") for p in (*pins.get("inputs", []), *pins["code"])},
              **{p: ("output", "signal") for p in pins["outputs"]}}
    lef = write_lefs({name: gds}, work / "lef", {name: signal})[name]
    out = Path(out or cell.folder / f"{name}.lef")
    shutil.copyfile(lef, out)
    return out


def write_lef(out: "Path | None" = None) -> "Path":
    """The ring's LEF: cells/mcml_dco4_1/mcml_dco4_1.lef."""
    return write_block_lef("mcml_dco4_1", out)


if __name__ == "__main__":
    print(write_lef())
