# Lixel MCML cell labs for IHP SG13G2

Graded MOS current-mode logic (MCML) layout labs on the open IHP SG13G2 kit: a
differential slice template that shares rows with `sg13g2_stdcell`, our own KLayout device
PCells, reference cells with hand-written CDL and datasheets, and one grader that checks a
student's layout level by level (template, DRC, LVS, extraction, function, swing, delay)
from -40 to 125 C. The delay model follows `../shared/references/000_09eb028cc732efb4.txt`.

## The two commands

    make all     # venv + packages, tool check, build every cell, grade every reference lab
    make test    # the test suite (what .ci/run calls)

Needs `$PDK_ROOT/ihp-sg13g2`, KLayout 0.30, Magic, Netgen, ngspice and Yosys on PATH, and
`$PYTHON_EXE` with the kit's script requirements (klayout, docopt, pandas). A missing
tool stops `make` with one line that names it.

## Everyday targets

| target | what it does |
|---|---|
| `make cells` | every cell to `build/gds/<cell>.gds` (top cell of the same name) |
| `make grade LAB=lab1 [GDS=student.gds]` | grade one layout (default: the reference) |
| `make views` | LEF and Liberty of every row cell (committed, must regenerate identically) |
| `make corners LAB=lab1` | every corner of cornerMOSlv.lib into `reports/` |
| `make lab2-study` | the I_SS sweep and fitted delay model of lab 2 |

Or directly: `.venv/bin/mcml-grade lab1 student.gds --json v.json --junit v.xml`.

Everything generated goes into `build/` (git-ignored): GDS, extraction, waveforms.

## Layout of the repository
- `mcml/template.py`: the slice template, every number in one place (`docs/template.md`
  is generated from it).
- `mcml/kit.py`: kit paths from `$PDK_ROOT`, layers from the kit's `.lyp`, rule values
  from the kit's `sg13g2_tech.json`.
- `mcml/devices/`: our PCells for sg13_lv_nmos, sg13_lv_pmos, rppd, rhigh.
- `mcml/harness/`: DRC, LVS, Magic extraction, ngspice runner, corners.
- `mcml/grader/`: the grading engine and `mcml-grade`.
- `labs/<lab>/`: PCell source, hand-written CDL, Verilog model, datasheet, lab text.
- `tests/`: pytest; `tests/cases/` holds our own (damaged) inputs, built by code.
