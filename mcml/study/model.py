"""The paper's delay model fitted with scipy (000_09eb028cc732efb4.txt, eqs. 7, 13, 16-19).

With y = t_PD / ln 2 (eq. 7) and the single-ended swing D = V_swing / 2 (eqs. 1-2):
  resistor load, fixed C_L (eq. 17):      y = D*C_MOS + D*C_R/I^2 + D*C_L/I
  resistor load, fan-out N (eq. 19):      y = D*(C_MOS + N*C_IN) + tau_RD,  tau_RD = D*C_R/I^2
  PMOS load, fan-out N (eq. 19):          y = D*(C_MOS + N*C_IN) + tau_RD,P
C_MOS, C_IN per unit current (F/A; x1e12 gives aF/uA) are shared by all loads (same NMOS
half), C_R (eq. 16) is one per resistor kind. tau_RD,P of the PMOS load: when a series
carries "tau" (tau_RD per point, measured on the load and fitted by fit_tau_pmos: constant
above I_SSmin, falling below it) that is used as it is; otherwise one fitted constant.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import curve_fit

AF_PER_UA = 1e12          # F/A -> aF/uA
LN2 = math.log(2)


def model_y(kind: str, i: np.ndarray, swing: float, c_mos: float, c_in: float, c_r: float,
            tau_p: float, c_l: float = 0.0, n: int = 1, c_fix: float = 0.0) -> np.ndarray:
    """t_PD / ln2 for one scenario: kind 'cl' (eq. 17), 'res' or 'pmos' (eq. 19).
    c_fix: a capacitance per output that does not scale with I_SS (wiring, minimum device
    parts), which eqs. 17 and 19 take as zero; only the diagnostic fit sets it."""
    i = np.asarray(i, float)
    if kind == "cl":
        return swing * (c_mos + c_r / i ** 2 + (c_l + c_fix) / i)
    if kind == "res":
        return swing * (c_mos + n * c_in + c_r / i ** 2 + c_fix / i)
    if kind == "pmos":
        return swing * (c_mos + n * c_in + c_fix / i) + tau_p + 0 * i
    raise ValueError(kind)


def fit(series: list[dict], swing: float, c_l: float, fixed_c: bool = False) -> dict:
    """series: dicts with kind ('cl'|'res'|'pmos'), res ('rppd'|'rhigh'|None), i, tpd arrays.
    One least-squares fit (relative errors weigh every point alike) of C_MOS, C_IN, one C_R
    per resistor and tau_RD,P (fixed_c: also one C_fix, the diagnostic beyond the paper's
    model); returns values, 1-sigma from the covariance, and per-series
    model values and errors."""
    kinds = sorted({s["res"] for s in series if s["res"]})
    has_p = any(s["kind"] == "pmos" for s in series)
    names = ["c_mos", "c_in", *[f"c_r_{k}" for k in kinds], *(["tau_p"] if has_p else [])]
    xs = np.concatenate([np.full(len(s["i"]), j) for j, s in enumerate(series)])
    ii = np.concatenate([np.asarray(s["i"], float) for s in series])
    yy = np.concatenate([np.asarray(s["tpd"], float) / LN2 for s in series])

    def f(_x, *p):
        v = dict(zip(names, p))
        out = np.empty_like(ii)
        for j, s in enumerate(series):
            m = xs == j
            tau = np.asarray(s["tau"], float) if "tau" in s else v.get("tau_p", 0.0)
            out[m] = model_y(s["kind"], ii[m], swing, v["c_mos"], v["c_in"],
                             v.get(f"c_r_{s['res']}", 0.0), tau, c_l, c_fix=v.get("c_fix", 0.0))
        return out

    # a PMOS series with its own measured tau_RD(I_SS) needs no fitted constant
    if has_p and all("tau" in s for s in series if s["kind"] == "pmos"):
        names.remove("tau_p")
        has_p = False
    if fixed_c:
        names.append("c_fix")

    # starting point of the right order: tens of aF/uA, C_R from the slowest resistor point
    p0 = [20e-12, 20e-12] + [1e-19] * len(kinds) + ([10e-12] if has_p else []) \
        + ([1e-15] if fixed_c else [])
    popt, pcov = curve_fit(f, xs, yy, p0=p0, sigma=yy, absolute_sigma=False, maxfev=20000)
    sig = np.sqrt(np.diag(pcov))
    pred = f(xs, *popt)
    out = {"names": names, "values": dict(zip(names, map(float, popt))),
           "sigma": dict(zip(names, map(float, sig))), "series": []}
    for j, s in enumerate(series):
        m = xs == j
        err = pred[m] / yy[m] - 1
        out["series"].append({**s, "model_tpd": (pred[m] * LN2).tolist(),
                              "err": err.tolist(), "max_err": float(np.max(np.abs(err))),
                              "mean_err": float(np.mean(np.abs(err)))})
    return out


def trustworthy(result: dict, max_rel_sigma: float = 0.5, max_err: float = 0.5) -> bool:
    """A fit we may report: every parameter pinned (sigma below max_rel_sigma of it) and no
    point off by more than max_err. Data the model cannot describe fails this."""
    for k, v in result["values"].items():
        if not (v > 0 and result["sigma"][k] < max_rel_sigma * v):
            return False
    return all(s["max_err"] <= max_err for s in result["series"])


def tau_rd_points(series: dict, values: dict, swing: float, c_l: float) -> np.ndarray:
    """tau_RD at each simulated point: y minus the NMOS and load terms of the fit (s)."""
    i = np.asarray(series["i"], float)
    y = np.asarray(series["tpd"], float) / LN2
    if series["kind"] == "cl":
        return y - swing * (values["c_mos"] + c_l / i)
    return y - swing * (values["c_mos"] + values["c_in"])


def tau_pmos(i, tau0: float, i_min: float, k: float) -> np.ndarray:
    """tau_RD of the triode PMOS load (discussion after eq. 19): tau0 at and above
    I_SSmin, rising as (I_SSmin / I)^k below it (k near 1 when VBP raises R at a fixed
    device, near 2 when a longer device raises R and C together)."""
    i = np.asarray(i, float)
    return tau0 * np.maximum(1.0, i_min / i) ** k


def fit_tau_pmos(i, tau, i_min: float) -> dict:
    """tau0 and k of tau_pmos fitted to tau_RD measured per point (log least squares);
    the relative error of the fit at each point."""
    i, tau = np.asarray(i, float), np.asarray(tau, float)
    above, below = i >= i_min * (1 - 1e-6), i < i_min * (1 - 1e-6)
    tau0 = float(np.exp(np.mean(np.log(tau[above])))) if above.any() else float(tau.min())
    k = 0.0
    if below.any():
        x = np.log(i_min / i[below])
        k = float(np.sum(x * np.log(tau[below] / tau0)) / np.sum(x * x))
    pred = tau_pmos(i, tau0, i_min, k)
    return {"tau0": tau0, "k": k, "i_min": i_min, "pred": pred.tolist(),
            "err": (pred / tau - 1).tolist()}
