# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Clock generator

- **RC delay lines spread too far over corners.** Cause: the MIM corner moves the same way as the poly resistor's, so a res_high_po and MIM delay spread from -24 % to +41 %. Fix: the delay capacitor is an nfet gate and the detector an lvt-PMOS inverter, which brings the spread to about +-15 %.
- **The generator cost as much simulation as the rest of the stage.** Cause: a NAND non-overlap core, four delay lines, decode gates and three-stage drivers made about 40 staggered transitions at each CLK edge, 1,595 Newton iterations per 100 ns in its own bench. Fix: each output is one gate or two from CLK or from one of three ramp detectors (37 FETs), 923 iterations per 100 ns. A third of the old count was not reached: about ten arrangements all landed between 840 and 1,240, because every distinct output edge into its 0.5 to 1 pF load costs 50 to 180 iterations whatever drives it.
- **Ramp detectors too slow at ss_hot.** Cause: regular-threshold detectors put LATCH at +39 % and PH2 at +31 % at ss_hot. Fix: lvt PMOS detectors at L = 0.35 um.

## Bootstrap

- **Cascode over-stressed while GATE is held.** Cause: the discharge cascode's source floated near VDD - Vth and its drain sat at IN + VDD, about 1.96 V across it. Fix: a small PMOS keeper holds the cascode source at VDD while PH1 is high.
- **Cascode over-stressed at turn-off.** Cause: the pull-down dragged the cascode source down faster than GATE fell (2.03 V at ss_cold). Fix: the cascode is twice the pull-down's width, so its source follows GATE down (1.88 V).
- **Crowbar at turn-on (first attempt).** Cause: kill was PH1 inverted locally, so the discharge path still held GATE low for a gate delay after the boost capacitor was connected; the plates went to -0.7 V and XMrelease saw up to 2.6 V. Fix: a cross-coupled NOR pair makes enable and discharge that never overlap. The stress bench then still showed the bottom plate at -0.56 V and XMrelease at 2.4 V.
- **Floating plate pair at turn-on (second attempt).** Cause: between XMbottom letting go and XMinput taking the plate to IN, the capacitor charges GATE from the plates' own small parasitics, so the pair falls by a large share of VDD. Fix tried: a slowly falling hold signal from enable for XMbottom. Its weak pull-down let the Miller kick of enable drive hold 0.13 V below ground, 1.98 V across its PMOS.
- **Hold timing (third attempt).** Fix: hold is the inverse of kill_mid, which follows GATE up to VDD through the cascode, so XMbottom lets go once GATE is halfway up; XMbottom and XMkill are 8 um. Junction forward bias stays at 0.15 to 0.21 V at tt, ss_hot and ss_cold, 0.36 V at ff_cold. Still open: at turn-off the discharge cascode sees IN + Vth from drain to source (1.99 V at ss_cold, 1.94 V at ss_hot), the least that a single NMOS cascode with its gate at VDD allows, and the bottom plate still dips about 0.1 V below ground at turn-on (1.90 V at tt, 1.99 V at ff_cold across XMbottom). A two-step discharge that first lowers GATE by VDD through the capacitor was the remedy first seen, but it would drive the plate to Vin - VDD, below ground; the ordered turn-off of design review finding 25 replaces it.

## Comparator

- **A wide tail device did not mirror the W = 1 um diode.** Cause: narrow-width binning put a single W = 9 um device 21 to 38 % above nine W = 1 um copies. Fix: nf = 9 fingers of 1 um, within 3 % at every corner.
- **False hysteresis at ff_cold in the unit bench.** Cause: the unit bench ran at ngspice's default trtol. Fix: `trtol=2` there too, as in every stage bench.

- **State-dependent hysteresis.** Cause: the NAND SR latch loaded the two StrongARM outputs unequally, depending on its state, which added about 7 mV of hysteresis. Fix: equal inverters between the StrongARM and the latch; DEC comes from a NOR of the inverter outputs.
- **Low preamp gain.** Cause: tail copies sitting at 0.2 V carried 52 uA instead of 70 uA, and the loads were short. Fix: nine tail copies, 42 um loads and a wider pair, for a gain near 8.8.
- **Input attenuation raised the offset.** Cause: the pair's gate capacitance and its Miller-multiplied gate-drain capacitance left only 53 % of the sampled signal at the gates (7.2 mV offset sigma). Fix: cross-coupled neutralizing devices and a W = 10 um pair (5.5 mV).
- **Slow DEC at ss_hot.** Cause: a weak sense-inverter PMOS and a five-gate DEC path (0.95 ns). Fix: sense inverter N 0.42 / P 1.0 um and DEC through a NOR and one driver (0.47 ns).

## OTA and bias

- **Folding node drifted with temperature.** Cause: the cascode-bias diode (W 0.5, L 1.4 at 20 uA) and the cascode (W 32, L 0.8 at 100 uA) ran at very different current densities, so the folding node sat at 0.35 V at ss_cold and 0.57 V at ss_hot, and the gain fell to 29 dB at +-600 mV differential at ss_hot. Fix: each cascode gate comes from a replica of its cascode at the same current density, standing on a res_high_po that carries a bias-current copy, so the drop follows the saturation voltage of the sinks and loads through the constant-gm bias.
- **Sinks too narrow for a 0.6 V output at ss_hot.** Cause: with the folding node tracking, the sinks' own saturation voltage (0.39 V at ss_hot) left the NMOS cascode 0.1 V at a 0.6 V output, so the gain still fell to 46 dB at +-600 mV. Fix: sinks of W 4 um (0.28 V), NMOS cascodes at L 1.2 um, PMOS cascodes of 96 um and loads of 24 um. The gain is now 54.8 to 55.8 dB at zero and 51.6 dB or more at +-472 mV at every corner. The sinks' gm is now 1.16 times the input pair's at tt, which raises the amplifier's noise.

- **Unbalanced folded branches.** Cause: mirrors ratioed by width (W = 2 against 22) were off by up to 15 % through narrow-width effects. Fix: equal unit devices.
- **Sinks in triode.** Cause: the cascode bias put the folding node at 0.38 V against a 0.41 V Vdsat. Fix: a narrower cascode-bias diode lifts the folding node to about 0.46 V.
- **Gain short of 50 dB.** Cause: short cascodes (L = 0.3 to 0.5 um). Fix: both cascodes at L = 0.8 um, 51.3 dB at tt.
- **Folding sinks noisier than the pair.** Cause: at 1.8 V the sinks had more gm than the input pair. Fix: L = 2 um sinks in strong inversion.
- **Slow start-up on the 100 us ramp.** Cause: the mirror current still moved with VDD between 90 % and 100 % of the supply (4.3 to 5.2 us). Fix: bias devices at L = 4 um, at most 3.0 us.

## Layout of mdac_a

- **Resistors read back as generic poly.** Cause: Magic 8.3.629 leaves the resistor implant (86/20) and the cell boundary out of any `gds write` that follows a full DRC check, so res_high_po extracted as res_generic_po and LVS failed. Fix: the script writes the GDS before the DRC.
- **A resistor without its guard ring was not extracted at all.** Cause: res_high_po drawn with guard 0 is not recognised as a device. Fix: guard 1, with the ring tied to VSS.
- **Contact and metal 1 spacing at tap-ring corners.** Cause: tap strips crossing at the corners. Fix: the ring sides keep their contacts 0.7 um back and metal 1 runs the full length.
- **Metal 3 spacing and area.** Cause: 0.6 um supply drops at 0.8 um pitch, small metal 3 pads in via stacks and square via2 pads on a 0.46 um track pitch. Fix: 1.0 to 1.1 um pitch, 0.5 x 0.5 um via3 pads and 0.45 x 0.28 um via2 pads along the tracks.
- **An open capacitor plate.** Cause: after the OTA's row lines were reordered, the OUT columns ended below the sense capacitors' strips. Fix: each OUT column runs to the higher of its last row line and the strip.
- **Unequal clock coupling into the summing nodes.** Cause: XMTP's gate strap ran past its SUMP strip while XMTN's ran past VCMI (0.57 against 0.19 fF of PH1E). Fix: XMTN mirrored and PH1E on the track furthest from the summing nodes (0.41 and 0.38 fF).
- **BSP and BSN coupled 12 fF.** Cause: adjacent slice buses. Fix: bus order BSP, INP, INN, BSN (0.7 fF).
- **Ideal wire loads failed LVS.** Cause: the drawn block's schematic and its OTA carried estimated wire-load capacitors. Fix: none in mdac_a and ota; half B keeps estimates at its own level, taken from the extraction of half A.

## Benches and measurement

- **The staircase deck was refused with its part parameter.** Cause: signoff requires the literal `{part}` in the deck, and an expression that only uses `part` does not count. Fix: `.param judged_part={part}`.
- **A held-code sweep sampled one point late.** Cause: the ramp term of the input function adds a whole step once its edge is done, so conversion m sampled point m and the last point twice. Fix: the sweep subtracts one step.
- **A cell that used another cell's subcircuit was refused.** Cause: signoff requires a cell's schematic to define every subcircuit that it uses unless that subcircuit is a listed cell, and dac_half used dac_unit's select logic. Fix: the select logic is the cell dac_select, used by both.
- **The thresholds search cost 36 CPU minutes a run with both MDACs as the flash's load.** Cause: the MDACs' OTAs and reference switches act only after the flash decides, yet set time steps. Fix: the bench hangs on the shared input what each MDAC loads it with while sampling (bootstraps, bottom-plate switches, capacitors, reset switch and the OTA's input gate), 18 minutes a run.
- **A threshold run near signoff's 30-minute limit.** Cause: 165 flash conversions with the MDACs' sampling loads take 18 to 26 CPU minutes, more when eight runs share the cores. Fix: the bench's limit is 60 minutes.
- **A threshold ramp that started above its threshold.** Cause: in the clean-clone CI, mismatch sample 5's comparator j = -7 decided low at -525.0 mV in the search but high at -525.5 mV on the ramp, which began only 0.5 mV below the bracket, so the run gave no threshold. Fix: the ramp begins 1.5 mV below the bracket and takes eight steps.
- **The first comparator of a thresholds part decided off its threshold.** Cause: with the flash split into two parts, part 1 searches comparator 0 first, one conversion after the start, and with the clock starting low the operating point is taken in amplify. In three of ten mismatch samples at tt its first decision fell on the wrong side of a threshold 2 to 4 mV away, so the ramp began above it or ended below it and the run gave no threshold. Fix: the clock starts high, so the operating point is taken while sampling. Comparator 0 then reads the same in both parts in all ten samples, and part 0's figures are unchanged.
- **A design run that started sixteen simulations.** Cause: `signoff sim` on a bench that a mismatch row uses runs that row's samples too. Fix: `--samples 0` while designing.
- **The shared input moves the thresholds toward zero.** Found, not failed: with one input for all 15 comparators the thresholds sit up to 3 mV (tt) and 5 mV (ss_cold) nearer zero than with a separate input for each, the tap kickback and settling that the plan's 5 mV allowance covers.
- **The summing-node capacitance read several picofarads.** Cause: a test current into one summing node also flows through the reset switch into VCMI, whose divider and decoupling add their own reactance. Fix: the current is pushed into one summing node and pulled from the other, which leaves VCMI at rest.

- **Comparator decisions wrong by 10 to 20 mV.** Cause: with ngspice's default truncation-error tolerance and a 1 ns step limit, the floating preamp-side plates and the StrongARM's regeneration were integrated too coarsely, so decisions near a threshold went either way and varied from run to run. Fix: `trtol=2` in every transient deck. On the comparator bench at tt this gives the same threshold within 1 mV as a 0.1 ns step limit. On 14 whole-stage conversions, a 0.1 ns step limit moved no residue by more than 0.1 mV where the decisions agreed, and a 4 ns limit at `trtol=2` moved none by more than 0.01 mV.
- **Whole-stage runs took 45 minutes at tt.** Cause: a 50 ps print step sets ngspice's step limit to 50 ps. Fix: a 1 ns print step with KLU, so the simulator places its own steps at the clock edges. With `trtol=2` a conversion still takes about 21 s at tt.
- **A 1 mV ramp that did not always rise.** Cause: the benches read the input at the pins 5 ns before the sampling edge, where it differed from the source by up to 0.7 mV from conversion to conversion, so the comparator bench's ramp check refused six of 30 samples. Fix: the benches read the differential input at the source nodes, ahead of the 50 ohm resistors, which carry no current once the input has settled.
- **A control vector hid a node.** Cause: `let q = v(q)[...]` made a vector named q, and later reads of `v(q)` returned it instead of the node. Fix: names that no node uses.
- **Start-up figure read 0 for a dead bias.** Cause: settling was measured against the run's own final current. Fix: the conducting current comes from a separate operating point, checked against the design current (see the design review).
- **A bias stuck off stopped the run instead of failing the row.** Cause: with the start-up kick miswired, the operating point at ff_cold landed on the zero-current state, and the start-up deck reported that as an ngspice error, which voids the run rather than failing the row. Fix: an operating point outside 10 to 30 uA counts as no conducting state, and the run prints the lower bound from 90 % supply to the end of the run.
- **A test case missing from a clean clone.** Cause: `.gitignore` drops `*.log`, and the garbled staircase case was named `.log`. Fix: the case is a `.txt` file.
- **The ss_cold noise estimate was taken 834 mV off the operating point.** Cause: the noise deck bisected each half's common-mode trim between -0.6 V and +0.6 V, the trim needed at ss_cold is about -0.76 V, so the search stopped on its bound with both halves' outputs 834 mV below VCM. `.noise` there gave 93 uV rms at half A's residue against 413 uV at the true point, and half A's estimate read 110.7 uV against 149.6 uV (B 100.8 against 141.7 uV). The post printed the common-mode line but never read it, and the model bench took its ss_cold noise from the same deck, so the datasheet's ss_cold calibration figures rested on the low estimate too (67.54 dB calibrated against 66.87 dB now). Fix: the noise figure fails when either half's outputs sit more than 5 mV from VCM, and the trims are bracketed over -VDD to +VDD. tt, ss_hot and ff_cold give the same figures as before.
- **The sampling-phase .noise left Cs out.** Cause: at the operating point the bootstrapped switches have only about 0.85 V of gate drive, so the bottom plates are not held at AC ground and the summing node's noise reflects Cf and Cp alone. Fix: the held charge is taken as kT(Cs + Cf + Cp) with the kit's unit capacitor at the corner and Cp at its 150 fF budget; the summing-node figure is printed beside it.

## Open

- **Bootstrap stress at turn-off.** See the third bootstrap attempt above: the stress row is listed as unmet with its figures.
- **Summing-node capacitance over budget.** The noise bench measures Cs + Cf + Cp at 1,335 fF on half A's schematic and 1,465 fF on its extraction at tt, so Cp is 335 to 465 fF against the plan's 150 fF. Most of it is the input pair's gate (W 60 um, L 0.35 um) and its Miller share through the hold switches; about 105 fF is wiring. The feedback factor is about 0.14 rather than 0.17, and the noise estimate rises to 187 uVrms at tt.

## Model and calibration

- **Model residues drifted from the stage's by up to 12 mV, growing with the code.** Cause: the held-code characterisation ran both MDACs without the flash's ladder, whose 150 uA through the references' 10 ohm sources narrows the DAC reference by about 0.5 % in the stage, so every fitted offset missed 0.5 % of its DAC level. Fix: the held-code deck carries the ladder on the references; the agreement at tt fell from 11.9 mV to 0.03 mV.
- **Every threshold search ended at the edge of its window.** Cause: inside an ngspice `foreach`, `alter @vdiff$k[pulse]` reads `$k[pulse]` as an index, so no input ever moved. Fix: the deck is written with one alter line a comparator.
- **The search decks warned of non-increasing PWL points.** Cause: the edge times were printed with four digits, so a point and its 200 ps edge fell on one time. Fix: six digits.
- **alpha settles in 13,000 to 15,000 conversions.** Cause: the reviewed regressor b_A - 255.5 averages about -64 and +64 over the two regions of an A segment, which couples alpha to the estimators. Not fixed; the tilt it leaves is a gain change, and the design review table keeps the remedy we see.
- **The calibrated output clipped a full-scale sine.** Cause: the first cut saturated the output to the code range 0 to 2047.5, and with segment 0 of each half as the reference the corrected transfer keeps the stage's own offset at the bottom of the range (about -5 LSB at ss_hot), so the sine's troughs clipped: 61.3 dB calibrated at ss_hot. Fix: the output saturates to -255.5 and 2303.5, the span of the halves' own words (66.0 dB), and calbench drives a second instance to that limit.
