# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Clock generator

- **RC delay lines spread too far over corners.** Cause: the MIM corner moves the same way as the poly resistor's, so a res_high_po and MIM delay spread from -24 % to +41 %. Fix: the delay capacitor is an nfet gate and the detector an lvt-PMOS inverter, which brings the spread to about +-15 %.

## Bootstrap

- **Cascode over-stressed while GATE is held.** Cause: the discharge cascode's source floated near VDD - Vth and its drain sat at IN + VDD, about 1.96 V across it. Fix: a small PMOS keeper holds the cascode source at VDD while PH1 is high.
- **Cascode over-stressed at turn-off.** Cause: the pull-down dragged the cascode source down faster than GATE fell (2.03 V at ss_cold). Fix: the cascode is twice the pull-down's width, so its source follows GATE down (1.88 V).

## Comparator

- **State-dependent hysteresis.** Cause: the NAND SR latch loaded the two StrongARM outputs unequally, depending on its state, which added about 7 mV of hysteresis. Fix: equal inverters between the StrongARM and the latch; DEC comes from a NOR of the inverter outputs.
- **Low preamp gain.** Cause: tail copies sitting at 0.2 V carried 52 uA instead of 70 uA, and the loads were short. Fix: nine tail copies, 42 um loads and a wider pair, for a gain near 8.8.
- **Input attenuation raised the offset.** Cause: the pair's gate capacitance and its Miller-multiplied gate-drain capacitance left only 53 % of the sampled signal at the gates (7.2 mV offset sigma). Fix: cross-coupled neutralizing devices and a W = 10 um pair (5.5 mV).
- **Slow DEC at ss_hot.** Cause: a weak sense-inverter PMOS and a five-gate DEC path (0.95 ns). Fix: sense inverter N 0.42 / P 1.0 um and DEC through a NOR and one driver (0.47 ns).

## OTA and bias

- **Unbalanced folded branches.** Cause: mirrors ratioed by width (W = 2 against 22) were off by up to 15 % through narrow-width effects. Fix: equal unit devices.
- **Sinks in triode.** Cause: the cascode bias put the folding node at 0.38 V against a 0.41 V Vdsat. Fix: a narrower cascode-bias diode lifts the folding node to about 0.46 V.
- **Gain short of 50 dB.** Cause: short cascodes (L = 0.3 to 0.5 um). Fix: both cascodes at L = 0.8 um, 51.3 dB at tt.
- **Folding sinks noisier than the pair.** Cause: at 1.8 V the sinks had more gm than the input pair. Fix: L = 2 um sinks in strong inversion.
- **Slow start-up on the 100 us ramp.** Cause: the mirror current still moved with VDD between 90 % and 100 % of the supply (4.3 to 5.2 us). Fix: bias devices at L = 4 um, at most 3.0 us.

## Benches and measurement

- **Comparator decisions wrong by 10 to 20 mV.** Cause: with ngspice's default truncation-error tolerance and a 1 ns step limit, the floating preamp-side plates and the StrongARM's regeneration were integrated too coarsely, so decisions near a threshold went either way and varied from run to run. Fix: `trtol=2` in every transient deck. On the comparator bench at tt this gives the same threshold within 1 mV as a 0.1 ns step limit. On 14 whole-stage conversions, a 0.1 ns step limit moved no residue by more than 0.1 mV where the decisions agreed, and a 4 ns limit at `trtol=2` moved none by more than 0.01 mV.
- **Whole-stage runs took 45 minutes at tt.** Cause: a 50 ps print step sets ngspice's step limit to 50 ps. Fix: a 1 ns print step with KLU, so the simulator places its own steps at the clock edges. With `trtol=2` a conversion still takes about 21 s at tt.
- **A 1 mV ramp that did not always rise.** Cause: the benches read the input at the pins 5 ns before the sampling edge, where it differed from the source by up to 0.7 mV from conversion to conversion, so the comparator bench's ramp check refused six of 30 samples. Fix: the benches read the differential input at the source nodes, ahead of the 50 ohm resistors, which carry no current once the input has settled.
- **A control vector hid a node.** Cause: `let q = v(q)[...]` made a vector named q, and later reads of `v(q)` returned it instead of the node. Fix: names that no node uses.
- **Start-up figure read 0 for a dead bias.** Cause: settling was measured against the run's own final current. Fix: the conducting current comes from a separate operating point, checked against the design current (see the design review).
- **A bias stuck off stopped the run instead of failing the row.** Cause: with the start-up kick miswired, the operating point at ff_cold landed on the zero-current state, and the start-up deck reported that as an ngspice error, which voids the run rather than failing the row. Fix: an operating point outside 10 to 30 uA counts as no conducting state, and the run prints the lower bound from 90 % supply to the end of the run.
- **A test case missing from a clean clone.** Cause: `.gitignore` drops `*.log`, and the garbled staircase case was named `.log`. Fix: the case is a `.txt` file.
- **The sampling-phase .noise left Cs out.** Cause: at the operating point the bootstrapped switches have only about 0.85 V of gate drive, so the bottom plates are not held at AC ground and the summing node's noise reflects Cf and Cp alone. Fix: the held charge is taken as kT(Cs + Cf + Cp) with the kit's unit capacitor at the corner and Cp at its 150 fF budget; the summing-node figure is printed beside it.

## Open

- **The OTA compresses past about +-350 mV differential.** At tt the residue of a held code falls 21 mV short of the ideal line at +-580 mV (`make segment`), so the OTA is not yet linear to +-300 mV per side as the review asks. The folding node sits at 0.39 to 0.48 V, so the NMOS cascode leaves the output little room below 0.62 V.
