"""MCML stage sizing from the reference paper's design equations, with SG13G2 constants
fitted on the kit's own models (ngspice, psp103).

Equation numbers refer to /work/shared/references/000_09eb028cc732efb4.txt.
Conventions: `swing` is the single-ended swing Delta = I_SS * R_D (eq. 1); the paper's
V_swing is the differential one, 2 * Delta (eq. 2). Lengths in um, currents in A.

The fitted constants live in labs/sizing_fit.yaml, written by
    .venv/bin/python -m mcml.sizing --fit
which also writes reports/sizing_fit.md. Nothing here is a typed-in process value.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
import yaml

from .harness.common import BUILD
from .harness.corners import CORNERS

REPO = Path(__file__).resolve().parents[1]
FIT_FILE = REPO / "labs" / "sizing_fit.yaml"
REPORT_FILE = REPO / "reports" / "sizing_fit.md"
FIT_COMMAND = ".venv/bin/python -m mcml.sizing --fit"
GRID = 0.005          # the kit's layout grid: every drawn width snaps to it


# Design choices (not process facts): lengths and bias points the labs size around.
@dataclass(frozen=True)
class Choices:
    l_n: float = 0.13       # differential pair: minimum length, for speed
    l_p: float = 0.20       # triode load: a little longer than minimum, for a flatter R(V)
    l_tail: float = 1.00    # tail: long, so its current moves little with its V_DS, which
                            # at the slow corner (1.08 V) sits ~0.25 V below the mirror's
    vsg: float = 0.95       # load V_SG at typical (VBP = VDD - vsg): leaves the replica loop
                            # room to lower VBP at the slow corner and raise it at -40 C
    vbn: float = 0.60       # tail gate bias at typical
    w_min: float = 0.30     # narrowest device we draw (one contact + enclosure fits)


CHOICES = Choices()


# -- the paper's equations ----------------------------------------------------
def gain_from_nm(swing: float, nm: float) -> float:
    """A_V from eq. 10 (000_09eb028cc732efb4.txt), with V_swing = 2 * swing (eq. 2)."""
    if not 0 < nm < swing:
        raise ValueError(f"noise margin {nm} V must lie between 0 and the swing {swing} V")
    return math.sqrt(2) / (1 - nm / swing)


def nm_from_gain(swing: float, a_v: float) -> float:
    """Eq. 10 forwards: the noise margin a gain gives."""
    return swing * (1 - math.sqrt(2) / a_v)


def w_n(i_ss: float, swing: float, nm: float, ucox_n: float, l_n: float) -> float:
    """Differential pair width (um) from eq. 12; ucox_n in A/V^2."""
    a_v = gain_from_nm(swing, nm)
    return 2 * i_ss * (a_v / (2 * swing)) ** 2 * 2 * l_n / ucox_n


def r_d(i_ss: float, swing: float) -> float:
    """Load resistance for a single-ended swing (eq. 1)."""
    return swing / i_ss


def r_triode(w_p: float, l_p: float, vsg: float, ucox_p: float, vtp: float, rdsw: float) -> float:
    """Triode PMOS load resistance, eqs. 3-4; rdsw in ohm*um."""
    r_int = 1.0 / (ucox_p * (w_p / l_p) * (vsg - vtp))
    return r_int / (1 - (rdsw / w_p) / r_int)


def w_p(r_target: float, l_p: float, vsg: float, ucox_p: float, vtp: float, rdsw: float) -> float:
    """Invert eqs. 3-4 for W_p (um). R_DS/R_int = rdsw*ucox_p*(V_SG-|V_Tp|)/L_p does not depend
    on W_p, so R_D scales as 1/W_p and the inverse is closed-form."""
    ratio = rdsw * ucox_p * (vsg - vtp) / l_p
    if vsg <= vtp or ratio >= 1:
        raise ValueError(f"V_SG = {vsg} V gives no triode resistance with these constants")
    return l_p / (ucox_p * (vsg - vtp) * r_target * (1 - ratio))


def w_tail(i_ss: float, vbn: float, ucox_t: float, vtn_t: float, l_tail: float) -> float:
    """Tail width (um) for I_SS at VBN, square law in saturation."""
    vov = vbn - vtn_t
    if vov <= 0:
        raise ValueError(f"VBN {vbn} V is below the tail threshold {vtn_t:.3f} V")
    return 2 * i_ss * l_tail / (ucox_t * vov ** 2)


def snap(width: float, minimum: float = CHOICES.w_min) -> float:
    return round(max(minimum, round(width / GRID) * GRID), 3)


# -- sizing a stage -----------------------------------------------------------
@dataclass(frozen=True)
class Sizes:
    w_n: float
    l_n: float
    w_p: float
    l_p: float
    w_tail: float
    l_tail: float
    a_v: float
    r_d: float

    def as_dict(self) -> dict:
        return asdict(self)


def load_fit(path: Path = FIT_FILE) -> dict:
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run `{FIT_COMMAND}`")
    return yaml.safe_load(path.read_text())["constants"]


def size_stage(i_ss: float, swing: float, nm: float, choices: Choices = CHOICES,
               fit: dict | None = None) -> Sizes:
    """Every device of a one-pair MCML stage with a triode PMOS load, snapped to the grid."""
    c = fit or load_fit()
    return Sizes(
        w_n=snap(w_n(i_ss, swing, nm, c["ucox_n"], choices.l_n)), l_n=choices.l_n,
        w_p=snap(w_p(r_d(i_ss, swing), choices.l_p, choices.vsg, c["ucox_p"], c["vtp"], c["rdsw_p"])),
        l_p=choices.l_p,
        w_tail=snap(w_tail(i_ss, choices.vbn, c["ucox_tail"], c["vtn_tail"], choices.l_tail)),
        l_tail=choices.l_tail, a_v=gain_from_nm(swing, nm), r_d=r_d(i_ss, swing))


# -- the fit ------------------------------------------------------------------
FIT_TEMP = 27
FIT_VDS_N = 0.50                    # pair device V_DS at balance (source ~0.5 V, drain ~1.0 V)
FIT_ID_N = (10e-6, 25e-6, 50e-6)    # per-device current = I_SS / 2 for I_SS 20..100 uA
FIT_W_N = (0.5, 1.0, 2.0)
FIT_VSD_P = 0.35                    # load V_SD where R_D matters: the low output level
FIT_W_P = (0.5, 1.0, 2.0, 4.0)
FIT_VSG_P = (0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
FIT_VDS_TAIL = 0.45
FIT_W_TAIL = 2.0


def _deck(corner, body: list[str], control: list[str]) -> str:
    from .harness.spice import model_lines
    return "\n".join(["* mcml sizing fit", model_lines(corner).rstrip(), f".temp {FIT_TEMP}",
                      *body, ".control", *control, ".endc", ".end"])


def _run(deck: str, name: str, out: Path) -> None:
    from .harness.spice import run_deck
    res = run_deck(deck, out, name)
    if not res.ok:
        raise RuntimeError(f"fit deck {name} failed: {res.reason} (see {out}/{name}.log)")


def _read(path: Path) -> np.ndarray:
    return np.loadtxt(path, ndmin=2)


def fit(corner_name: str = "typical", out: Path | None = None) -> dict:
    """Run the fit decks on the kit's models and return the constants and their spread."""
    corner = CORNERS[corner_name]
    out = Path(out or BUILD / "sizing_fit")
    vdd = corner.vdd
    # 1. Pair NMOS: the eq. 11 mu*Cox, i.e. the one that makes gm^2 = mu*Cox*(W/L)*2*I_D
    #    hold at the pair's bias (I_D = I_SS/2), so eq. 12 sizes for the gain we ask.
    body, ctl = [], []
    for i, w in enumerate(FIT_W_N):
        body += [f"vdn{i} dn{i} 0 {FIT_VDS_N}",
                 f"XN{i} dn{i} g 0 0 sg13_lv_nmos w={w}u l={CHOICES.l_n}u ng=1 m=1"]
    body.append("vg g 0 0.6")
    ctl += ["dc vg 0.2 1.2 0.002", "wrdata pair.dat " +
            " ".join(f"i(vdn{i})" for i in range(len(FIT_W_N)))]
    _run(_deck(corner, body, ctl), "pair", out)
    d = _read(out / "pair.dat")
    vg = d[:, 0]
    pair_points = []
    for i, w in enumerate(FIT_W_N):
        idn = -d[:, 2 * i + 1]          # ngspice: source current, drain flows in
        gm = np.gradient(idn, vg)
        for target in FIT_ID_N:
            k = np.searchsorted(idn, target)
            g = np.interp(target, idn[k - 2:k + 2], gm[k - 2:k + 2])
            pair_points.append((w, target, g * g * CHOICES.l_n / (2 * target * w)))
    ucox_n = float(np.median([p[2] for p in pair_points]))

    # 2. Triode PMOS load: R = V_SD / I_D at the low output level, fitted to eqs. 3-4.
    body, ctl = [f"vs s 0 {vdd}", f"vd d 0 {vdd - FIT_VSD_P}", "vg g 0 0"], []
    for j, w in enumerate(FIT_W_P):
        body += [f"vdp{j} d dp{j} 0",
                 f"XP{j} dp{j} g s s sg13_lv_pmos w={w}u l={CHOICES.l_p}u ng=1 m=1"]
    ctl += [f"dc vg {vdd - max(FIT_VSG_P):.3f} {vdd - min(FIT_VSG_P) + 1e-6:.3f} 0.1",
            "wrdata load.dat " + " ".join(f"i(vdp{j})" for j in range(len(FIT_W_P)))]
    _run(_deck(corner, body, ctl), "load", out)
    d = _read(out / "load.dat")
    ws, vsgs, rs = [], [], []
    for row in d:
        vsg = vdd - row[0]
        for j, w in enumerate(FIT_W_P):
            ws.append(w); vsgs.append(vsg); rs.append(FIT_VSD_P / abs(row[2 * j + 1]))
    from scipy.optimize import curve_fit   # the fit only: KLayout's own Python has no scipy
    ws, vsgs, rs = map(np.array, (ws, vsgs, rs))

    def model(x, ucox_p, vtp, rdsw):
        r = np.array([r_triode(w, CHOICES.l_p, v, ucox_p, vtp, rdsw) for w, v in x.T])
        return np.where(r > 0, r, 1e12)     # outside eq. 3's range: a huge misfit, not a NaN

    # Fit in log space: the points span a decade of R and each matters equally.
    x = np.vstack([ws, vsgs])
    popt, _ = curve_fit(lambda x, a, b, c: np.log(model(x, a, b, c)), x, np.log(rs),
                        p0=(1e-4, 0.4, 100.0), bounds=([1e-6, 0.0, 0.0], [1e-2, 0.9, 2000.0]))
    ucox_p, vtp, rdsw = map(float, popt)
    load_err = np.abs(model(x, *popt) / rs - 1)

    # 3. Tail NMOS: square law sqrt(I_D) vs V_GS around the bias, giving mu*Cox and V_T.
    body = [f"vdt dt 0 {FIT_VDS_TAIL}", "vg g 0 0.5",
            f"XT dt g 0 0 sg13_lv_nmos w={FIT_W_TAIL}u l={CHOICES.l_tail}u ng=1 m=1"]
    ctl = ["dc vg 0.3 0.9 0.005", "wrdata tail.dat i(vdt)"]
    _run(_deck(corner, body, ctl), "tail", out)
    d = _read(out / "tail.dat")
    vg, idt = d[:, 0], -d[:, 1]
    window = np.abs(vg - CHOICES.vbn) <= 0.08       # fit where the tail is biased
    slope, icpt = np.polyfit(vg[window], np.sqrt(idt[window]), 1)
    ucox_t = float(2 * slope ** 2 * CHOICES.l_tail / FIT_W_TAIL)
    vtn_t = float(-icpt / slope)

    return {
        "constants": {"ucox_n": ucox_n, "ucox_p": ucox_p, "vtp": vtp, "rdsw_p": rdsw,
                      "ucox_tail": ucox_t, "vtn_tail": vtn_t},
        "units": {"ucox_n": "A/V^2", "ucox_p": "A/V^2", "vtp": "V", "rdsw_p": "ohm*um",
                  "ucox_tail": "A/V^2", "vtn_tail": "V"},
        "conditions": {"corner": corner_name, "models": corner.mos_lib_section,
                       "vdd": vdd, "temp": FIT_TEMP, "choices": asdict(CHOICES),
                       "pair": {"vds": FIT_VDS_N, "id": list(FIT_ID_N), "w": list(FIT_W_N)},
                       "load": {"vsd": FIT_VSD_P, "w": list(FIT_W_P), "vsg": list(FIT_VSG_P)},
                       "tail": {"vds": FIT_VDS_TAIL, "w": FIT_W_TAIL,
                                "vgs_window": [CHOICES.vbn - 0.08, CHOICES.vbn + 0.08]}},
        "quality": {"ucox_n_min": float(min(p[2] for p in pair_points)),
                    "ucox_n_max": float(max(p[2] for p in pair_points)),
                    "load_rel_err_max": float(load_err.max()),
                    "load_rel_err_rms": float(np.sqrt(np.mean(load_err ** 2)))},
        "command": FIT_COMMAND,
    }


def _sig(v: float) -> float:
    return float(f"{v:.4g}")


def write_fit(result: dict, fit_file: Path = FIT_FILE, report: Path = REPORT_FILE) -> None:
    data = dict(result)
    data["constants"] = {k: _sig(v) for k, v in result["constants"].items()}
    data["quality"] = {k: _sig(v) for k, v in result["quality"].items()}
    fit_file.parent.mkdir(parents=True, exist_ok=True)
    fit_file.write_text("# Written by `" + FIT_COMMAND + "`: do not edit by hand.\n"
                        + yaml.safe_dump(data, sort_keys=False))
    c, q, cond, u = data["constants"], data["quality"], data["conditions"], data["units"]
    rows = "\n".join(f"| `{k}` | {v:g} | {u[k]} |" for k, v in c.items())
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(f"""# SG13G2 constants for the MCML sizing equations

Regenerate with `{FIT_COMMAND}` (writes this file and `labs/sizing_fit.yaml`).
Fitted with ngspice on the kit's `{cond['models']}` models, VDD = {cond['vdd']} V,
{cond['temp']} C. Equations: 000_09eb028cc732efb4.txt, eqs. 3, 4, 10, 12.

| constant | value | unit |
|---|---|---|
{rows}

- `ucox_n`: pair device (L = {CHOICES.l_n} um, V_DS = {FIT_VDS_N} V); the mu_eff*C_OX for which
  the gain relation behind eq. 12 (eq. 11) holds, gm^2 L / (2 I_D W), median over
  W = {list(FIT_W_N)} um and I_D = {[i * 1e6 for i in FIT_ID_N]} uA. Spread
  {q['ucox_n_min']:g} .. {q['ucox_n_max']:g} A/V^2: short-channel devices are not square-law,
  so eq. 12 is a first guess that the benches check.
- `ucox_p`, `vtp`, `rdsw_p`: eqs. 3-4 fitted (least squares on log R) to R = V_SD / I_D of the
  load (L = {CHOICES.l_p} um) at V_SD = {FIT_VSD_P} V, W = {list(FIT_W_P)} um,
  V_SG = {list(FIT_VSG_P)} V. Largest relative error {q['load_rel_err_max']:.3f},
  rms {q['load_rel_err_rms']:.3f}.
- `ucox_tail`, `vtn_tail`: square law sqrt(I_D) vs V_GS of the tail (L = {CHOICES.l_tail} um,
  V_DS = {FIT_VDS_TAIL} V) within 80 mV of VBN = {CHOICES.vbn} V.
""")


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m mcml.sizing")
    p.add_argument("--fit", action="store_true", help="refit the constants on the kit's models")
    p.add_argument("--size", nargs=3, type=float, metavar=("I_SS", "SWING", "NM"),
                   help="print the sizes for one target")
    args = p.parse_args(argv)
    if args.fit:
        result = fit()
        write_fit(result)
        print(yaml.safe_dump(result["constants"], sort_keys=False), end="")
        print(f"wrote {FIT_FILE.relative_to(REPO)} and {REPORT_FILE.relative_to(REPO)}")
    if args.size:
        print(size_stage(*args.size).as_dict())
    if not (args.fit or args.size):
        p.print_help()
    return 0


if __name__ == "__main__":
    sys.exit(main())
