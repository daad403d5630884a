# Device PCells (mcml/devices)

Our own generators for `sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` and `rhigh`, drawn with
klayout.db from the kit's rule values (`kit.rule('Cnt_a')` ...) and layer table
(`kit.layer('Metal1')`). No kit cell or PCell is used.

| module | what |
|---|---|
| `mos.py` | `draw_mos(layout, cell, kind, w, l, ng, gate='top'/'bottom', strap, tap, trans)`, `mos_ports(...)` |
| `resistor.py` | `draw_res(layout, cell, kind, w, l, tap, trans)`, `res_ports(...)` |
| `geometry.py` | `Drawing` (boxes per layer, merged on emit), contact rows, taps, `label_port` |
| `library.py` | PCells over those functions; `register()` makes the KLayout library `MCML_Devices` |

Every draw function returns its ports as Metal1 boxes in um (after `trans`):
MOS `S`, `D`, `G`, and `B` (tap); resistors `A` (bottom head), `B` (top head), `SUB` (tap).

## MOS
- `w` is the total width, `ng` fingers of `w/ng` each; gates vertical, Activ horizontal,
  S/D contact columns S, D, S, ... from the left. A finger narrower than `Cnt_a + 2*Cnt_c`
  gets a dogbone. `w/ng < Act_a` is refused (so w=0.3, ng=4 does not exist).
- Gate bar (GatPoly + one Cont per finger + Metal1) above (`gate='top'`) or below the Activ.
- `strap=True` (ng > 1): Metal1 straps join the S columns (far side) and D columns (gate side).
- PMOS: NWell encloses Activ by `NW_c`, pSD encloses Activ and gates by `pSD_i` (extra deck).
- `tap=True`: substrate tap (NMOS) or n+ NWell tap (PMOS) beside the device.

## Resistors
PolyRes over the body only, GatPoly heads abutting it, head contacts exactly `Rppd_c`/`Rhi_d`
from the SalBlock, SalBlock over the body (`Sal_c` overhang), pSD (rhigh: also nSD) and
EXTBlock over body and heads; optional substrate tap `EXTB_c` beyond the EXTBlock.
The kit's LVS recognises PolyRes & EXTBlock & pSD & SalBlock and measures w and l there.
Note: rhigh bodies shorter than the kit's `rhigh_minL` (0.96 um) pass DRC (Rhi.f only
asks for `Rhi_f`) and LVS; the test array includes l = 0.5.

## Netlists the kit's LVS expects (read from its extracted netlist)
- `M<k> D G S B sg13_lv_nmos W=<total>u L=<l>u ng=<ng> m=1`: the deck joins the fingers
  into one device with W summed; `ng` is not compared, and `m` multiplies W.
- `R<k> A B SUB rppd w=<w>u l=<l>u` (also rhigh): the third pin is the substrate.

## In KLayout
GUI: `PDK_ROOT=... klayout -e -rm klayout/mcml_devices.py`, then the library browser shows
`MCML_Devices`. Headless check (run by tests/test_devices.py):
`klayout -b -rm klayout/mcml_devices.py -rd check=1` prints `MCML_Devices OK`.

## Tests
`.venv/bin/python -m pytest -q tests/test_devices.py`: one layout with 44 variants
(tests/cases/devices_array.py, CDL written from the intended parameters) gets one DRC
(full deck, extra rules, no density) and one LVS run; damaged copies built by
tests/cases/devices_damaged.py must be caught (Gat.b, M1.b, a removed gate contact,
a CDL with the wrong W). Run times land in build/tests/devices/runs.txt.
