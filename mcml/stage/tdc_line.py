"""The flash TDC line: TAPS taps (mcml/stage/tdc_tap.py) abutted in one row, as one block
cell with its own LEF (issue 12).

START enters the first tap's stage (A_P/A_N) and runs down the chain: tap k's Z_P/Z_N
onto tap k+1's A_P/A_N. STOP (CLK_P/CLK_N) clocks every latch at once; tap k's latch
holds bit k of the thermometer code on Qk_P/Qk_N. The code bits D0..D3 set every stage's
tail current. The taps are instances of one tap cell drawn without labels.
Wiring, above the taps' own metal (a tap uses Metal5 tracks TAP_TRACKS for its stage ->
latch wires): chain wires on Metal5 tracks CHAIN_TRACKS, from the via stack already on
tap k's stage outputs (a Metal4 drop added) to a new stack on tap k+1's stage inputs;
STOP on Metal5 tracks CLK_TRACKS over all the latches, stacked on each latch's clock pins
at the pin's centre (the latch's Metal2 straps sit at the stage's stack height), from the
block's own STOP pins in the first stage's pin band;
code bits on Metal3 tracks CODE_TRACKS, two below the latches' stack pads and two above
the stages' (the ring's middle two would meet the latches' pads); every other chain N run
on the Metal3 track between them (CHAIN_N_METAL3).
"""
from __future__ import annotations

import klayout.db as db

from .. import kit, template as T
from ..devices.geometry import Pen, snap, snap_up
from .dco import DAC_BITS
from .dco_ring import PAD, RING_TRACKS, drop, stack
from .tdc_tap import TapSizes, _width, draw_tdc_tap, latch_stack_y

TAPS = 8
TAP_TRACKS = RING_TRACKS[:2]       # what assign_tracks gives a tap's two wires
CHAIN_TRACKS = {"P": RING_TRACKS[2], "N": RING_TRACKS[3]}
CLK_TRACKS = {"CLK_P": RING_TRACKS[4], "CLK_N": RING_TRACKS[5]}
CODE_TRACKS = (0.25, 0.75, 3.05, 3.55)
CHAIN_N_METAL3 = 1.25     # Mn.b above CODE_TRACKS[1], Mn.b below the latches' stack pads


def draw_tdc_line(layout: db.Layout, cell: db.Cell, sz: TapSizes, tap_name: str,
                  stage_name: str, latch_name: str, latch_module, taps: int = TAPS,
                  cut_clock_of: int | None = None) -> None:
    """cut_clock_of=k: a damaged copy for the tests, tap k's latch left off the STOP
    wiring (the Via4 from its CLK_P drop onto the track left out): DRC clean, rejected by
    LVS."""
    pen = Pen(layout, cell)
    if layout.has_cell(tap_name):
        raise ValueError(f"{tap_name} already exists in the layout")
    tap = layout.create_cell(tap_name)
    pins, stack_x = draw_tdc_tap(layout, tap, sz, stage_name, latch_name, latch_module,
                                 labels=False)
    width = _width(layout, tap)
    for k in range(taps):
        cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(k * width, 0)))
    T.draw_frame(layout, cell, round(taps * width / T.SLICE_PITCH))

    def at(k: int, pin: str) -> db.Box:
        return pins[pin].moved(T.um(k * width), 0)

    def centre_x(b: db.Box) -> float:
        return snap((b.left + b.right) / 2 * T.DBU)

    # chain: tap k's stage outputs (their stacks exist) -> tap k+1's stage inputs. A stage's
    # A_N lies right of its Z_N, so N runs of neighbouring taps overlap: every other one
    # takes the Metal3 track instead
    for k in range(taps - 1):
        for side in ("P", "N"):
            layer, via, y = ("Metal3", "Via3", CHAIN_N_METAL3) if side == "N" and k % 2 \
                else ("Metal5", "Via4", CHAIN_TRACKS[side])
            x0 = round(stack_x[f"Z_{side}"] + k * width, 3)
            x1 = round(stack_x[f"A_{side}"] + (k + 1) * width, 3)
            drop(pen, x0, y, via)
            stack(pen, x1, at(k + 1, f"A_{side}"), stem=True)
            drop(pen, x1, y, via)
            pen.box(layer, min(x0, x1) - PAD / 2, y - PAD / 2, max(x0, x1) + PAD / 2, y + PAD / 2)
    # STOP: the block's own pins, in the first stage's pin band between its D0 and D1 code
    # bars (a Via1 on a latch's clock pin puts Metal2 where a router's Via1 would land),
    # and every latch's clock pins, onto two tracks
    m1b = kit.rule("M1_b")
    x_pin = snap_up(at(0, "D0").right * T.DBU + m1b)
    stop_pins = {}
    for pin in CLK_TRACKS:
        b = T.box(x_pin, at(0, "D0").bottom * T.DBU, x_pin + T.PIN_MIN_WIDTH, at(0, "D0").top * T.DBU)
        stop_pins[pin] = b
        pen.box("Metal1", *(v * T.DBU for v in (b.left, b.bottom, b.right, b.top)))
        x_pin = snap_up(x_pin + T.PIN_MIN_WIDTH + m1b + PAD)
    if x_pin - PAD > at(0, "D1").left * T.DBU - m1b + 1e-9:
        raise ValueError("no room for the STOP pins between the first stage's D0 and D1 bars")
    for pin, y in CLK_TRACKS.items():
        xs = [centre_x(stop_pins[pin])]
        stack(pen, xs[0], stop_pins[pin], stem=True)
        drop(pen, xs[0], y, "Via4")
        for k in range(taps):
            b = at(k, pin)
            x, yp = centre_x(b), latch_stack_y(b)
            stack(pen, x, b, stem=False, y=yp)
            cut = k == cut_clock_of and pin == "CLK_P"
            drop(pen, x, y, None if cut else "Via4", y_stack=yp)
            xs.append(x)
        pen.box("Metal5", min(xs) - PAD / 2, y - PAD / 2, max(xs) + PAD / 2, y + PAD / 2)
    # code bits: every stage's code bars onto one Metal3 track each
    for bit, y in zip(DAC_BITS, CODE_TRACKS):
        xs = []
        for k in range(taps):
            x = round(stack_x[bit] + k * width, 3)
            stack(pen, x, at(k, bit), stem=True)
            drop(pen, x, y, "Via3")
            xs.append(x)
        pen.box("Metal3", min(xs) - PAD / 2, y - PAD / 2, max(xs) + PAD / 2, y + PAD / 2)
    # the block's pins: START on the first tap, STOP and the code bits there too, the
    # chain's end on the last, every latch's output
    for p in ("A_P", "A_N", *DAC_BITS):
        T.label(cell, layout, "Metal1", p, at(0, p))
    for p, b in stop_pins.items():
        T.label(cell, layout, "Metal1", p, b)
    for p in ("Z_P", "Z_N"):
        T.label(cell, layout, "Metal1", p, at(taps - 1, p))
    for k in range(taps):
        for side in ("P", "N"):
            T.label(cell, layout, "Metal1", f"Q{k}_{side}", at(k, f"Q_{side}"))
