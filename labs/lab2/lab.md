# Lab 2: the resistor-load MCML buffer

You draw `mcml_buf_rppd_1`, the buffer of lab 1 with poly resistor loads instead of triode
PMOS loads, and you see what the load costs in delay, area and temperature drift.
Reference: cells/mcml_buf_rppd_1/ (a composition over the stage generator mcml/stage/;
in the GUI the PCell `mcml_buf` of library MCML_Devices, parameter `load`: rppd or rhigh).
Grade: `mcml-grade lab2 your.gds` (template, DRC, LVS against mcml_buf_rppd_1.cdl, Magic
extraction, function, swing and delay at typical and slow, -40/27/125 C).
Drives 2 and 4 (`mcml_buf_rppd_2`, `_4`: I_SS 100 and 200 uA, the pair and tail scaled,
R_D and so the strip length 1/2 and 1/4) are in the library for reading and for the block;
grade one by name, e.g. `mcml-grade mcml_buf_rppd_2`.

## What to do
1. Size R_D for the swing: R_D = swing / I_SS (000_09eb028cc732efb4.txt, eq. 1).
2. Turn R_D into a length (eq. 14). Do not type a sheet resistance: run
   `.venv/bin/python -m mcml.study.sheet`, which measures R(l) of rppd and rhigh at their
   minimum width with ngspice on the kit's models and writes labs/lab2/res_fit.yaml
   (R = r_per_um * l + r_heads, per corner and temperature).
3. Start from the skeleton (tests/cases/lab2_skeleton.py: NMOS half, frame and pins drawn)
   and draw the two resistors and their wiring. The skeleton alone passes template and
   DRC and fails LVS: the loads are missing.

## The reference as drawn
- I_SS = 50 uA, swing 0.35 V, NM 0.10 V: R_D = 7 kohm, rppd w = 0.5 um, l = 12.775 um
  (drawn for the middle of R's spread over the graded conditions).
  The pair's sized finger (0.7325 um) is 2 % taller than the row allows; the generator
  trims a finger by up to 5 % before it splits the pair (mcml/stage/sizes.py), so the pair
  is W = 1.44 um, ng = 2 as in lab 1.
- The resistors lie along x in the NWell band; their third (substrate) pin is the NWell,
  VDD. Two 13.5 um strips make the cell about 78 slices wide: rhigh (about 5x the sheet
  resistance) would be about 2 um long.
- VBP: the cell needs no load bias. Its track passes through (the template keeps it
  continuous) and the bench ties it (datasheet `bench.vbp: none`).

## Why rppd, and the honest tolerance
The swing of a resistor load is I_SS * R_D with nothing to hold it: no replica loop.
rppd moves about +170 ppm/K and its slow-corner section (res_wcs) is about 12 % above
res_typ (res_fit.yaml); rhigh moves about -2300 ppm/K, i.e. over -40..125 C roughly a
third of its value, which no sensible swing tolerance covers. Measured on the extracted
reference (grade, R+C extraction): swing 0.325 to 0.365 V over the six conditions (the
slow corner's higher R is offset by its lower tail current at 1.08 V), so the datasheet
states +/- 10 %. Delay 47.5 to 54.1 ps (fan-out of one, corrected extraction); limits 58 ps typical, 63 ps slow (about 15 % over the worst case).

## The study
`make lab2-study` sweeps I_SS for the PMOS load and both resistors and fits the paper's
delay model; results in reports/lab2.md.
