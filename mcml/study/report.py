"""`make lab2-study`: sweep, fit, plots into build/lab2/, reports/lab2.md.

    .venv/bin/python -m mcml.study.report [--points N] [--loads pmos,rppd,rhigh]
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import model, sweep
from ..harness.common import BUILD

REPO = Path(__file__).resolve().parents[2]
REPORT = REPO / "reports" / "lab2.md"
PLOTS = BUILD / "lab2"
PAPER = "000_09eb028cc732efb4.txt"


def series_from_rows(rows: list[dict]) -> list[dict]:
    """Fit series: (load, scenario) with the points that simulated. The PMOS load gives
    two scenario (b) series that share the points at and above I_SSmin and differ below
    it: 'pmos' (VBP raised) and 'pmos_l' (longer load); each carries tau_RD measured per
    point on its load, fitted by model.fit_tau_pmos ('tau' is the fitted tau_RD(I_SS))."""
    out = []
    i_p = sweep.i_ss_min_pmos()
    ok = lambda load, sc: [r for r in rows if r["load"] == load and r["scenario"] == sc and r["ok"]]
    for load in sweep.LOADS:
        for sc in ("cl", "fo1"):
            if load in sweep.PMOS_LOADS:
                if sc == "cl":
                    continue
                pts = ok(load, sc) if load == "pmos" else \
                    [r for r in ok("pmos", sc) if r["i_ss_target"] >= i_p * (1 - 1e-3)] + ok(load, sc)
                pts = sorted((r for r in pts if r.get("tau_rd")), key=lambda r: r["i_ss_target"])
            else:
                pts = ok(load, sc)
            if not pts:
                continue
            kind = "cl" if sc == "cl" else ("pmos" if load in sweep.PMOS_LOADS else "res")
            s = {"load": load, "scenario": sc, "kind": kind,
                 "res": None if load in sweep.PMOS_LOADS else load,
                 "i": [r["i_ss_target"] for r in pts], "tpd": [r["tpd"] for r in pts],
                 "power": [r["power"] for r in pts], "swing": [r["swing"] for r in pts]}
            if kind == "pmos":
                s["tau_meas"] = [r["tau_rd"] for r in pts]
                s["tau_fit"] = model.fit_tau_pmos(s["i"], s["tau_meas"], i_p)
                s["tau"] = s["tau_fit"]["pred"]
            out.append(s)
    return out


def regions(v: dict, res: str = "rppd") -> tuple[float, float]:
    """The paper's LP / PE / HS boundaries for scenario (a) with one resistor (Fig. 4),
    from the fitted eq. 17: LP below the I_SS where the resistor's term D*C_R/I^2 equals the
    rest (D*(C_MOS + C_L/I)); HS above the I_SS where t_PD comes within 10 % of its value
    at the sweep's top current. PE between."""
    from scipy.optimize import brentq
    c_mos, c_r, c_l = v["c_mos"], v[f"c_r_{res}"], sweep.C_L
    lp = brentq(lambda i: c_r / i ** 2 - (c_mos + c_l / i), 1e-7, 1e-2)
    y = lambda i: c_mos + c_r / i ** 2 + c_l / i
    hs = brentq(lambda i: y(i) - 1.1 * y(sweep.I_MAX), 1e-7, sweep.I_MAX)
    return lp, hs


def _mark_regions(ax, lp: float, hs: float) -> None:
    ax.axvspan(ax.get_xlim()[0], lp * 1e6, color="tab:red", alpha=.07)
    ax.axvspan(hs * 1e6, ax.get_xlim()[1], color="tab:green", alpha=.07)
    for x, t in ((lp, "LP | PE"), (hs, "PE | HS")):
        ax.axvline(x * 1e6, color="grey", lw=.8, ls=":")
        ax.text(x * 1e6, ax.get_ylim()[1], t, fontsize=6, ha="center", va="bottom")


def plots(fit: dict, out: Path) -> list[Path]:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out.mkdir(parents=True, exist_ok=True)
    v = fit["values"]
    lp, hs = regions(v) if "c_r_rppd" in v else (None, None)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(11, 4.2))
    for s in fit["series"]:
        i = np.array(s["i"]) * 1e6
        lab = f"{s['load']} {s['scenario']}"
        line = a1.plot(i, np.array(s["tpd"]) * 1e12, "o", label=f"{lab} sim")[0]
        a1.plot(i, np.array(s["model_tpd"]) * 1e12, "-", color=line.get_color(), label=f"{lab} model")
        a2.plot(i, np.array(s["tpd"]) * np.array(s["power"]) * 1e18, "o-", label=lab)
    for ax, yl in ((a1, "t_PD (ps)"), (a2, "PDP (aJ)")):
        ax.set_xscale("log"); ax.set_xlabel("I_SS (uA)"); ax.set_ylabel(yl); ax.grid(True, which="both", alpha=.3)
    a1.set_yscale("log"); a1.legend(fontsize=6); a2.legend(fontsize=7)
    if lp:
        for ax in (a1, a2):
            _mark_regions(ax, lp, hs)
        a2.set_title("LP / PE / HS: scenario (a), rppd (eq. 17 fit)", fontsize=8)
    p1 = out / "tpd_pdp.png"
    fig.tight_layout(); fig.savefig(p1, dpi=120); plt.close(fig)
    fig, ax = plt.subplots(figsize=(6, 4.2))
    for s in fit["series"]:
        if s["kind"] == "pmos":
            line = ax.plot(np.array(s["i"]) * 1e6, np.array(s["tau_meas"]) * 1e12, "s",
                           label=f"{s['load']}: tau_RD measured on the load")[0]
            ax.plot(np.array(s["i"]) * 1e6, np.array(s["tau"]) * 1e12, "-", color=line.get_color(),
                    label=f"{s['load']}: fitted, k = {s['tau_fit']['k']:.2f}")
            continue
        tau = model.tau_rd_points(s, v, sweep.SWING, sweep.C_L)
        ax.plot(np.array(s["i"]) * 1e6, tau * 1e12, "o", label=f"{s['load']} {s['scenario']} (sim - fit terms)")
    i = np.geomspace(min(min(s["i"]) for s in fit["series"]), sweep.I_MAX, 50)
    for k in ("rppd", "rhigh"):
        if f"c_r_{k}" in v:
            ax.plot(i * 1e6, sweep.SWING * v[f"c_r_{k}"] / i ** 2 * 1e12, "-", label=f"{k}: D*C_R/I^2")
    if "tau_p" in v:
        ax.axhline(v["tau_p"] * 1e12, ls="--", label="pmos: tau_RD,P (fit)")
    ax.axvline(sweep.i_ss_min_pmos() * 1e6, color="grey", lw=.8, ls=":")
    ax.set_xscale("log"); ax.set_yscale("symlog", linthresh=1); ax.set_xlabel("I_SS (uA)")
    ax.set_ylabel("tau_RD (ps)"); ax.grid(True, which="both", alpha=.3); ax.legend(fontsize=6)
    p2 = out / "tau_rd.png"
    fig.tight_layout(); fig.savefig(p2, dpi=120); plt.close(fig)
    # the three scenarios side by side, as the paper's Fig. 6
    fig, (b1, b2) = plt.subplots(1, 2, figsize=(11, 4.2))
    pick = {("rppd", "cl"): "(a) rppd, fixed C_L", ("pmos", "fo1"): "(b) PMOS load, FO1",
            ("rppd", "fo1"): "(c) rppd, FO1"}
    for s in fit["series"]:
        name = pick.get((s["load"], s["scenario"]))
        if not name:
            continue
        i = np.array(s["i"]) * 1e6
        line = b1.plot(i, np.array(s["tpd"]) * 1e12, "o", label=f"{name} sim")[0]
        b1.plot(i, np.array(s["model_tpd"]) * 1e12, "-", color=line.get_color(), label=f"{name} model")
        b2.plot(i, np.array(s["tpd"]) * np.array(s["power"]) * 1e18, "o-", color=line.get_color(), label=name)
    for ax, yl in ((b1, "t_PD (ps)"), (b2, "PDP (aJ)")):
        ax.set_xscale("log"); ax.set_yscale("log"); ax.set_xlabel("I_SS (uA)"); ax.set_ylabel(yl)
        ax.grid(True, which="both", alpha=.3); ax.legend(fontsize=7)
    p3 = out / "scenarios.png"
    fig.tight_layout(); fig.savefig(p3, dpi=120); plt.close(fig)
    return [p1, p2, p3]


def min_pdp(s: dict) -> tuple[float, float]:
    pdp = np.array(s["tpd"]) * np.array(s["power"])
    j = int(np.argmin(pdp))
    return s["i"][j], pdp[j]


def diagnostics(series: list[dict]) -> dict:
    """What limits the errors, measured: the same data fitted (1) jointly with one more
    constant, C_fix, a capacitance per output that does not scale with I_SS (eqs. 13, 17,
    19 take every capacitance as proportional to I_SS, or fixed only for C_L in (a)), and
    (2) each series alone (its own constants), without and with C_fix. In fits of one FO1
    series only C_MOS + C_IN is determined (their covariance is not), so only the errors
    and C_fix are used from them."""
    import warnings
    joint_fix = model.fit(series, sweep.SWING, sweep.C_L, fixed_c=True)
    alone = []
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")      # the C_MOS / C_IN split of one FO1 series
        for s in series:
            a = model.fit([s], sweep.SWING, sweep.C_L)["series"][0]
            b = model.fit([s], sweep.SWING, sweep.C_L, fixed_c=True)
            alone.append((a, b["series"][0], b["values"]["c_fix"]))
    return {"joint_fix": joint_fix, "alone": alone}


PAPER_ERR = {"a": (0.035, 0.01), "b": (0.065, 0.024)}    # the paper's max / mean, its Sec. 4


def scenario_tag(s: dict) -> str:
    if s["scenario"] == "cl":
        return "(a) fixed C_L, eq. 17"
    if s["kind"] == "pmos":
        return ("(b) FO1, eq. 19, VBP below I_SSmin" if s["load"] == "pmos"
                else "(b) FO1, eq. 19, length below I_SSmin")
    return "(c) FO1, eq. 19"


def markdown(rows, fit, seconds, cores, points, extraction: str, diag: dict | None = None) -> str:
    v, sg = fit["values"], fit["sigma"]
    def af(k):
        return f"{v[k] * model.AF_PER_UA:.2f} +/- {sg[k] * model.AF_PER_UA:.2f} aF/uA"
    runs = [r for r in rows if r["scenario"] != "build"]
    lines = [
        "# Lab 2 study: I_SS sweep and the delay model on SG13G2",
        "",
        f"Regenerated by `make lab2-study` ({seconds / 60:.1f} min wall, {cores} parallel "
        f"simulations, {points} I_SS points per load from I_SSmin up, plus "
        f"{sweep.BELOW_PMIN} PMOS points below the load's I_SSmin each way; {len(rows)} points x "
        f"scenarios, {sum(not r['ok'] for r in rows)} not fitted, each with its reason below). "
        f"Model: {PAPER}, eqs. 3-7, 17, 19. "
        "Each point is one cell drawn by the stage generator (rppd/rhigh strips, triode PMOS "
        "loads sized by eqs. 3-4), checked by LVS against its netlist, extracted and "
        "simulated at typical, 27 C. "
        f"Extraction: {extraction}. "
        f"Swing {sweep.SWING} V and NM {sweep.NM} V held; fixed load C_L = {sweep.C_L * 1e15:g} fF per output "
        "in scenario (a). Plots: build/lab2/tpd_pdp.png (t_PD and PDP, LP / PE / HS marked), "
        "build/lab2/tau_rd.png, build/lab2/scenarios.png (the three scenarios, as the paper's "
        "Fig. 6); not committed.",
        "",
        f"Settling: every point is measured only once its output levels have settled to within "
        f"{sweep.SETTLED:.0%} of the swing (bench.settle_residual: three samples of each level, "
        "Aitken's estimate of the distance still to go); a point that had not is simulated again "
        f"with the bench's times stretched ({', '.join(f'x{k}' for k in sweep.STRETCHES)}). "
        f"{sum(1 for r in runs if r.get('stretch', 1) > 1)} of {len(runs)} runs needed a longer "
        "bench (column 'stretch').",
        "",
        "## Errors per scenario, model against simulation",
        "",
        "| scenario | load | points | max error | mean error | paper (max / mean) |",
        "|---|---|---|---|---|---|"]
    for s in fit["series"]:
        tag = scenario_tag(s)
        ref = PAPER_ERR.get(tag[1])
        ref = f"{ref[0]:.1%} / {ref[1]:.1%}" if ref else "-"
        lines.append(f"| {tag} | {s['load']} | {len(s['i'])} | {s['max_err']:.1%} | "
                     f"{s['mean_err']:.1%} | {ref} |")
    lines += ["", f"The paper's errors are on its 28 nm process ({PAPER}, Sec. 4); ours as measured."]
    if diag:
        jf = diag["joint_fix"]
        lines += ["", "## What limits them", "",
                  "The same points fitted again (mcml/study/report.py, diagnostics()): jointly with "
                  "one more constant C_fix, a capacitance per output that does not scale with I_SS, "
                  "which eqs. 13, 17 and 19 take as absent; and each series alone with its own "
                  "constants, without and with C_fix. Magic's wiring C on Z_P of each point "
                  "(column 'wire C' below) is the measured part of C_fix that the layout has.", "",
                  "| scenario | load | joint, paper's model | joint, + C_fix | alone, paper's model | "
                  "alone, + C_fix | C_fix alone (fF) | wire C on Z_P (fF) |",
                  "|---|---|---|---|---|---|---|---|"]
        wire = {(r["load"], r["scenario"], r["i_ss_target"]): r.get("c_wire_zp") for r in rows}
        for s, j, (a, b, cf) in zip(fit["series"], jf["series"], diag["alone"]):
            w = [wire.get((s["load"] if s["load"] != "pmos_l" or i < sweep.i_ss_min_pmos() * (1 - 1e-3)
                           else "pmos", s["scenario"], i)) for i in s["i"]]
            w = [x for x in w if x]
            lines.append(f"| {scenario_tag(s)} | {s['load']} | {s['max_err']:.1%} / {s['mean_err']:.1%} | "
                         f"{j['max_err']:.1%} / {j['mean_err']:.1%} | {a['max_err']:.1%} / {a['mean_err']:.1%} | "
                         f"{b['max_err']:.1%} / {b['mean_err']:.1%} | {cf * 1e15:.2f} | "
                         f"{min(w) * 1e15:.2f}..{max(w) * 1e15:.2f} |")
        lines += ["", f"Joint fit with C_fix: C_fix = {jf['values']['c_fix'] * 1e15:.2f} +/- "
                  f"{jf['sigma']['c_fix'] * 1e15:.2f} fF per output, C_MOS,unit = "
                  f"{jf['values']['c_mos'] * model.AF_PER_UA:.1f}, C_IN,unit = "
                  f"{jf['values']['c_in'] * model.AF_PER_UA:.1f} aF/uA."]
    lines += ["",
              "## Fitted constants (one least-squares fit over all series, scipy curve_fit, 1 sigma)",
              "", f"- C_MOS,unit = {af('c_mos')}", f"- C_IN,unit = {af('c_in')}"]
    for k in ("rppd", "rhigh"):
        if f"c_r_{k}" in v:
            lines.append(f"- C_R,unit ({k}, eq. 16) = {v[f'c_r_' + k] * 1e21:.3g} +/- "
                         f"{sg[f'c_r_' + k] * 1e21:.2g} fF*uA "
                         f"(tau_RD at 50 uA = {sweep.SWING * v['c_r_' + k] / 50e-6 ** 2 * 1e12:.2f} ps)")
    if "tau_p" in v:
        lines.append(f"- tau_RD,P (PMOS load, one fitted constant) = {v['tau_p'] * 1e12:.2f} +/- "
                     f"{sg['tau_p'] * 1e12:.2f} ps")
    lines += ["", "## tau_RD of the triode PMOS load (scenario (b))", "",
              "Measured per point on the load itself (sweep.load_tau: the drawn W, L, ng at the "
              "VBP the replica loop held; R_D = swing / I at V_SD = swing, C_RD the drain's AC "
              "capacitance averaged over the two output levels; tau_RD = R_D C_RD), then fitted "
              "as tau0 above I_SSmin and tau0 (I_SSmin / I_SS)^k below it (model.tau_pmos). "
              "That fitted tau_RD(I_SS) is the tau_RD of eq. 19; C_MOS and C_IN are the shared fit.",
              ""]
    for s in fit["series"]:
        if s["kind"] == "pmos":
            tf = s["tau_fit"]
            lines.append(f"- {s['load']} ({'VBP' if s['load'] == 'pmos' else 'length'} below I_SSmin = "
                         f"{tf['i_min'] * 1e6:.1f} uA): tau0 = {tf['tau0'] * 1e12:.2f} ps, k = {tf['k']:.2f}; "
                         f"fit of tau_RD within {max(abs(e) for e in tf['err']):.1%} of the measured")
    lines += ["", "| load | I_SS (uA) | load device | VBP (V) | R_D (kohm) | C_RD (fF) | tau_RD (ps) |",
              "|---|---|---|---|---|---|---|"]
    for r in rows:
        if r["load"] in sweep.PMOS_LOADS and r.get("tau_rd"):
            lines.append(f"| {r['load']} | {r['i_ss_target'] * 1e6:.3g} | {r['device']} | {r['vbp']:.3f} | "
                         f"{r['r_load'] / 1e3:.2f} | {r['c_rd'] * 1e15:.3f} | {r['tau_rd'] * 1e12:.2f} |")
    lines += ["", "## I_SS range and the power-efficient region", "",
              f"- I_SS,min with the pair sized by eq. 12 (narrowest pair device w = "
              f"{sweep.sizing.CHOICES.w_min} um): {sweep.i_ss_min() * 1e6:.1f} uA (sweep start).",
              f"- I_SS,min for the minimum PMOS load (w = {sweep.sizing.CHOICES.w_min} um, "
              f"eqs. 1, 3-4 at V_SG = {sweep.sizing.CHOICES.vsg} V): {sweep.i_ss_min_pmos() * 1e6:.1f} uA."]
    if "c_r_rppd" in v:
        lp, hs = regions(v)
        lines.append(f"- Scenario (a), rppd (fitted eq. 17): LP below {lp * 1e6:.1f} uA, HS above "
                     f"{hs * 1e6:.1f} uA, PE between (regions() in mcml/study/report.py).")
    lines += ["", "| load, scenario | I_SS at minimum PDP | min PDP | t_PD there |", "|---|---|---|---|"]
    for s in fit["series"]:
        i, p = min_pdp(s)
        j = s["i"].index(i)
        edge = " (sweep edge)" if j in (0, len(s["i"]) - 1) else ""
        lines.append(f"| {s['load']} {s['scenario']} | {i * 1e6:.1f} uA{edge} | {p * 1e18:.1f} aJ | "
                     f"{s['tpd'][j] * 1e12:.1f} ps |")
    lines += ["", "## Points", "",
              "R meas = settled swing / simulated I_SS (the drawn load as simulated), R_D = swing / I_SS target.", "",
              "| load | scenario | I_SS (uA) | load device | stretch | t_PD (ps) | swing (V) | R meas / R_D (kohm) | power (uW) | wire C on Z_P (fF) | |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    f = lambda x, k, d: "" if x is None else f"{x * k:.{d}f}"
    for r in rows:
        rr = (f"{r['r_meas'] / 1e3:.1f} / {r['r_target'] / 1e3:.1f}" if r.get("r_meas") else "")
        note = "" if r["ok"] else f"not fitted: {r['error']}"
        lines.append(f"| {r['load']} | {r['scenario']} | {r['i_ss_target'] * 1e6:.3g} | {r['device']} | "
                     f"x{r.get('stretch', '')} | {f(r.get('tpd'), 1e12, 2)} | {f(r.get('swing'), 1, 3)} | "
                     f"{rr} | {f(r.get('power'), 1e6, 1)} | {f(r.get('c_wire_zp'), 1e15, 2)} | {note} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m mcml.study.report")
    ap.add_argument("--points", type=int, default=sweep.POINTS)
    ap.add_argument("--loads", default=",".join(sweep.LOADS))
    ap.add_argument("--report", type=Path, default=REPORT)
    ap.add_argument("--jobs", type=int, default=None, help="parallel simulations (default: every core)")
    a = ap.parse_args(argv)
    workers = a.jobs or len(os.sched_getaffinity(0))
    t0 = time.monotonic()
    rows = sweep.run(a.loads.split(","), a.points, workers=workers)
    PLOTS.mkdir(parents=True, exist_ok=True)
    (PLOTS / "study.json").write_text(json.dumps(rows, indent=1))
    series = series_from_rows(rows)
    fit = model.fit(series, sweep.SWING, sweep.C_L)
    plots(fit, PLOTS)
    seconds = time.monotonic() - t0
    a.report.parent.mkdir(parents=True, exist_ok=True)
    a.report.write_text(markdown(rows, fit, seconds, workers, a.points, sweep.EXTRACTION,
                                 diagnostics(series)))
    print(a.report.read_text())
    if not model.trustworthy(fit):
        print("lab2-study: the paper's model does not describe these points within "
              "model.trustworthy's bounds (see 'What limits them' in the report)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
