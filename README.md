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

`doc/datasheet.md` holds every row of the specification with its figure at each corner, the
segment offsets of both halves from the clean-clone `.ci/run` of commit 1a73afc (2026-12-22),
and the main curves from that of commit 6d64627 (2026-12-21). In those runs half A's MDAC is its
fresh Magic extraction (capacitance only) and every other block its schematic with estimated wire
loads. In short:

- Every transistor row is met at every corner on that netlist, among them the staircase (worst
  4.14 mV against 6 mV), settling (0.82 mV against 2 mV), the amplify loop's phase margin (87.1
  deg or more), start-up (2.97 us or less), the comparator's offset sigma (4.41 mV), the B
  thresholds (2.5 mV at the corners, 18.5 mV over ten mismatch samples) and power (4.54 mW).
- The comparator's 4.41 mV is the spread of comparator j = +7 over the row's 30 fixed seeds. In
  the thresholds bench's mismatch samples at tt the flash's 15 comparators show an rms offset of
  5.1 to 9.3 mV a sample, 4.4 mV of it systematic (the five samples in the records' section
  Thresholds with the wider ramp, schematic flash).
- The model agrees with the transistor stage within 0.03 mV at tt, and the calibrated SNDR is
  66.0 dB at ss_hot and 66.9 dB at ss_cold (61.1 and 61.5 dB before calibration), so the 63 dB
  stretch row is met too.
- The calibration logic passes its bench with no failure and its reset test with no unknown bit,
  and routes with no violation and positive setup and hold slack at both library corners.
- The project's own stress and junction_bias rows on the bootstrap are not met and stand as out
  of reach after three recorded attempts.
- The noise estimate, from `.noise` with each half's outputs trimmed to VCM in amplify, is 187.0,
  198.7, 149.6 and 174.2 uV at tt, ss_hot, ss_cold and ff_cold (worse half), so it misses the
  180 uV stretch row at tt and ss_hot.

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
| thresholds | the flash and ladder with one shared input and the MDACs' sampling loads, in two parts of eight comparators (`part` 0: j = -7 to 0, 1: j = 0 to +7); successive approximation to a 4 mV bracket, then a 1 mV ramp | `b_mid_err_mv`, `offset_rms_mv` of the part's own comparators |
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
schematic, against targets of 10 s and 3 s, which stay listed. With half A extracted a whole-stage
conversion costs more: the model bench's 28 whole-stage conversions at tt took 17 minutes, about
36 s a conversion with other runs sharing the machine. The model bench took 21.9 CPU minutes at tt
and 4.8 at ss_hot against the 8 aimed at (`/usr/bin/time` on `signoff sim`), listed as model_cpu.

Wall minutes of each run in the clean-clone CI of commit 1a73afc, eight at a time on 8 cores,
taken from the times of the files in each run folder:

| Bench | Runs | Minutes each | Minutes in all |
|---|---|---|---|
| thresholds | 2 parts x (4 corners + 10 samples) | 5.1 to 7.7 | 186 |
| staircase | 4 corners x 4 parts | 2.6 to 3.4 | 47 |
| settling | 4 | 3.6 to 3.7 | 15 |
| loop | 4 | 3.1 to 3.7 | 13 |
| redundancy | 4 | 2.5 to 4.0 | 12 |
| stress | 4 | 0.1 to 0.2 | 0.6 |
| startup | 4 corners x 2 ramps | under 0.1 | 0.1 |
| noise | 4 | 0.2 to 1.0 | 1.6 |
| comparator | 30 samples | 0.1 to 0.2 | 5.3 |
| model | tt, ss_hot, ss_cold | 2.1 to 12.9 | 17 |
| calbench (Verilator, build included) | 1 | 0.1 | 0.1 |
| calreset (Icarus) | 1 | under 0.1 | under 0.1 |
| calflow (OpenROAD, two threads) | 1 | 17.7 | 18 |
| total of the bench runs above | | | 315 |

The stage's spec runs took 41.6 minutes of wall time, its six planted faults 2.7 minutes, and
mdac_a's own configuration (DRC, LVS, extraction, mdac_loop at four corners and its layout fault)
about 2 minutes. The whole `.ci/run` took 46.3 minutes on 8 cores against the 30-minute aim. The
stage's benches start in the order of the locked rows, longest first, so the flow of the
calibration logic started 20 minutes in. The thresholds bench holds 186 of the 315 run minutes.
Run times on these machines vary with load: the same benches in the clean-clone CI of commit
6d64627 took 591 run minutes, 337 of them in the thresholds bench as one run of 195 conversions a
corner or sample, and 101.9 minutes in all.
