"""Every bound on a grading run, in one place: the time each tool call may take, the
time a whole submission may take, and how large a submitted GDS may be.

A reference cell is about 13 kB and 200 shapes and grades in about a minute
(reports/grading.md); the bounds below leave a wide margin for honest student layouts
and stop one that would hang a tool or fill memory before it holds up a class."""
from __future__ import annotations

import os

# Seconds one call of each tool may run before its whole process group is ended.
TOOL_SECONDS = {
    "drc": 300,          # the kit's run_drc.py (about 30 s on a reference)
    "lvs": 180,          # the kit's run_lvs.py (about 7 s)
    "extraction": 120,   # Magic R+C extraction (under 1 s)
    "spice": 600,        # one ngspice deck in grading, reports and studies (about 1 s in grading)
    "characterisation": 3600,  # one Liberty deck, nine DUTs of a cell (mcml_buf_pmos_4 went
                               # past 600 s with eight test workers sharing the cores)
    "yosys": 60,         # evaluating the lab's Verilog model
    "verilog": 60,       # iverilog + vvp: a sequential cell's Verilog model on its sequence
    "kpex": 900,         # klayout-pex, the second extractor (about 6 s a cell)
    "orfs": 7200,        # one whole ORFS flow of the block (make block: 1673 s on a loaded machine)
    "other": 1800,       # any other tool run through harness.common.run
}

# Seconds one submission may take in a class run, all levels together; a backstop for
# hangs outside a tool call (reading a pathological GDS, a stuck Python level).
SUBMISSION_SECONDS = 1800

# A submitted GDS is refused, before any tool runs, when it is larger than this...
MAX_GDS_BYTES = 10 * 1024 * 1024
# ...or holds more shapes than this once its hierarchy is expanded (counted without
# flattening, so an array of a billion copies is refused as quickly as a plain one).
MAX_SHAPES = 100_000

# Address space of one submission's grading process in a class run, so that memory
# stays bounded by the --jobs setting (jobs x this).
MEMORY_BYTES = 4 * 1024 ** 3


def tightened(name: str, limit: int) -> int:
    """`limit`, or less when MCML_LIMITS="drc=5,submission=30,memory=..." says so. It can
    only tighten (tests use it to make a tool time out on purpose); a looser value is
    ignored."""
    for item in os.environ.get("MCML_LIMITS", "").split(","):
        key, _, value = item.partition("=")
        if key.strip() == name and value.strip():
            limit = min(limit, int(value))
    return limit


def tool_seconds(tool: str) -> int:
    return tightened(tool, TOOL_SECONDS[tool])


def submission_seconds() -> int:
    return tightened("submission", SUBMISSION_SECONDS)


def memory_bytes() -> int:
    return tightened("memory", MEMORY_BYTES)
