"""`make block`: generate, run ORFS, check everything, write reports/block.md."""
from __future__ import annotations

import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, template
from ..harness.common import ToolError
from ..harness.drc import DrcResult, run_drc
from ..harness.lvs import LvsResult, run_lvs
from . import checks
from .design import BLOCK_DIR, CORE_UM, DESIGN, Design, ViewError, write_design
from .flow import FlowRun, orfs_flow, run_flow

REPORT = Path(__file__).resolve().parents[2] / "reports" / "block.md"


def kit_libs(corner: str = "typ") -> list[Path]:
    """The kit's stdcell Liberty the platform reads, for OpenSTA."""
    lib = orfs_flow() / "platforms" / "ihp-sg13g2" / "lib"
    return sorted(lib.glob(f"sg13g2_stdcell_{corner}_*.lib"))


@dataclass
class BlockResult:
    design: Design
    flow: FlowRun
    route_violations: int
    placement_problems: list[str]
    sta: checks.StaResult
    drc: DrcResult
    lvs: LvsResult
    seconds: dict[str, float] = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return (self.route_violations == 0 and not self.placement_problems
                and self.sta.clean and self.drc.clean and self.lvs.match)


def our_masters(design: Design) -> set[str]:
    return {v.name for v in design.views}


def check_block(design: Design, flow: FlowRun, out: Path) -> BlockResult:
    t = {}
    start = time.monotonic()
    violations = checks.route_violations(flow.logs / "5_2_route.log",
                                         flow.reports / "5_route_drc.rpt")
    pl = checks.parse_placement(checks.dump_placement(flow.odb, out).read_text())
    problems = checks.check_placement(pl, design.netlist.group, our_masters(design))
    sta = checks.run_sta(kit_libs() + [v.libs["typ"] for v in design.views],
                         flow.results / "6_final.v", flow.results / "6_final.sdc",
                         flow.results / "6_final.spef", DESIGN, out / "sta",
                         unrouted=tuple(sorted(pl.special & set(template.BIAS_PINS))))
    t["checks"] = time.monotonic() - start
    start = time.monotonic()
    drc = run_drc(flow.gds, DESIGN, out / "drc")
    t["drc"] = time.monotonic() - start
    start = time.monotonic()
    cdl = checks.write_block_cdl(flow.odb, [v.cdl for v in design.views], out / "lvs_in" / f"{DESIGN}.cdl")
    lvs = run_lvs(flow.gds, cdl, DESIGN, out / "lvs", run_mode="deep")
    t["lvs"] = time.monotonic() - start
    return BlockResult(design, flow, violations, problems, sta, drc, lvs, t)


def report(r: BlockResult) -> str:
    m = r.flow.metrics()
    ours = [v.name for v in r.design.views]
    t = dict(flow=r.flow.seconds, **r.seconds)
    verdict = lambda ok: "pass" if ok else "FAIL"
    return f"""# Block: our cells placed and routed with OpenROAD-flow-scripts

Written by `make block` (mcml/block/run.py); the routed result stays in build/block/.
Cells from mcml.cells.CELLS: {', '.join(ours)}; kit cells: sg13g2_dfrbp_1, two sg13g2_buf_1,
and the flow's fillers. Core {CORE_UM:g} x {CORE_UM:g} um, one clean
`make` of ORFS (platform ihp-sg13g2).

| item | value |
|---|---|
| die area (um^2) | {m['finish__design__die__area']:.0f} |
| core area (um^2) | {m['finish__design__core__area']:.0f} |
| standard-cell area (um^2) | {m['finish__design__instance__area__stdcell']:.1f} |
| instances (without fillers) | {m['finish__design__instance__count']} |
| utilisation | {100 * m['finish__design__instance__utilization']:.2f} % |
| worst slack, typ (ns, OpenSTA with SPEF) | {r.sta.worst_slack} |
| WNS / TNS (ns) | {r.sta.wns} / {r.sta.tns} |
| detailed-routing violations | {r.route_violations} |
| placement check (row, abutment, bias ports) | {verdict(not r.placement_problems)} |
| OpenSTA (Liberty bound, SPEF annotated, check_setup) | {verdict(r.sta.clean)} |
| run_drc.py --no_density | {r.drc.summary()} |
| run_lvs.py deep vs write_cdl + kit CDL + ours | {r.lvs.summary()} |
| run time: ORFS / checks / DRC / LVS (s) | {t['flow']:.0f} / {t['checks']:.0f} / {t['drc']:.0f} / {t['lvs']:.0f} |

The utilisation is low on purpose: the platform's power grid needs a core of 100 um
or more, and the block holds one of each cell. Our cells, then the two kit drivers, are
one hand-placed abutting group from the left end of a row, so their Metal2 VBN/VBP
tracks form one unbroken line. VBN and VBP are special nets: the router leaves them
alone (routed as ordinary nets, it stopped with DRT-0206 on the abutting pins), each
port is a Metal2 pin from the die edge onto its line, and the placement check sees that
the pins meet the first cell's tracks and that no kit cell breaks the run. For the same
reason the two bias ports are the only drivers OpenSTA may find without parasitics.
Signal pins are reached by a Via1 on a vertical Metal2 track (docs/template.md).
"""


def run_block(entries=None, write_report: bool = True, root: Path | None = None) -> BlockResult:
    """root: where everything goes (build/block by default; tests use their own)."""
    kit.pdk_root()
    root = Path(root or BLOCK_DIR).resolve()   # the tools run in their own folders
    design = write_design(root / "design", entries)
    flow = run_flow(design, root / "orfs")
    result = check_block(design, flow, root / "checks")
    if write_report:
        REPORT.parent.mkdir(exist_ok=True)
        REPORT.write_text(report(result))
    return result


def main() -> int:
    try:
        r = run_block()
    except (ToolError, ViewError) as err:
        print(f"block: {err}", file=sys.stderr)
        return 1
    print(f"block: route violations {r.route_violations}, placement "
          f"{'ok' if not r.placement_problems else r.placement_problems}, sta "
          f"{'ok' if r.sta.clean else r.sta.problems}, drc {r.drc.summary()}, "
          f"lvs {r.lvs.summary()}; report {REPORT}")
    return 0 if r.ok else 1
