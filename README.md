# cersplitstage

cersplitstage is the first stage of an 11-bit, 10 MS/s pipelined ADC on SKY130, built so that the
converter can calibrate itself within the short time that production test allows. Two gain-4 MDACs
(half A and half B) sample the same input and share one flash of 15 comparators. A takes the seven
even thresholds and B the eight odd ones, so the two residue curves sit half a 150 mV segment apart
and each half serves as the reference for the other. Each half reconstructs the input as its DAC
level plus a quarter of its residue. The calibration logic that follows compares the two
reconstructions to measure every segment's shift.

This release holds the whole stage as hand-written SPICE on the kit's devices, converting at the
typical corner, with a bench for every transistor row of the specification. The real-number model,
the calibration logic and the drawn mdac_a are not built yet (see `signoff/pending`).

## Block diagram

```
             CLK --> clkgen --> PH1, PH1E, PH2, LATCH (to every block below)
                                    |
INP/INN --+--------------> mdac_a --+--> RESP_A/RESN_A (0.4 pF per side)
 (50 ohm) +--------------> mdac_b --+--> RESP_B/RESN_B (0.4 pF per side)
          |                  ^  ^   |
          +--> flash (15 x sampled preamp + StrongARM) --> TA[6:0] (even), TB[7:0] (odd)
                 ^
VREFP -- ladder (16 x res_high_po) -- VREFN          bias (constant-gm, start-up) --> ota, preamp
```

| Block | File | Contents |
|---|---|---|
| clkgen | `design/clkgen.spice` | NAND non-overlap core with RC delay lines; PH1, PH1E, PH2, LATCH and complements |
| bias | `design/bias.spice` | beta multiplier on res_high_po with start-up; OTA and preamp currents, VCMI, VPRE |
| ladder | `design/ladder.spice` | 16 segments of 250 ohm between VREFN and VREFP |
| bootstrap | `design/bootstrap.spice` | gate driver at IN + VDD for the NMOS sampling switches |
| comparator | `design/comparator.spice` | 50 fF sampled front end, preamp, StrongARM, NAND SR latch |
| flash | `design/flash.spice` | 15 comparators, one bootstrap driver per input side |
| dac_unit, dac_half | `design/dac_unit.spice` | 100 fF (50 fF) unit per side, bottom-plate switches, PH2 & DEC & D gating |
| ota | `design/ota.spice` | folded cascode, lvt PMOS pair, switched-capacitor CMFB |
| mdac_a, mdac_b | `design/mdac_a.spice`, `design/mdac_b.spice` | eight units per side, Cf of two units, reset and hold switches, OTA |
| split_stage | `design/split_stage.spice` | the top level with reference decoupling |

## Ports of split_stage

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.8 V (1.7 to 1.9 V) | one supply for analog and logic |
| INP, INN | input | 0.9 V +- 0.3 V | 1.2 Vpp differential full scale |
| VREFP, VREFN | input | 1.2 V, 0.6 V | DAC references and ladder ends |
| VCM | input | 0.9 V | output common mode |
| CLK | input | 10 MHz, 50 % | high samples; its falling edge starts the sampling instant |
| RESP_A, RESN_A, RESP_B, RESN_B | output | 0.9 V +- 0.3 V | residues, valid at the CLK rising edge that ends amplify |
| TA0 to TA6, TB0 to TB7 | output | CMOS | thermometer codes, valid from 4 ns after the sampling instant |

The MDACs bring their amplify loop out at OUTP/OUTN and FBP/FBN, and their common-mode loop at CMO
and CMI. The top level joins each pair; the loop bench breaks them.

## Results

Figures from the whole `.ci/run` on a clean clone of this revision (2026-12-20), on the schematic with
the estimated wire loads. Every one is a transistor-level ngspice run at the specification's corners
(ss_hot and ss_cold at 1.7 V, ff_cold at 1.9 V), with fixed-seed mismatch where the row asks for it.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| staircase_typical, `recon_err_mv` | at most 6 mV | 4.01 | | | | met |
| staircase, `recon_err_mv` | at most 6 mV | 4.01 | 5.65 | 3.77 | 4.34 | met |
| settling, `settle_err_mv` | at most 2 mV | 0.012 | 0.93 | 0.30 | 0.028 | met |
| ota_phase_margin, `pm_deg` | at least 60 deg | 90.0 | 90.9 | 90.0 | 89.3 | met |
| cmfb_phase_margin, `cmfb_pm_deg` | at least 45 deg | 84.8 | 84.8 | 85.4 | 85.0 | met |
| bias_startup, `start_us` (1 us / 100 us ramp) | at most 5 us | 0.04 / 1.18 | 0.08 / 0.74 | 0.12 / 2.97 | 0.10 / 2.28 | met |
| comparator_offset, sigma of 30 samples at tt | at most 10 mV | 6.79 | | | | met |
| b_thresholds, `b_mid_err_mv` | at most 45 mV | 2.5 | 2.5 | 1.5 | 2.5 | met |
| b_thresholds_mismatch, worst of 10 samples at tt | at most 45 mV | 16.5 | | | | met |
| power, `power_mw` | at most 12 mW | 4.53 | | | | met |
| noise, `noise_uvrms` (stretch, an estimate from .noise) | at most 180 uV | 168 | 171 | 103 | 160 | met |
| model_agreement, sndr_calibrated, calibration rows | | | | | | not built yet |

The loop bench also prints the OTA tail's headroom (VDD - VCMI - Vsg of the input pair): 0.84 V at
tt, 0.76 V at ss_hot, 0.61 V at ss_cold and 0.91 V at ff_cold, against the 0.2 V the review asks
for. Both loops cross over between 28 and 56 MHz.

Runs outside CI at tt, on the schematic:

| Run | Result |
|---|---|
| `make sine`, 4.6875 MHz at 1.18 Vpp, 32 conversions | worst error against the fitted sine 5.9 mV (A) and 4.2 mV (B), 48.4 and 50.0 dB before calibration |
| `make segment`, half A held at four units | gain 3.900, 6.6 mV worst deviation from a line over +-579 mV of residue |
| `make units` | every block's own bench runs at tt (ideal stand-in sources, figures in each bench) |

The staircase at tt, both halves' codes and residues (`make staircase`):

![staircase](doc/staircase.png)

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending` with its reason. The configuration is
`signoff/cersplitstage.toml`, which includes the locked limits in `signoff/cersplitstage.limits.toml`.

The benches are plain ngspice decks in `benches/`. signoff supplies the models, temperature and the
corner's parameters; the decks print their figures as `name = number`, and the Tcl scripts in
`scripts/` turn the printed records into the row's figure.

| Bench | Circuit and stimulus | Figure |
|---|---|---|
| staircase | whole stage, 64 steps across +-0.6 V, one conversion each | `recon_err_mv`, `power_mw` |
| settling | whole stage, full-scale steps, then again with a 200 ns period | `settle_err_mv` |
| loop | both MDACs held in amplify, double injection at OUT/FB and CMO/CMI | `pm_deg`, `cmfb_pm_deg`, `tail_headroom_v` |
| startup | bias with its loads on 1 us and 100 us supply ramps | `start_us` |
| comparator | comparator j = +7 on the whole ladder, 8 mV then 1 mV steps | `offset_mv` |
| thresholds | all 15 comparators on the shared ladder, 8 mV then 1 mV steps | `b_mid_err_mv`, `offset_rms_mv` |
| noise | each half in sampling and in amplify, `.noise` | `noise_uvrms` (an estimate) |

## Use

Two commands do all the set-up:

- `make staircase` runs the whole stage on the staircase at typical and writes `doc/staircase.png`
  with both halves' codes and residues.
- `make test` runs the project's own tests: the measurement scripts against signals with known
  answers and against missing or garbled records. `.ci/run` calls it, then runs `signoff run` on
  every configuration in `signoff/`, prints `signoff/pending`, and ends with the tests' count.

Longer runs are make targets: `make sine` (a near-Nyquist full-scale sine on the whole stage,
reconstructed samples against a fitted sine), `make segment` (half A with its code held while its
input sweeps 75 mV past both segment edges) and `make units` (each block's own bench, with
stand-in sources). `CORNER=ss_cold make sine` picks the corner. The plots use gnuplot, which
`.ci/run` installs from Debian's packages.

## CPU time

Every ngspice run uses one thread. The plan assumed 3 CPU seconds for a whole-stage conversion and
0.5 s for a flash conversion. Measured at tt with the benches' settings (KLU, `trtol=2`, 1 ns print
step) on this 8-core machine with every core busy, a whole-stage conversion takes about 21 s
(staircase, 1485 s for 67 conversions) and a flash conversion about 11 s (the flash with its ladder,
clock and bias, 122 s for 10 conversions including about 10 s of netlist expansion). The comparator
alone is 66 transistors, so the flash is about two thirds of the stage's 1,590 transistors.

| Bench | Runs | CPU min each | CPU min |
|---|---|---|---|
| staircase | 4 corners | 23 to 35 (ff_cold slowest) | 105 |
| settling | 4 | 6 to 9 | 30 |
| loop | 4 | 2.7 | 11 |
| startup | 4 corners x 2 ramps | 0.1 | 1 |
| noise | 4 | 0.2 to 0.7 | 2 |
| comparator | 30 samples | 0.6 to 0.8 | 21 |
| thresholds | 4 corners + 10 samples | 6 to 11 | 110 |
| planted start-up fault | 8 | 0.1 | 1 |
| total | | | 281 |

The whole `.ci/run` took 35.9 minutes of wall time on 8 cores (37.6 in an earlier run), over the
30-minute aim. The slowest single run, the staircase at ff_cold, takes 35 minutes by itself, so packing cannot bring it under.
A leaner comparator is the remedy we see, since the flash is two thirds of every whole-stage run.

Because these times are several times the plan's, the thresholds bench does not walk one input through
15 windows in turn. Each comparator gets its own input and drivers on the shared ladder, so all 15
walk their windows in the same 23 conversions (8 mV steps over +-32 mV, then 12 steps of 1 mV), and
the comparator bench uses the same search on one comparator.
