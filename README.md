# cersplitstage

cersplitstage is the first stage of an 11-bit, 10 MS/s pipelined ADC on SKY130, built so that the
converter can calibrate itself within the short time that production test allows. Two gain-4 MDACs
(half A and half B) sample the same input and share one flash of 15 comparators. A takes the seven
even thresholds and B the eight odd ones, so the two residue curves sit half a 150 mV segment apart
and each half serves as the reference for the other. Each half reconstructs the input as its DAC
level plus a quarter of its residue. The calibration logic that follows compares the two
reconstructions to measure every segment's shift.

This release holds the whole stage as hand-written SPICE on the kit's devices, closed over the
specification's corners, with half A's MDAC drawn in Magic and its extraction simulated in every
whole-stage bench. A real-number SystemVerilog model of the stage takes its per-segment gains and
offsets, the flash thresholds and the noise from transistor runs at the same corner, and the
calibration logic in SystemVerilog goes through the kit's stock OpenROAD flow. The datasheet in
`doc/datasheet.md` gives every row of the specification with its figure at each corner. The
bootstrap's voltage stress is not met (see `signoff/pending`).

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
| clkgen | `design/clkgen.spice` | three RC ramps with lvt detectors; each of PH1, PH1E, PH2, LATCH and their complements one gate or two from CLK or a detector |
| bias | `design/bias.spice` | beta multiplier on res_high_po with start-up; OTA and preamp currents, VCMI, VPRE |
| ladder | `design/ladder.spice` | 16 segments of 250 ohm between VREFN and VREFP |
| bootstrap | `design/bootstrap.spice` | gate driver at IN + VDD for the NMOS sampling switches, with non-overlapping enable and discharge |
| comparator | `design/comparator.spice` | 50 fF sampled front end, preamp, StrongARM, keeper latch driving Q and QB (38 FETs) |
| flash | `design/flash.spice` | 15 comparators, one bootstrap driver per input side |
| dac_select | `design/dac_select.spice` | PH2 & DEC & D gating of a unit's reference switches |
| dac_unit, dac_half | `design/dac_unit.spice`, `design/dac_half.spice` | 100 fF (50 fF) unit per side, bottom-plate switches |
| ota | `design/ota.spice` | folded cascode, lvt PMOS pair, replica cascode bias, switched-capacitor CMFB |
| mdac_a, mdac_b | `design/mdac_a.spice`, `design/mdac_b.spice` | eight units per side, Cf of two units, reset and hold switches, OTA; mdac_a drawn in `layout/` |
| split_stage | `design/split_stage.spice` | the top level with reference decoupling |
| calibration | `rtl/calibration.sv` | segment-shift estimators, LMS gain term, correction table and corrected mean (SystemVerilog) |
| stage_model | `model/stage_model.sv` | real-number model of the stage with ideal 9-bit backends |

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

## Calibration logic

`rtl/calibration.sv` takes each conversion's thermometer codes TA and TB and both backend codes,
one conversion a cycle at 10 MHz with a synchronous reset. It forms D_A = 256 k_A + 128 +
alpha (b_A - 255.5) and D_B = 256 k_B + b_B - 255.5 in 11-bit LSBs and their difference Delta. IIR
estimators (mu = 1/64) average Delta in region (i,1), where k_A = k_B = i, and in region (i,2),
where k_B = i + 1. B's step at segment i is Delta(i,1) - Delta(i,2) and A's is
Delta(i+1,1) - Delta(i,2), segment 0 of each half being the reference, and their running sums are
the correction table. alpha follows an LMS update with the error Delta - Delta(i,j) of the
conversion's region and the regressor b_A - 255.5. The output is the mean of the corrected
halves, saturated to -255.5 and 2303.5, the span of the halves' own words, so that a full-scale
input keeps its overrange. A conversion with a backend code at either rail leaves the estimators
and alpha alone.

| Port | Direction | Width | Notes |
|---|---|---|---|
| clk | input | 1 | conversion clock, 10 MHz |
| rst | input | 1 | synchronous, active high |
| ta, tb | input | 7, 8 | thermometer codes of A and B |
| code_a, code_b | input | 9, 9 | backend codes of A and B |
| dout | output | 14 | corrected mean, signed, one fraction bit; conversion n appears after rising edge n + 2 |
| reg_addr | input | 5 | register address |
| reg_data | output | 16 | register read, valid one clock after reg_addr |

| Address | Register | Format | Reset |
|---|---|---|---|
| 0 to 7 | offset of A's segment 0 to 7 | signed, 4 fraction bits (LSB/16); segment 0 reads 0 | 0 |
| 8 to 16 | offset of B's segment 0 to 8 | signed, 4 fraction bits; segment 0 reads 0 | 0 |
| 17 | alpha | signed, 14 fraction bits (1.0 reads 16384), held within 0.5 and 1.5 | 16384 |
| 18 to 31 | none | reads 0 | 0 |

D_A, D_B and Delta are 14-bit signed words with one fraction bit. The estimators carry 10
fraction bits (six for mu's shift and four against truncation) and are rounded into the table.
alpha's step is 2^-20 per LSB squared.

## Real-number model

`model/stage_model.sv` converts one sample a clock. Comparator j trips when the input exceeds its
threshold T_j, and half h with code k gives

    Vres = G(h,k) (Vin - Vdac(h,k)) + O(h,k) + G(h,k) n(h)

where n is Gaussian at the half's input-referred noise, drawn from a seeded generator of the model's
own so that Icarus and Verilator give the same run. An ideal 9-bit backend quantises each residue
over +-600 mV. The parameters come from a file of `threshold`, `gain`, `offset` and `noise`
entries, and a missing, repeated or garbled entry stops the model.

The `model` bench (`benches/model.tcl`) writes every parameter at the corner it runs at. Each MDAC
holds every code at two inputs per segment, with the flash's ladder on the references, and a
straight line through the two residues gives G and O. Every comparator searches its own threshold
by six halvings of +-64 mV on the shared ladder, and the noise deck gives each half's noise. The
model and the calibration logic then convert a 1.2 Vpp sine of 1031 cycles in 4,096 conversions
for 20,000 conversions in Icarus, and a four-parameter sine fit on the last 4,096 gives the SNDR
before and after calibration. At tt the whole stage also converts 27 inputs, three or more in
every segment of both halves and none of them a fit input, and the model's residue is compared
with the stage's at the end of amplify.

## Results

Figures from the whole `.ci/run` on a clean clone of commit a435fd2 (2026-12-21), with half A's
MDAC as its fresh Magic extraction (capacitance only) and every other block as its schematic with
estimated wire loads. Every figure is a transistor-level ngspice run at the specification's corners
(ss_hot and ss_cold at 1.7 V, ff_cold at 1.9 V), with fixed-seed mismatch at tt where the row asks
for it. redundancy_linearity, redundancy_settling, stress and junction_bias are the project's own
rows, at every corner. That run ended `SIGNOFF PASS` for mdac_a and failed for the stage on the
one threshold sample described below.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| staircase_typical, `recon_err_mv` | at most 6 mV | 3.61 | | | | met |
| staircase, `recon_err_mv` (worst of 4 parts) | at most 6 mV | 3.61 | 3.60 | 3.65 | 4.14 | met |
| settling, `settle_err_mv` | at most 2 mV | 0.018 | 0.72 | 0.82 | 0.016 | met |
| ota_phase_margin, `pm_deg` | at least 60 deg | 87.9 | 88.5 | 87.9 | 87.1 | met |
| cmfb_phase_margin, `cmfb_pm_deg` | at least 45 deg | 85.7 | 85.3 | 86.8 | 86.5 | met |
| bias_startup, `start_us` (1 us / 100 us ramp) | at most 5 us | 0.04 / 1.18 | 0.08 / 0.74 | 0.12 / 2.97 | 0.10 / 2.28 | met |
| comparator_offset, sigma of 30 samples at tt | at most 10 mV | 4.41 | | | | met |
| b_thresholds, `b_mid_err_mv` | at most 45 mV | 2.0 | 2.0 | 2.0 | 2.5 | met |
| b_thresholds_mismatch, worst of 10 samples at tt | at most 45 mV | 18.5 (9 samples; sample 5 see below) | | | | met after the rerun below |
| power, `power_mw` | at most 12 mW | 4.54 | | | | met |
| noise, `noise_uvrms` (stretch, an estimate) | at most 180 uV | 187 | 199 | 111 | 174 | missed at tt and ss_hot (stretch) |
| model_agreement, sndr_calibrated, calibration rows | | | | | | not built yet |
| redundancy_linearity, `redundancy_inl_mv` | at most 2 mV | 0.13 | 0.39 | 0.14 | 0.06 | met |
| redundancy_settling, `redundancy_settle_mv` | at most 2 mV | 0.05 | 0.27 | 0.20 | 0.02 | met |
| stress, `stress_ratio` | at most 1 | 1.002 | 1.019 | 1.062 | 1.021 | not met, listed |
| junction_bias, `forward_mv` | at most 300 mV | 288 | 252 | 253 | 332 | not met at ff_cold, listed |
| mdac_a_phase_margin (`signoff/mdac_a.toml`), `pm_deg` | at least 60 deg | 88.1 | 88.8 | 88.6 | 87.3 | met |

In that run the thresholds bench searched with a 1 mV ramp of six steps, and at mismatch sample 5
the comparator for j = -7 was already high on the ramp's first step (0.5 mV below the bracket that
the search had found), so that sample gave no value and the run failed. The ramp now takes eight
steps from 1.5 mV below the bracket. The first five samples, tt and ss_cold were run again with it
(`signoff sim`, schematic flash): every threshold came out as in the CI run, sample 5 read 18.0 mV,
and `doc/records.md` gives their figures.

The loop bench also prints the OTA tail's headroom (VDD - VCMI - Vsg of the input pair): 0.85 V at
tt, 0.77 V at ss_hot, 0.61 V at ss_cold and 0.92 V at ff_cold, against the 0.2 V the review asks
for. The noise figure adds, in power, the charge that the summing node holds when PH1E opens,
calculated as kT times the summing-node capacitance that the deck measures, referred through Cs,
and the amplifier's noise at the residue from `.noise`. Cs + Cf + Cp measures 1,465 fF on the
extracted half A and 1,370 fF on half B at tt, so Cp is above the plan's 150 fF (a listed
finding). The measured capacitance includes the input pair's Miller share through the hold
switches, which grows where those switches are weak (1,933 fF at ss_hot).

The stress row covers every device of half A's bootstrap drivers, sampling switches and DAC
switches on both clock edges, with the inputs at 1.2 V and 0.6 V. A device's gate to bulk is left
out while its channel is inverted, and source and drain to bulk are judged as junctions by their
forward bias. The redundancy rows hold each half's lowest, middle and highest code while its input
sweeps the residue to +-536 mV, the 472 mV of the redundancy budget plus three sigma of the OTA's
input offset over the feedback factor.

The staircase at tt, both halves' codes and residues, from the same run:

![staircase](doc/staircase.png)

## Layout of mdac_a

`layout/mdac_a.tcl` draws half A's MDAC in Magic, with `layout/ota.tcl` and `layout/bootstrap.tcl`
for its amplifier and its two bootstrap drivers. Every device comes from the kit's generators and
every wire is an explicit box. The capacitor array holds both sides' units, halves and feedback
units in one common-centroid 5 x 5 core inside a ring of 24 dummy units tied to VSS. The OTA's
input pair is interdigitated in common centroid with dummies at both ends, and its sinks,
cascodes and loads are drawn as matched pairs. The block is 239.3 x 130.8 um (31,291 um2).

![mdac_a layout](doc/mdac_a_layout.png)

`signoff/mdac_a.toml` holds the block's own checks: zero DRC errors in Magic and in the kit's
KLayout deck, an LVS match, capacitance-only extraction and `mdac_a_phase_margin` on the extraction.
The planted fault `tests/faults/swapped_reference_select.patch` wires the P side's low reference
switch of every unit to the N side's select line and is caught by LVS. From the extraction, the
wiring adds about 104 fF to each summing node (of which about 45 fF is the capacitors' own plate
overlap, which scales Cs and Cf alike), 37 fF to each folding node and 53 fF to each output. The
picture is drawn by `make doc/mdac_a_layout.png` (`scripts/layout_png.py`, KLayout in batch mode).

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending` with its reason. The configurations are
`signoff/cersplitstage.toml`, which includes the locked limits in
`signoff/cersplitstage.limits.toml`, and `signoff/mdac_a.toml`, which includes
`signoff/mdac_a.limits.toml`.

The benches are plain ngspice decks in `benches/`. signoff supplies the models, temperature and the
corner's parameters; the decks print their figures as `name = number`, and the Tcl scripts in
`scripts/` turn the printed records into the row's figure.

| Bench | Circuit and stimulus | Figure |
|---|---|---|
| staircase | whole stage, 16 of the 64 steps across +-0.6 V a part (`part` 0 to 3), after one warm-up conversion | `recon_err_mv`, `power_mw` |
| settling | whole stage, steps between -597 and +597 mV and between -513 and +513 mV, then again with a 200 ns period | `settle_err_mv` |
| loop | both MDACs held in amplify, double injection at OUT/FB and CMO/CMI | `pm_deg`, `cmfb_pm_deg`, `tail_headroom_v` |
| mdac_loop | half A alone with its 0.4 pF loads, the same injection | `pm_deg` |
| redundancy | each MDAC alone, three held codes, residue swept to +-536 mV, again at double-length phases | `redundancy_inl_mv`, `redundancy_settle_mv` |
| stress | half A with the clock generator and bias, inputs at the ends of the range | `stress_ratio`, `forward_mv` |
| startup | bias with its loads on 1 us and 100 us supply ramps | `start_us` |
| comparator | comparator j = +7 on the whole ladder, 8 mV then 1 mV steps | `offset_mv` |
| thresholds | the flash and ladder with one shared input and the MDACs' sampling loads; successive approximation to a 4 mV bracket, then a 1 mV ramp | `b_mid_err_mv`, `offset_rms_mv` |
| noise | each half in sampling and in amplify, `.noise`, and the summing-node capacitance | `noise_uvrms` (an estimate) |
| model (command) | the corner characterised on transistors, then the model and the calibration logic in Icarus over 20,000 conversions; the whole stage at 27 inputs at tt | `residue_err_mv`, `sndr_cal_db`, `sndr_uncal_db`, each segment's offset |
| calbench (command) | the calibration logic around the model in Verilator, with planted offsets, gain mismatch, threshold errors and noise, overrange and saturation | `failures` |
| calreset (command) | the calibration logic in Icarus with X on every input before reset | `unknown_bits` |
| calflow (command) | the calibration logic through the stock OpenROAD flow on sky130hd, CORNERS = slow fast, 5 % derate, stopping before the flow's LVS | `setup_slack_ns`, `hold_slack_ns`, `violations` |

The planted faults are `[[fault]]` entries, each a patch that signoff applies to a copy:
`startup_kick_drain` (bias start-up), `swapped_unit_references_b` (a DAC unit of half B with its
references swapped, which the calibrated SNDR of the model catches), `swapped_reference_select`
(a wiring slip in the mdac_a layout, caught by LVS) and four on the calibration logic that calbench
catches: `cal_a_step_sign`, `cal_lms_on_delta`, `cal_13bit_words` and `cal_region2_by_kb`.

## Use

Two commands do all the set-up:

- `make test` runs the project's own tests: the measurement scripts against signals with known
  answers, against unequal halves in both orders, and against missing or garbled records. It takes
  a few seconds. `.ci/run` calls it, draws mdac_a (`make layout`), runs `signoff run` on every
  configuration in `signoff/`, prints `signoff/pending`, and ends with the tests' count.
- `make staircase` draws mdac_a, runs the whole stage on the staircase's four parts at typical
  (`CORNER=ss_cold make staircase` picks another corner) and writes
  `build/staircase/staircase_tt.png`. It installs gnuplot from Debian's packages where it is
  missing. With four cores free it takes about 7 minutes.

`make model` runs the model bench at one corner (`CORNER=ss_hot make model`), `make calbench`,
`make calreset` and `make calflow` run the logic's benches, and `make paper` repeats the reference
paper's test of programmed capacitor errors on the model. `make datasheet_plots` draws the
datasheet's curves from the run folders of the last `signoff run`.

Longer runs are make targets, recorded in `doc/records.md`: `make crossings` (each block's own bench
at the crossings of the specification's ranges), `make sine` (a near-Nyquist full-scale sine on the
whole stage), `make mismatch` (the staircase under three mismatch samples, with each segment's
error), `make cpu` (the CPU of a whole-stage and a flash conversion), `make segment` (half A with
its code held), `make thresholds_rig` (each comparator with its own input on the shared ladder) and
`make units` (each block's own bench, with stand-in sources).

## CPU time

Every ngspice run uses one thread. `make cpu` measures a whole-stage conversion at 12.4 s of CPU
(1,362 Newton iterations) and a flash conversion at 6.8 s (1,285 iterations), at tt on the
schematic, against 21 to 26 s and about 11 s before the clock generator and the comparator were
redrawn. The targets were 10 s and 3 s, and both stay listed. With half A extracted, a whole-stage
conversion costs more (the staircase's 17 conversions take about 6.5 minutes a part in CI).

Wall minutes of each run in the clean-clone CI, eight at a time on 8 cores:

| Bench | Runs | Minutes each | Minutes in all |
|---|---|---|---|
| staircase | 4 corners x 4 parts | 6.2 to 6.7 | 103 |
| settling | 4 | 7.4 to 9.5 | 33 |
| loop | 4 | 10.8 to 12.7 | 45 |
| redundancy | 4 | 7.7 to 9.8 | 34 |
| stress | 4 | 0.4 to 0.5 | 2 |
| startup | 4 corners x 2 ramps | under 0.1 | 0.4 |
| noise | 4 | 0.4 to 2.6 | 4 |
| comparator | 30 samples | 0.5 to 0.7 | 16 |
| thresholds | 4 corners + 10 samples | 21.6 to 29.4 | 342 |
| mdac_loop (`signoff/mdac_a.toml`) | 4 | 3.6 to 3.9 | 15 |
| planted start-up fault | 4 corners x 2 ramps | under 0.1 | 0.4 |
| total | | | 594 |

The whole `.ci/run` took 78.6 minutes of wall time on 8 cores, with two other simulations sharing
the cores for most of it, against the 35-minute aim. The thresholds bench is the largest share:
165 flash conversions a run at 14 runs, and its slowest run took 29.4 minutes, so the bench's own
limit is 60 minutes. Its ramp has since grown by two conversions a threshold, about 18 % more.
