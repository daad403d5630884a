"""`make block`: generate, run ORFS, check everything, write reports/block.md."""
from __future__ import annotations

import pickle
import shutil
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, template
from ..harness.common import ToolError
from ..harness.drc import DrcResult, run_drc
from ..harness.lvs import LvsResult, run_lvs
from . import checks
from . import kit_access
from .design import (BLOCK_DIR, DESIGN, MIN_MCML, Design, ViewError, ci_lines, collect_views,
                     write_design)
from .flow import FlowRun, orfs_flow, run_flow

REPORT = Path(__file__).resolve().parents[2] / "reports" / "block.md"          # make block-full
CI_REPORT = REPORT.with_name("block_ci.md")                                      # make block
PICTURE_MAX_BYTES = 200_000    # a picture this small is committed beside the report


def kit_libs(corner: str = "typ") -> list[Path]:
    """The kit's stdcell Liberty the platform reads, for OpenSTA."""
    lib = orfs_flow() / "platforms" / "ihp-sg13g2" / "lib"
    return sorted(lib.glob(f"sg13g2_stdcell_{corner}_*.lib"))


@dataclass
class BlockResult:
    design: Design
    flow: FlowRun
    route_violations: int
    placement: checks.Placement
    bias_problems: list[str]
    blocked_used: list[str]
    net_problems: list[str]
    sta: checks.StaResult
    drc: DrcResult
    lvs: LvsResult
    seconds: dict[str, float] = field(default_factory=dict)
    effort: dict[str, checks.RouteEffort] = field(default_factory=dict)   # grt, drt

    @property
    def ok(self) -> bool:
        return (self.route_violations == 0 and not self.bias_problems and not self.blocked_used
                and not self.net_problems and self.sta.clean and self.drc.clean and self.lvs.match)


def our_masters(design: Design) -> set[str]:
    return {v.name for v in design.views}


def check_block(design: Design, flow: FlowRun, out: Path) -> BlockResult:
    t = {}
    start = time.monotonic()
    ours = our_masters(design)
    violations = checks.route_violations(flow.logs / "5_2_route.log",
                                         flow.reports / "5_route_drc.rpt")
    pl = checks.parse_placement(checks.dump_placement(flow.odb, out).read_text())
    bias = checks.check_bias_grid(pl, ours)
    blocked = checks.blocked_kit_cells(pl, design.dont_use)
    nets = checks.mcml_net_problems(design.netlist.instances,
                                    (flow.results / "6_final.v").read_text(), ours)
    sta = checks.run_sta(kit_libs() + [v.libs["typ"] for v in design.views],
                         flow.results / "6_final.v", flow.results / "6_final.sdc",
                         flow.results / "6_final.spef", DESIGN, out / "sta",
                         unrouted=template.BIAS_PINS)
    t["checks"] = time.monotonic() - start
    start = time.monotonic()
    drc = run_drc(flow.gds, DESIGN, out / "drc")
    t["drc"] = time.monotonic() - start
    start = time.monotonic()
    cdl = checks.write_block_cdl(flow.odb, [v.cdl for v in design.views], out / "lvs_in" / f"{DESIGN}.cdl")
    lvs = run_lvs(flow.gds, cdl, DESIGN, out / "lvs", run_mode="deep")
    t["lvs"] = time.monotonic() - start
    effort = {"grt": checks.route_effort(flow.logs / "5_1_grt.log"),
              "drt": checks.route_effort(flow.logs / "5_2_route.log")}
    return BlockResult(design, flow, violations, pl, bias, blocked, nets, sta, drc, lvs, t, effort)


KIT_KINDS = (("fill", ("sg13g2_fill", "sg13g2_decap")), ("buffer", ("clkbuf", "sg13g2_buf")))


def kind(master: str, ours: set[str]) -> str:
    if master in ours:
        return master
    for name, parts in KIT_KINDS:
        if any(p in master for p in parts):
            return f"kit {name}"
    return f"kit {master}"


def picture(r: BlockResult, out: Path) -> Path:
    """The placed block: every instance a box coloured by cell kind, the bias lines on top."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Rectangle

    pl, ours = r.placement, our_masters(r.design)
    kinds = sorted({kind(i.master, ours) for i in pl.insts.values()})
    cmap = plt.get_cmap("tab10")
    colour = {k: cmap(n % 10) for n, k in enumerate(kinds)}
    colour["kit fill"] = (0.88, 0.88, 0.88, 1.0)
    um = 1.0 / pl.dbu
    fig, ax = plt.subplots(figsize=(7.5, 7.5))
    for i in pl.insts.values():
        x0, y0, x1, y1 = (v * um for v in i.box)
        ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor=colour[kind(i.master, ours)],
                               edgecolor="white", linewidth=0.2))
    line_colour = {"VBN": "navy", "VBP": "darkred"}
    for net, wires in pl.wires.items():
        for layer, b in wires:
            if layer == "Metal2":
                ax.plot([b[0] * um, b[2] * um], [(b[1] + b[3]) / 2 * um] * 2,
                        color=line_colour.get(net, "k"), linewidth=0.3)
    c = [v * um for v in pl.core]
    ax.set_xlim(c[0] - 2, c[2] + 2)
    ax.set_ylim(c[1] - 2, c[3] + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{DESIGN}: placed by the global placer; VBN (blue) / VBP (red) lines")
    ax.legend(handles=[Patch(color=colour[k], label=k) for k in kinds],
              loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=3, fontsize=7)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


def counts(r: BlockResult) -> tuple[Counter, Counter, int, int]:
    """(our masters, kit masters without fill) counted, rows holding a cell of ours, rows."""
    ours = our_masters(r.design)
    insts = r.placement.insts.values()
    mcml = Counter(i.master for i in insts if i.master in ours)
    kit = Counter(i.master for i in insts if i.master not in ours)
    ys = {i.box[1] for i in insts if i.master in ours}
    return mcml, kit, len(ys), len(r.placement.rows)


def report(r: BlockResult, picture_link: str, seconds_total: float, target: str) -> str:
    m = r.flow.metrics()
    mcml, kit, rows_ours, rows = counts(r)
    fill = sum(n for c, n in kit.items() if kind(c, set()) == "kit fill")
    t = dict(flow=r.flow.seconds, **r.seconds)
    verdict = lambda problems: "pass" if not problems else f"FAIL ({len(problems)}: {problems[0][:200]})"
    acc = kit_access.kit_access()
    study = kit_access.track_study()
    from .flow import CORES
    ours_insts = [i.name for i in r.design.netlist.instances if i.ours]
    n_lines = len({n.split("_s")[0] for n in ours_insts})
    stages = len(ours_insts) // n_lines
    table = "\n".join(f"| {c} | {n} |" for c, n in sorted(mcml.items()))
    kit_table = "\n".join(f"| {c} | {n} |" for c, n in sorted(kit.items()) if kind(c, set()) != "kit fill")
    best = min(study, key=lambda r: (r[3], r[2]))
    study_rows = "\n".join(f"| {a:.2f} | {b:.2f} | {p} | {c} |" for a, b, p, c in study)
    return f"""# Block: a bank of MCML delay lines placed and routed with OpenROAD-flow-scripts

Written by `{target}` (mcml/block/run.py); the routed result stays in build/block/.
The netlist is written from mcml.cells.CELLS (mcml/block/design.py): {n_lines}
delay lines, each a kit flip-flop (Q / Q_N) into {stages} cells of ours (every logic cell
of the registry in turn) into one kit flip-flop per output wire. Placed by the global
placer, no cell hand-placed; VBN/VBP from our bias grid (mcml/block/pdn.tcl). One clean
`make` of ORFS (platform ihp-sg13g2) on {CORES} threads (NUM_CORES), on a shared machine:
run times are wall-clock seconds of this run. The CI block (`make block`, the tests) is
the same netlist with fewer lines; `make block-full` holds at least {MIN_MCML} cells of ours.

![placed block]({picture_link})

| item | value |
|---|---|
| MCML instances | {sum(mcml.values())} |
| kit instances (without fill) / fill and decap | {sum(kit.values()) - fill} / {fill} |
| rows holding MCML cells / rows | {rows_ours} / {rows} |
| core (um) | {r.design.core_um:g} x {r.design.core_um:g} |
| standard-cell area (um^2) | {m['finish__design__instance__area__stdcell']:.1f} |
| utilisation | {100 * m['finish__design__instance__utilization']:.1f} % |
| detailed-routing violations | {r.route_violations} |
| pin access in global / detailed routing (s) | {r.effort['grt'].pin_access_s:.0f} / {r.effort['drt'].pin_access_s:.0f} |
| detailed routing: iterations / step (s) | {r.effort['drt'].iterations} / {r.effort['drt'].step_s:.0f} |
| bias grid: every MCML VBN/VBP pin under a line of its net, lines strapped | {verdict(r.bias_problems)} |
| kit cells blocked under the lines in the block | {verdict(r.blocked_used)} |
| MCML nets in the routed netlist as designed (no kit buffer) | {verdict(r.net_problems)} |
| OpenSTA typ with SPEF: worst slack / WNS / TNS (ns) | {r.sta.worst_slack} / {r.sta.wns} / {r.sta.tns} |
| OpenSTA checks (Liberty bound, SPEF annotated, check_setup) | {verdict(r.sta.problems)} |
| run_drc.py --no_density on the merged GDS | {r.drc.summary()} |
| run_lvs.py deep vs write_cdl + kit CDL + ours | {r.lvs.summary()} |
| run time: ORFS / checks / DRC / LVS / total (s) | {t['flow']:.0f} / {t['checks']:.0f} / {t['drc']:.0f} / {t['lvs']:.0f} / {seconds_total:.0f} |

| MCML cell | instances |
|---|---|
{table}

| kit cell (fill and decap left out) | instances |
|---|---|
{kit_table}

## Bias pins and the kit cells under the lines

The bias pins stay `USE SIGNAL` in the LEF: the Liberty states them as input pins with a
characterised capacitance and no arcs, and a LEF `USE POWER` pin that Liberty calls a
signal pin is two contradicting views of one pin. What makes the tools treat VBN/VBP as
supplies is the net: the block flow connects them with `add_global_connection -power`
and declares them `-secondary_power` of the core domain, so they are special supply nets
that pin placement, the placer, the resizer and the router leave to pdngen.

Kit cells: by the kit's LEF pin shapes and its DEFAULT Via1 definitions, {acc.n_blocked_pins} of the
{acc.pins} signal pins of the kit's {acc.cells} cells have no Via1 whose Metal2 pad keeps Mn.b from
the lines at the template's tracks (N and FS rows), in {len(acc.blocked_cells)} cells, kept out of the
block by DONT_USE_CELLS: {', '.join(acc.blocked_cells)}.
Moving the tracks instead (every VBN / VBP pair on the 0.42 um grid, VBN below and VBP
above the NWell edge) gives:

| VBN y (um) | VBP y (um) | blocked kit pins | blocked kit cells |
|---|---|---|---|
{study_rows}

The fewest blocked cells: VBN {best[0]:g} / VBP {best[1]:g} um ({best[2]} pins in {best[3]} cells);
the template's tracks (VBN {template.VBN_Y:g}, VBP {template.VBP_Y:g}) block {acc.n_blocked_pins} pins in {len(acc.blocked_cells)} cells.
The tracks sit over the tail and load gates of every cell of ours, so moving them means
redrawing every cell and its views; the tracks stay and the blocked cells are DONT_USE.
"""


def publish(result: BlockResult, root: Path, seconds: float, path: Path = REPORT) -> Path:
    """The markdown report and the picture (beside the report when small, else in root)."""
    png = picture(result, root / "block.png")
    link = str(png)
    if png.stat().st_size < PICTURE_MAX_BYTES:
        shutil.copyfile(png, path.with_suffix(".png"))
        link = path.with_suffix(".png").name
    path.parent.mkdir(exist_ok=True)
    target = "make block-full" if path == REPORT else "make block"
    path.write_text(report(result, link, seconds, target))
    return path


def run_block(entries=None, write_report: bool = True, root: Path | None = None,
              lines: int | None = None, report_path: Path = REPORT) -> BlockResult:
    """root: where everything goes (build/block by default; tests use their own)."""
    kit.pdk_root()
    start = time.monotonic()
    root = Path(root or BLOCK_DIR).resolve()   # the tools run in their own folders
    design = write_design(root / "design", entries, lines)
    flow = run_flow(design, root / "orfs")
    result = check_block(design, flow, root / "checks")
    (root / "result.pickle").write_bytes(pickle.dumps(result))   # for `report` without a rerun
    if write_report:
        publish(result, root, time.monotonic() - start, report_path)
    return result


def main(full: bool = False) -> int:
    """full: the MIN_MCML design (make block-full); else the CI block (make block)."""
    path = REPORT if full else CI_REPORT
    try:
        r = run_block(root=BLOCK_DIR / ("full" if full else "ci"), lines=None if full else ci_lines(collect_views()),
                      report_path=path)
    except (ToolError, ViewError) as err:
        print(f"block: {err}", file=sys.stderr)
        return 1
    print(f"block: route violations {r.route_violations}, bias grid "
          f"{'ok' if not r.bias_problems else r.bias_problems[:3]}, blocked kit cells "
          f"{r.blocked_used or 'none'}, MCML nets {'ok' if not r.net_problems else r.net_problems[:3]}, "
          f"sta {'ok' if r.sta.clean else r.sta.problems}, drc {r.drc.summary()}, "
          f"lvs {r.lvs.summary()}; report {path}")
    return 0 if r.ok else 1
