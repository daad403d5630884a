# Lixel MCML cell labs for IHP SG13G2

Graded MOS current-mode logic (MCML) layout labs on the open IHP SG13G2 kit: a
differential slice template that shares rows with `sg13g2_stdcell`, our own KLayout device
PCells, reference cells with hand-written CDL and datasheets, and one grader that checks a
student's layout level by level (template, DRC, LVS, extraction, function, swing, delay)
from -40 to 125 C. The delay model follows `../shared/references/000_09eb028cc732efb4.txt`.

## The two commands

    make all     # venv + packages, tool check, build every cell, grade every reference lab
    make test    # the test suite (what .ci/run calls)

Needs Python >= 3.12 for the venv (klayout-pex), `$PDK_ROOT/ihp-sg13g2`, KLayout 0.30, Magic, Netgen, ngspice, Yosys and Icarus Verilog (sequential models) on PATH, and
`$PYTHON_EXE` with the kit's script requirements (klayout, docopt, pandas). A missing
tool stops `make` with one line that names it.

## Everyday targets

| target | what it does |
|---|---|
| `make cells` | every cell to `build/gds/<cell>.gds` (top cell of the same name) |
| `make grade LAB=lab1 [GDS=student.gds]` | grade one layout (default: the lab's reference); `LAB` may also name any registry cell, e.g. `LAB=mcml_buf_pmos_2` |
| `make grade-cells` | every logic cell of the registry graded as its own reference |
| `.venv/bin/mcml-grade lab1 FOLDER --out DIR --jobs N` | grade a class (files or folders of `.gds`): `DIR/class.md`, `class.csv` and each student's JSON and JUnit; reruns skip unchanged submissions (`--force` to regrade); limits in `mcml/limits.py`, see `reports/grading.md` |
| `make bench-grading` | class-run throughput on 2 and 3 cores into `reports/grading.md` (a benchmark, not a test) |
| `make views [CELLS="a b"]` | LEF and Liberty of every shipped row cell (or only the named ones) into `views/` (committed; a test checks they regenerate byte for byte) |
| `make corners [LAB=lab1]` | the extracted reference of a lab (default every lab) at every cornerMOSlv (tt/ss/ff/sf/fs, at its supply) x cornerRES (typ/bcs/wcs) section x -40/27/125 C into `reports/<lab>_corners.md` and `.csv` |
| `make pex-check` | every cell extracted by Magic (gates) and klayout-pex: `reports/pex.md` (per-net C, t_PD, swing, C_in from both) and the tests that bound their agreement |
| `make extraction-reports` | everything resting on the extraction in one command: views, `reports/lab1.md`, every lab's corners, `reports/pex.md` |
| `make lab2-study` | lab 2's I_SS sweep (every point settled before it is measured; the PMOS load below I_SSmin by VBP and by length, its tau_RD measured per point) and the fitted delay model: `reports/lab2.md` with the errors per scenario and what limits them; plots (t_PD/PDP with LP/PE/HS, tau_RD, the three scenarios) in `build/lab2/`; exits 1 when the paper's model does not describe the points |
| `make block` | delay lines of every logic cell between kit flip-flops, placed by the global placer and routed with OpenROAD-flow-scripts on our VBN/VBP grid; routing, bias-grid, no-buffer, DRC, LVS and STA checks; the CI size, `reports/block_ci.md` |
| `make block-full` | the same with at least 96 MCML instances; `reports/block.md` |
| `.venv/bin/python -m mcml.reports.lab1` | `reports/lab1.md`: lab 1 beside `sg13g2_buf_1`, power crossover plot in `build/reports/` |

Or directly: `.venv/bin/mcml-grade lab1 student.gds --json v.json --junit v.xml`. The grader
prints a table with a verdict per level (template, drc, lvs, extraction, function, swing,
delay); a level that needs one that failed says "not run" and does not pass; the exit
status is 0 only when every level passes. Bad input (missing file, not a GDS, empty layout,
wrong or several top cells, layers the kit does not have, unknown lab) is one line on
stderr and exit status 2.

Everything generated goes into `build/` (git-ignored): GDS, extraction, waveforms, plots.

## The cells and the labs
- `cells/<name>/`: one folder per cell: `cell.py` (a few lines over the stage generator
  `mcml/stage/`), the hand-written CDL, the Verilog model and `datasheet.yaml` (kind, pins,
  function, targets, tolerance, conditions). The registry (`mcml/cells.py`) finds every
  folder; cells, views, block, grader and tests iterate over it, so a new cell of a known
  kind is one new folder. A datasheet with `status: draft` is built and checked by the
  tests and gradable by name, but gets no views and stays out of the block until it passes
  every level (today AND2, OR2, MUX2, XOR2 and XNOR2: the swing of one output pin after
  extraction is short at 125 C, see `reports/headroom.md`).
- Shipped row cells: `mcml_fill_1/2/4`, `mcml_buf_pmos_1/2/4`, `mcml_buf_rppd_1/2/4`,
  `mcml_nand2_pmos_1`, `mcml_nor2_pmos_1`.
- `labs/<lab>/`: teaching material: `lab.md` (the text) and `lab.yaml` (the cells it
  grades, what its skeleton in `tests/cases/` leaves out).
- `labs/lab1`: MCML buffer with triode sg13_lv_pmos loads (`mcml_buf_pmos_1`; drives 2 and 4 beside it).
- `labs/lab2`: the same buffer with an rppd (or rhigh) load (`mcml_buf_rppd_1`; drives 2 and 4 beside it) and the study.
- Lab 3 (issue 10, in progress): `mcml_latch_pmos_1`, a series-gated D latch (kind
  `sequential`, `status: draft`: its swing after extraction is short, `reports/lab3.md`),
  graded by name: `mcml-grade mcml_latch_pmos_1` (function from a clocked sequence
  against the Verilog model, swing, clock-to-Q, setup and hold by bisection).
- Lab 5 (issue 12, in progress): `mcml_c2c_1`, a CML-to-CMOS converter (kind `converter`,
  `status: draft` until it has views): the buffer's MCML input stage with a PMOS
  current-mirror load, two CMOS inverters, full-swing Z into the kit's `sg13g2_dfrbp_1`.
  Graded by name: `mcml-grade mcml_c2c_1` (function, full swing, duty cycle and delay at
  its stated rate driven by `mcml_buf_pmos_1`, and the kit flip-flop capturing Z);
  `python -m mcml.reports.lab5` writes `reports/lab5.md` from that run.
- The KLayout library of our device PCells (and the stage generator as PCell `mcml_buf`) opens in the GUI with
  `klayout -e -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt -rm klayout/mcml_devices.py`.

## Layout of the repository
- `mcml/template.py`: the slice template, every number in one place (`docs/template.md`
  is generated from it).
- `mcml/kit.py`: kit paths from `$PDK_ROOT`, layers from the kit's `.lyp`, rule values
  from the kit's `sg13g2_tech.json`.
- `mcml/devices/`: our PCells for sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh.
- `mcml/stage/`: the MCML stage generator (sizes from `mcml/sizing.py`, NMOS half, loads,
  series-gated stacks) that every cell is composed from; `mcml/logic.py`: the datasheet's
  function, which picks each bench's sensitising input values.
- `mcml/harness/`: DRC, LVS, Magic extraction (R+C with extresist's double-counted coupling
  removed: `pex.py`), klayout-pex extraction (`kpex.py`), ngspice runner, corners.
- `mcml/grader/`: the grading engine and `mcml-grade`.
- `mcml/views/`, `views/<cell>/`: LEF and Liberty generation and the committed views.
- `mcml/block/`: the OpenROAD-flow-scripts block (netlist from the registry, our PDN script
  `pdn.tcl` for the bias lines, the kit cells blocked under them); `mcml/study/`: lab 2's study.
- `tests/`: pytest; `tests/cases/` holds our own (damaged) inputs, built by code.
