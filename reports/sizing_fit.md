# SG13G2 constants for the MCML sizing equations

Regenerate with `.venv/bin/python -m mcml.sizing --fit` (writes this file and `labs/sizing_fit.yaml`).
Fitted with ngspice on the kit's `mos_tt` models, VDD = 1.2 V,
27 C. Equations: 000_09eb028cc732efb4.txt, eqs. 3, 4, 10, 12.

| constant | value | unit |
|---|---|---|
| `ucox_n` | 0.000142 | A/V^2 |
| `ucox_p` | 7.654e-05 | A/V^2 |
| `vtp` | 0.5743 | V |
| `rdsw_p` | 4.722e-20 | ohm*um |
| `ucox_tail` | 0.0003048 | A/V^2 |
| `vtn_tail` | 0.2411 | V |

- `ucox_n`: pair device (L = 0.13 um, V_DS = 0.5 V); the mu_eff*C_OX for which
  the gain relation behind eq. 12 (eq. 11) holds, gm^2 L / (2 I_D W), median over
  W = [0.5, 1.0, 2.0] um and I_D = [10.0, 25.0, 50.0] uA. Spread
  7.845e-05 .. 0.0001664 A/V^2: short-channel devices are not square-law,
  so eq. 12 is a first guess that the benches check.
- `ucox_p`, `vtp`, `rdsw_p`: eqs. 3-4 fitted (least squares on log R) to R = V_SD / I_D of the
  load (L = 0.2 um) at V_SD = 0.35 V, W = [0.5, 1.0, 2.0, 4.0] um,
  V_SG = [0.7, 0.8, 0.9, 1.0, 1.1, 1.2] V. Largest relative error 0.084,
  rms 0.042.
- `ucox_tail`, `vtn_tail`: square law sqrt(I_D) vs V_GS of the tail (L = 1.0 um,
  V_DS = 0.45 V) within 80 mV of VBN = 0.6 V.
