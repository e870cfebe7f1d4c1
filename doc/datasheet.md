# cersplitstage datasheet

cersplitstage is the self-calibrating split first stage of an 11-bit, 10 MS/s pipelined ADC on
SKY130. Two gain-4 MDACs with one bit of redundancy, half A and half B, sample the same input and
share one flash of 15 comparators. A's DAC levels sit at odd multiples of 75 mV and B's at even
multiples, so the two residue curves are half a 150 mV segment apart and each half is the
reference for the other. The calibration logic compares the two halves' reconstructions, measures
every segment's offset in each half and the gain of A against B, and outputs the mean of the
corrected halves. Each segment's offset is readable for A and for B.

The stage is hand-written SPICE on the kit's devices, with half A's MDAC drawn in Magic and
simulated as its extraction. The calibration logic is synthesisable SystemVerilog routed by the
kit's stock OpenROAD flow, and a real-number SystemVerilog model of the stage, characterised on
transistors at each corner, carries the long calibration runs.

Only `SIGNOFF PASS` from `signoff`, the project's sign-off command, is signed off. The figures
below come from one clean-clone run of `.ci/run`, named under each table.

## Block diagram

```
             CLK --> clkgen --> PH1, PH1E, PH2, LATCH
                                    |
INP/INN --+--------------> mdac_a --+--> RESP_A/RESN_A --> backend A --> code_a --+
 (50 ohm) +--------------> mdac_b --+--> RESP_B/RESN_B --> backend B --> code_b --+
          |                  ^  ^   |                                             |
          +--> flash (15 comparators) --> TA[6:0], TB[7:0] -----------------------+--> calibration --> dout
                 ^                                                                          |
VREFP -- ladder (16 x res_high_po) -- VREFN      bias (constant gm, start-up)      reg_addr/reg_data
```

The backends are not part of the IP. The model stands in for them with ideal 9-bit quantisers
over +-600 mV.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.8 V (1.7 to 1.9 V) | one supply for analog and logic |
| INP, INN | input | 0.9 V +- 0.3 V | differential input, 1.2 Vpp full scale |
| VREFP, VREFN | input | 1.2 V, 0.6 V | DAC references and ladder ends |
| VCM | input | 0.9 V | output common mode |
| CLK | input | 10 MHz, 50 % | high samples; the falling edge starts the sampling instant |
| RESP_A, RESN_A, RESP_B, RESN_B | output | 0.9 V +- 0.3 V | residues, valid at the CLK rising edge that ends amplify, 0.4 pF load per side |
| TA0 to TA6, TB0 to TB7 | output | CMOS | thermometer codes, valid from 4 ns after the sampling instant |
| clk, rst | input | logic | calibration clock (10 MHz) and synchronous reset |
| code_a, code_b | input | 9 bits each | backend codes of A and B |
| dout | output | 14 bits | corrected mean, signed, one fraction bit, saturated to -255.5 and 2303.5 |
| reg_addr, reg_data | input, output | 5, 16 bits | segment offsets (addresses 0 to 16) and alpha (17) |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Conversion rate | 10 MS/s |
| Input | 1.2 Vpp differential around 0.9 V, through 50 ohm per side |
| References | 1.2 V and 0.6 V through 10 ohm each, VCM 0.9 V |
| Load | 0.4 pF per residue side, 20 fF per code bit |

The corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C, resistors and capacitors high), ss_cold
(1.7 V, -40 C, high) and ff_cold (1.9 V, -40 C, low).

## Specification

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Mismatch at tt | Status |
|---|---|---|---|---|---|---|---|
| b_thresholds_mismatch | at most 45 mV |  |  |  |  | 18.5 | met |
| b_thresholds | at most 45 mV | 2 | 2 | 2 | 2.5 |  | met |
| calibration_setup_slack | at least 0 ns | 54.35 |  |  |  |  | met |
| calibration_hold_slack | at least 0 ns | 0.1056 |  |  |  |  | met |
| calibration_route | at most 0 | 0 |  |  |  |  | met |
| model_agreement | at most 3 mV | 0.03 |  |  |  |  | met |
| sndr_calibrated | at least 60 dB |  | 65.98 | 66.87 |  |  | met |
| sndr_calibrated_stretch | at least 63 dB |  | 65.98 | 66.87 |  |  | met |
| sndr_uncalibrated | printed |  | 61.09 | 61.55 |  |  | printed |
| ota_phase_margin | at least 60 deg | 87.89 | 88.53 | 87.94 | 87.1 |  | met |
| cmfb_phase_margin | at least 45 deg | 85.72 | 85.3 | 86.79 | 86.52 |  | met |
| staircase_typical | at most 6 mV | 3.614 |  |  |  |  | met |
| staircase | at most 6 mV | 3.614 | 3.6 | 3.649 | 4.142 |  | met |
| power | at most 12 mW | 4.545 |  |  |  |  | met |
| settling | at most 2 mV | 0.018 | 0.719 | 0.8202 | 0.016 |  | met |
| comparator_offset | at most 10 mV |  |  |  |  | 4.413 | met |
| noise | at most 180 uV | 187 | 198.7 | 149.6 | 174.2 |  | missed (stretch) |
| bias_startup | at most 5 us | 1.176 | 0.7388 | 2.965 | 2.277 |  | met |
| calibration_bench | at most 0 | 0 |  |  |  |  | met |
| calibration_reset | at most 0 | 0 |  |  |  |  | met |
| redundancy_linearity | at most 2 mV | 0.1337 | 0.387 | 0.141 | 0.06276 |  | met |
| redundancy_settling | at most 2 mV | 0.054 | 0.266 | 0.199 | 0.018 |  | met |
| stress | at most 1 | 1.002 | 1.019 | 1.062 | 1.021 |  | not met |
| junction_bias | at most 300 mV | 287.7 | 251.6 | 253.3 | 332.2 |  | not met |
| mdac_a_phase_margin | at least 60 deg | 88.11 | 88.83 | 88.63 | 87.31 |  | met |

The table is written by `scripts/datasheet_table.tcl` from the run's `spec/values.csv` files, with
the worst figure of each corner under the row's own limit. It comes from the clean-clone
`.ci/run` of commit 1a73afc (2026-12-22), which ended with `SIGNOFF OPEN` for the stage (open
only on the stress and junction_bias rows listed in `signoff/pending`) and `SIGNOFF PASS` for
mdac_a. The rows are in the order of the locked limits, longest runs first, then the project's
own rows. The calibration rows are not transistor corners and show under tt. The noise row is a
stretch row and gates nothing.

redundancy_linearity, redundancy_settling, stress and junction_bias are the project's own, at
every corner, and every other row is a locked row of the specification's. Mismatch rows draw fixed-seed samples at tt. Every figure of a transistor row comes
from ngspice with half A's MDAC as its extraction (capacitance only) and the other blocks as
schematics with estimated wire loads; mdac_a_phase_margin is half A alone on its extraction. The
model rows come from the real-number model with parameters simulated in the same run, and the
calibration rows from the logic's own benches and the OpenROAD flow.

- The loop bench also prints the OTA tail's headroom (VDD - VCMI - Vsg of the input pair), 0.61 V
  or more at every corner against the 0.2 V that the design needs.
- The noise figure is an estimate: the charge that the summing node holds when PH1E opens,
  kT times the summing-node capacitance that the deck measures, referred through Cs, added in
  power to the amplifier's noise at the residue from `.noise`. The amplifier's part is taken with
  each half's common-mode trim set so that its outputs sit within 5 mV of VCM, and a run that
  cannot get there fails. Cs + Cf + Cp measures 1,465 fF on the extracted half A at tt, so Cp is
  about 465 fF against the plan's 150 fF. Half B's estimate is 183.3, 195.2, 141.7 and 170.2 uV
  at tt, ss_hot, ss_cold and ff_cold in the same run.
- The comparator_offset figure, 4.41 mV, is the spread of one comparator, j = +7, over the row's
  30 fixed seeds. In the thresholds bench's mismatch samples at tt the flash's 15 comparators
  show an rms offset of 5.1 to 9.3 mV a sample, of which 4.4 mV is systematic (the same bench
  without mismatch) and about 6.4 mV, in quadrature, comes from mismatch. These are the five
  samples of the records' section Thresholds with the wider ramp (`signoff sim` of the thresholds
  bench on the schematic flash and ladder). Budgets of the flash's errors and of the redundancy
  range should use the flash's figure.
- The stress row covers every device of half A's bootstrap drivers, sampling and DAC switches on
  both clock edges, with the inputs at 1.2 V and 0.6 V. It is not met: at turn-off XMprecharge
  sees 1.91 V from gate to drain at ss_cold (1.06 times the limit). Three attempts are recorded.
  The remedy we see is the ordered turn-off of design review finding 25, in which a slew-limited
  pull-down of the bottom plate leads and GATE follows it; lowering GATE through the capacitor
  would take the plate below ground.
- The redundancy rows hold each half's lowest, middle and highest code while its input sweeps the
  residue to +-536 mV, the 472 mV of the redundancy budget plus three sigma of the OTA's offset
  over the feedback factor.

## Calibration

The model bench characterises each corner on transistors, with half A extracted: every MDAC code
at two inputs a segment for its gain and offset, every comparator's threshold, and each half's
noise from `.noise`. The model and the calibration logic then convert a 1.2 Vpp sine of 1031
cycles in 4,096 conversions for 20,000 conversions after reset, and the SNDR is fitted on the last
4,096. The offsets below are the correction table after conversion 20,000, in 11-bit LSBs
(1.2 V / 2048), with segment 0 of each half the reference. They grow by about 3.6 LSB a segment in
both halves. That is mostly the OTA's finite gain, which leaves each segment's reconstruction
short by (1 - G/4) of its DAC level, and about 0.5 % of the DAC reference lost in the references'
source resistance.

| Segment | A, tt | A, ss_hot | A, ss_cold | B, tt | B, ss_hot | B, ss_cold |
|---|---|---|---|---|---|---|
| 0 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| 1 | 3.19 | 3.56 | 3.31 | 3.69 | 3.56 | 3.38 |
| 2 | 7.12 | 7.69 | 7.31 | 7.31 | 7.19 | 6.75 |
| 3 | 10.62 | 11.56 | 10.94 | 11.00 | 10.81 | 10.19 |
| 4 | 14.56 | 15.62 | 14.94 | 14.75 | 14.38 | 13.62 |
| 5 | 18.62 | 19.88 | 19.00 | 18.44 | 18.00 | 17.12 |
| 6 | 21.88 | 23.50 | 22.50 | 22.12 | 21.56 | 20.50 |
| 7 | 25.94 | 27.69 | 26.62 | 25.69 | 25.12 | 24.06 |
| 8 |  |  |  | 29.44 | 28.75 | 27.38 |

| Corner | alpha | Conversions to within 1 dB | SNDR calibrated, dB | SNDR uncalibrated, dB |
|---|---|---|---|---|
| tt | 0.9983 | 14848 | 66.4 | 61.1 |
| ss_hot | 0.9984 | 12800 | 66.0 | 61.1 |
| ss_cold | 0.9982 | 13568 | 66.9 | 61.5 |

The model bench runs at the corners of its rows, tt, ss_hot and ss_cold, so ff_cold has no
offsets. `scripts/datasheet_offsets.tcl` writes these two tables from the model folders of the
clean-clone run of commit 1a73afc. The convergence figure is read on windows that end every 256
conversions.

alpha settles slowly, because its regressor b_A - 255.5 is coupled to the estimators (design
review finding 24). Until it has settled, both tables carry a small common tilt, which is a gain
change and not distortion, and the calibrated SNDR stays within 1 dB of its final value from the
conversion named in the table.

### The reference paper's test

`make paper` programs every unit capacitor of both halves (A's half units and both halves'
feedback units included) off nominal with Gaussian errors, each side drawn apart and a unit's
error the mean of its two sides, with thresholds at nominal and no noise, so that the figures show
the capacitor errors alone. The reference paper (An 11-bit 45MS/s pipelined ADC with rapid
calibration of DAC errors in a multi-bit pipeline stage) measured 46.9 dB before and 60.1 dB after
calibration in about 10^4 conversions on its chip.

| Unit error sigma | Seed | SNDR before, dB | SNDR after, dB | Conversions to within 1 dB |
|---|---|---|---|---|
| 0.5 % | 1 | 66.4 | 68.8 | 12,032 |
| 1 % | 2 | 55.2 | 68.5 | 7,936 |
| 5 % | 3 | 42.2 | 68.2 | 18,176 |

These come from `make paper` on commit 0ecb774 (model, no transistors). With 5 % errors the
calibration recovers 26 dB, to the 68 dB of an ideal 11-bit quantiser, since the model has no
noise here. The time to settle is set by alpha's slow mode rather than
by the estimators, which reach half an LSB in about 4,000 conversions in calbench; at 0.5 % the
calibration gains only 2.4 dB, so the 1 dB criterion is met late by small wander.

## Curves

Every curve is drawn from the run folders of the clean-clone run of commit 6d64627, by
`scripts/plot_staircase.tcl`, `scripts/plot_datasheet.tcl` and `scripts/plot_calibration.tcl`
(`make datasheet_plots`), and the layout by `scripts/layout_png.py`. The transistor curves are at
tt with half A extracted; the calibration curves are the model's at ss_hot.

The staircase: both halves' codes and residues over the 64 input steps.

![staircase](staircase.png)

Settling: the differential input and both residues over the first conversions of the settling
bench, with full-scale steps to each half's residue extremes (1 ns samples).

![settling](settling.png)

The amplify loop's gain and phase, from tones injected in series and in shunt at the loop break.

![amplify loop](loop.png)

The residue of each held code over the redundancy range, and its distance from the fitted line at
normal and double-length phases.

![redundancy range](redundancy.png)

The calibration's convergence: the SNDR of the 4,096 conversions ending at each point, and each
segment's offset in the table, against conversions since reset.

![calibration convergence](calibration_convergence_ss_hot.png)

The output spectrum of the judged window before and after calibration.

![output spectrum](calibration_spectrum_ss_hot.png)

The drawn half-A MDAC.

![mdac_a layout](mdac_a_layout.png)
