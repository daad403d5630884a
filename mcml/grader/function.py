"""The function level: extracted netlist in ngspice vs the lab's Verilog model (yosys eval)."""
from __future__ import annotations

import itertools
import re
import subprocess
from pathlib import Path

from .. import kit
from ..harness import corners as corners_mod
from ..harness import spice
from ..harness.common import run_bounded


def logical_inputs(datasheet: dict) -> list[str]:
    """Differential inputs by their base name: A_P/A_N -> A."""
    return sorted({p[:-2] for p in datasheet["pins"]["inputs"] if p.endswith(("_P", "_N"))})


def logical_outputs(datasheet: dict) -> list[str]:
    return sorted({p[:-2] for p in datasheet["pins"]["outputs"] if p.endswith(("_P", "_N"))})


def input_vectors(datasheet: dict) -> list[dict[str, int]]:
    names = logical_inputs(datasheet)
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def verilog_expected(verilog: Path, module: str, vectors: list[dict[str, int]],
                     outputs: list[str]) -> list[dict[str, int]]:
    """Evaluate the Verilog model with yosys for each vector (P pin = bit, N pin = ~bit)."""
    kit.require_tool("yosys")
    cmds = [f"read_verilog {verilog}", f"prep -top {module}"]
    for vec in vectors:
        sets = " ".join(f"-set {n}_P {b} -set {n}_N {1 - b}" for n, b in vec.items())
        shows = " ".join(f"-show {o}_P" for o in outputs)
        cmds.append(f"eval {sets} {shows}")
    status, stdout = run_bounded(["yosys", "-p", "; ".join(cmds)], "yosys",
                                 stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
    if status != 0:
        raise RuntimeError(f"yosys could not evaluate {verilog.name}: {stdout[-400:]}")
    values = re.findall(r"Eval result: \\(\w+)_P = 1'([01x])", stdout)
    if len(values) != len(vectors) * len(outputs):
        raise RuntimeError(f"yosys gave {len(values)} results for {len(vectors)} vectors")
    expected = []
    for i in range(len(vectors)):
        chunk = values[i * len(outputs):(i + 1) * len(outputs)]
        expected.append({name: int(bit) for name, bit in chunk})
    return expected


def conditions(datasheet: dict):
    for corner in datasheet["conditions"]["corners"]:
        for temp in datasheet["conditions"]["temperatures"]:
            yield corners_mod.CORNERS[corner], temp


def check_function(lab, netlist: Path, workdir: Path, jobs, progress):
    from .. import bench
    ds = lab.datasheet
    vectors = input_vectors(ds)
    outputs = logical_outputs(ds)
    expected = verilog_expected(lab.file("verilog"), lab.cell, vectors, outputs)
    conds = list(conditions(ds))
    jobs_list = [(bench.logic_deck(ds, netlist, corner, temp, vectors),
                  workdir / f"{corner.name}_{temp}", f"logic_{corner.name}_{temp}")
                 for corner, temp in conds]
    results = spice.run_many(jobs_list, workers=jobs, progress=progress is not None)
    mismatches, table = [], []
    for (corner, temp), res in zip(conds, results):
        if not res.ok:
            mismatches.append(f"{corner.name} {temp} C: simulation failed ({res.reason})")
            continue
        for i, (vec, exp) in enumerate(zip(vectors, expected)):
            for out in outputs:
                key = f"vd_{out.lower()}_{i}"
                vd = res.measures.get(key)
                got = None if vd is None else int(vd > 0)
                table.append({"corner": corner.name, "temp": temp, "vector": vec,
                              "output": out, "vd": vd, "expected": exp[out]})
                if got != exp[out]:
                    mismatches.append(f"{corner.name} {temp} C {vec}: {out}={got}, "
                                      f"model says {exp[out]}")
    if mismatches:
        return False, f"{len(mismatches)} mismatches: {mismatches[0]}", {"mismatches": mismatches,
                                                                           "table": table}
    return True, (f"{len(vectors)} vectors x {len(conds)} conditions match "
                  f"{lab.file('verilog').name}"), {"table": table}
