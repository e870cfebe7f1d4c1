# Runs outside CI

These runs are too long for CI or record the design at conditions that no row judges. Each was run
once on this revision's schematic with `signoff sim`, one ngspice thread a run. Half A is its
schematic in all of them, since their configurations list no layout.

## Crossings

`make crossings` runs each block's own bench at the crossings of the specification's ranges. The
corners are slow and cold (ss, 1.7 V, -40 C, typical passives), fast and hot at low supply (ff,
1.7 V, 85 C), and passives against transistors (ss, 1.7 V, 85 C with res and cap low; ff, 1.9 V,
-40 C with res and cap high).

| Figure | Nominal | ss cold | ff hot 1.7 V | ss, passives low | ff, passives high |
|---|---|---|---|---|---|
| PH1E to PH1 fall, ns | 0.3 | 0.32 | 0.28 | 0.24 | 0.33 |
| PH1E to LATCH rise, ns | 2 | 1.95 | 2.18 | 1.95 | 2.06 |
| PH1E to PH2 rise, ns | 3 | 2.94 | 3.38 | 2.90 | 3.16 |
| PH2 fall to PH1E rise, ns | 2 | 2.13 | 2.08 | 1.92 | 2.22 |
| clock generator, iterations per 100 ns | | 951 | 819 | 841 | 1,018 |
| bootstrap, least Vgs while tracking, V | | 1.39 | 1.39 | 1.38 | 1.57 |
| bootstrap, GATE rise, ns | | 1.03 | 0.69 | 0.89 | 0.59 |
| OTA gain at zero (ota_gain), dB | | 55.1 | 52.8 | 52.9 | 57.0 |
| OTA gain at +-472 mV, dB | | 54.4 | 47.9 | 45.6 | 56.5 |
| OTA gain at +-600 mV, dB | | 53.7 | 43.2 | 38.6 | 56.1 |
| folding node, V | | 0.23 | 0.37 | 0.40 | 0.26 |
| amplify-loop margin (ota_unit), deg | | 86.0 | 87.1 | 86.4 | 86.8 |
| common-mode margin (ota_unit), deg | | 86.6 | 86.7 | 88.7 | 85.5 |
| bias current to each OTA, uA | 20 | 15.9 | 22.3 | 30.1 | 14.3 |
| bias start-up, 1 us ramp, us | | 0.10 | 0.06 | 0.11 | 0.16 |
| comparator offset (unit bench), mV | | -3.4 | -3.4 | -3.6 | -2.9 |
| comparator tap kickback, mV | | 0.15 | 0.53 | 0.13 | 0.89 |
| ladder tap recovery, ns | | 0.67 | 0.70 | 0.52 | 0.87 |
| DAC unit bottom-plate settling, ns | | 1.69 | 1.58 | 1.76 | 1.42 |

Every block works at every crossing. The clock delays stay within 20 % of nominal. The OTA is the
one that loses margin: where the constant-gm current rises (slow, hot and low resistors, 30 uA in
place of 20 uA), every saturation voltage rises with it and the gain falls to 45.6 dB at +-472 mV.
That case is listed in the pending list. At the fast corner with the supply at 1.7 V it keeps
47.9 dB there.

## Near-Nyquist sine at the slow corners

`CORNER=ss_hot make sine` and `CORNER=ss_cold make sine`: a 4.6875 MHz sine of 1.18 Vpp on the
whole stage, 32 conversions, each half's reconstruction against a fitted sine.

| Corner | Worst error A, mV | Worst error B, mV | rms A, mV | rms B, mV | SNDR A, dB | SNDR B, dB |
|---|---|---|---|---|---|---|
| tt | 4.13 | 4.61 | 1.30 | 1.33 | 50.1 | 50.0 |
| ss_hot | 2.32 | 1.69 | 0.80 | 0.75 | 54.3 | 54.8 |
| ss_cold | 8.91 | 9.80 | 2.57 | 2.58 | 44.1 | 44.1 |

At every corner the first three samples carry the largest errors (at ss_cold +8.9, -7.5 and
+3.8 mV in half A, under 3.5 mV from the fourth sample on), so the run starts sampling before the
stage has settled from its operating point, most of all at ss_cold. The deck's two warm-up
conversions are too few there, and a longer warm-up has not been run.

## Whole stage under mismatch

`make mismatch` runs the staircase (all four parts) under three fixed-seed mismatch samples at tt
and prints each segment's mean reconstruction error (mV) for each half.

| Segment (ones) | A, sample 1 | B, sample 1 | A, sample 2 | B, sample 2 | A, sample 3 | B, sample 3 |
|---|---|---|---|---|---|---|
| 0 | 10.24 | 1.95 | 3.47 | 15.29 | -9.29 | 1.23 |
| 1 | 11.09 | 2.97 | 4.32 | 16.35 | -8.53 | 2.36 |
| 2 | 11.76 | 3.87 | 4.90 | 17.15 | -7.79 | 2.85 |
| 3 | 12.49 | 4.71 | 5.72 | 17.87 | -6.96 | 3.79 |
| 4 | 13.27 | 5.29 | 6.51 | 18.61 | -6.21 | 4.57 |
| 5 | 14.02 | 6.20 | 7.26 | 19.38 | -5.53 | 5.39 |
| 6 | 14.92 | 7.11 | 8.03 | 20.18 | -4.82 | 6.29 |
| 7 | 15.69 | 7.74 | 8.81 | 21.01 | -4.08 | 6.92 |
| 8 | | 8.66 | | 22.09 | | 8.04 |

Each half carries an offset of its own, up to 22 mV at the input, which is mostly the OTA's input
offset (3.7 mV sigma, 30 samples of the ota_gain bench at tt) times 1/beta over 4. On top of it
every segment steps by about 0.8 mV, the same in every sample and both halves, which is a DAC scale
error of about 0.5 %. The reference ports draw about 0.13 mA each through the bench's 10 ohm, so
VREFP - VREFN is short by about 2.6 mV of 600 mV, which accounts for most of it. The calibration
sees both as per-segment shifts. The worst reconstruction error of a part ranges from 7.0 to
22.5 mV over the samples, against the 6 mV that the typical row asks without mismatch.

## CPU of a conversion

`make cpu` times conversions 1 to 4 of a five-conversion run at tt, one ngspice thread each, with
the machine's other cores busy. The first landing's figures are from its own record.

| | This revision | First landing | Target |
|---|---|---|---|
| whole-stage conversion, s | 12.4 (1,362 iterations) | 21 to 26 (about 2,100 iterations) | 10 |
| flash conversion, s | 6.8 (1,285 iterations) | about 11 | 3 |

Neither target is met. The clock generator's own cost fell by 42 % and the comparator by 28 FETs,
but both conversions still take about 1,300 Newton iterations, because the comparators' and the
switches' own edges now set the time steps.

## Thresholds with the wider ramp

After the clean-clone CI, whose mismatch sample 5 gave no threshold, the ramp was widened to eight
1 mV steps from 1.5 mV below the search's bracket. These runs of the new deck (`signoff sim` of the
thresholds bench, on the schematic flash) give the B thresholds' worst distance from midway and the
rms offset of all 15, in mV:

| Run | b_mid_err_mv | offset_rms_mv |
|---|---|---|
| tt | 2.0 | 4.37 |
| ss_cold | 2.0 | 8.30 |
| tt, sample 1 | 15.5 | 7.71 |
| tt, sample 2 | 13.5 | 7.65 |
| tt, sample 3 | 10.0 | 5.12 |
| tt, sample 4 | 15.0 | 9.25 |
| tt, sample 5 | 18.0 | 8.41 |

The thresholds of the first six runs are the same as in the CI run, to the millivolt. Sample 5
now finds comparator j = -7 at -526 mV, and over all ten samples the worst B distance from midway
is 18.5 mV (sample 5 here, the other nine from the CI run).
