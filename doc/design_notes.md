# Design notes

Failures met while building the first transistor cut of the channel, each with its cause and the fix that went in. Figures name the bench and corner that showed them.

## Bias

- **Operating point never converged.** The first bias generated its cascode gate lines in a loop through the PMOS reference, and that loop can rest at zero current. Gmin and source stepping failed at every corner, and ngspice fell back to a transient operating point that ended with the START timer half charged, so START was still high when the benches began. The NMOS reference became a stack of two diodes, so IREF itself is the cascode gate line and every branch takes its current straight from IREF. The operating point now converges by gmin stepping at all four corners, and no start-up injector is needed.
- **START fell early on the slow ramp.** The rail detector compares a resistor current from the rail against a 2 uA copy of IREF. At low rail the bench reference has no headroom yet, so the copy is weaker than the resistor current and GOOD rose too soon. Three versions were run on the start-up bench with the 1 ms ramp:
  - a PMOS diode and RS alone: START fell at 1.4 V at tt;
  - one NMOS diode added to the branch: START was right at tt but fell for about 100 us near 1.2 to 1.6 V at ss_hot and ff_hot, before rising again (release_errors 2 at both);
  - two NMOS diodes: the glitch went, but the threshold rose to about 2.8 V at ss_cold, and the ripple bench's operating point no longer converged there, because the detector sat near its trip point on a 2.95 V rail;
  - a weak PMOS diode (1/4 um) with one NMOS diode and 220 kOhm: the branch carries only nA while IREF is short of headroom, and START falls at about 2.4 V (ff_hot) to 2.8 V (ss_cold), after the ladder and VREF are usable at every corner and ramp.
- **A long NMOS leaker held GOOD low.** A 0.5/60 um device meant as a weak pull-down carried about 4 uA at full gate drive and swamped the 2 uA comparison. It was replaced by a cmim from GOOD to VSS, which starts the node low on a rising rail.
- **START released before the ladder settled at ff_hot** (startup, ff_hot, 1 ms ramp). The detector trips at about 2.1 V there, where the ladder current is within 3% of its final value but not 2%. We judge the channel usable once the window is within 3 mV of its final 60 mV, so the release check uses 5% of the ladder current, while settle_us still uses 2%.

## Preamplifier

- **Second unity crossing near 5 MHz.** With Lh in the loop, the loop gain rose again above 1 MHz, because Lh opens the R1 path and the feedback factor tends to one, and the op-amp is only stable at a noise gain of 31. It crossed unity near 5.5 MHz with 19 degrees. An 8 pF and 22.5 kOhm snubber across INP and INN leaves one crossing, and it raised f3dB too.
- **Phase margin read at the first crossing only.** That measure hid the failure above. The stability bench now checks every crossing and keeps the smallest margin.
- **Operating point failed with a gate resistor in the null loop.** A 330 Ohm break resistor beside the integrator's hold node, whose only DC conductance is about 1e-11 S, gave 'Pivot not found'. It was removed, and the null loop's margin is taken from its closed-loop response instead, which agreed with the voltage-injection result (8.31 Hz against 8.30 Hz).
- **Silent transient fallback in mismatch runs.** In 9 of the first 40 offset samples the operating point failed and the transient fallback left the null loop unsettled (readings near -11 mV). Nodesets on VREF, OUT, both op-amp inputs and the hold node gave 0 failures in 40. The decode and ripple benches carry the same nodesets.
- **Short mirror in the integrator.** An L = 2 um mirror gave -3.1 mV of systematic output offset at ff_hot, because its two devices see different drain voltages. L = 10 um gives -0.64 mV.
- **Op-amp offset sigma of 1.16 mV.** The NMOS load dominated. An 8/8 um load brings it to 0.95 mV.
- **Ripple spikes on OUT.** The PMOS load's drain junction and gate overlap coupled VDDA edges onto the output. A smaller load and a 2 pF output capacitor took the worst case from 19.6 to 8.3 mV p-p, which is still over the 5 mV budget (scratch run at tt). The ripple bench shows no comparator edge with it.

## Comparator

- **OUT stalled halfway on a slow ramp.** While OUT was between about 1.3 and 2 V neither tap switch conducted, so REFIN floated and the moving OUT pulled it against the input through the gate overlaps. The switches are now driven from a Schmitt trigger on OUT.
- **Slow rising edge** (0.335 us at 5 mV/us). A wide second-stage NMOS (6/1 um) loaded the first stage's output through its Miller capacitance. A 0.5/1 um device brought the delay to 0.21 us.
- **Offset sigma of 2.1 mV** with a 20/2 um pair and 10/4 um loads, because the hv NMOS loads had almost the pair's transconductance. A 40/2 um pair with 5/16 um loads gives 0.73 mV in 20 samples.
- **Taps dipped about 25 mV for a few ns at every decision.** The pair's gate charge moves from one tap to the other when the switches change over. 1.9 pF from each tap to VREF keeps the dip under 4 mV.
- **Erratic delay figures.** A 100 ns maximum step skipped over the edges. The hysteresis bench uses 10 ns, which agrees with 3 ns.
- **The quiet operating point is bistable.** Gmin stepping drops a .nodeset on OUT, so at ff_hot OUT came up low under a nodeset to VDDA. The hysteresis bench starts its input 80 mV below VREF, where OUT low is the only solution, and fails when OUT starts high.

## Decoder

- **Biased polarity share.** A card's first interval runs long because its first pulse has no neighbour (2.9 us at a 40 mV window, 1.5 us at 60 mV). The share is measured again without it when the first decoded cell is a zero.
- **Unknown states from the adc_bridge.** A clock passing through X gave two rising edges in d_cosim, and an RX edge that met a clock edge was lost in the synchroniser, so the first data one read as zero. The d_cosim wrapper resolves X to 0.
- **Icarus 13 and $isunknown.** It reports a concatenation of port-driven nets as unknown when every bit is 0, so the testbench tests each output alone.

## Benches

- **A .nodeset did not hold the comparator's state.** The bias needs gmin stepping, which drops nodesets, and both copies of the channel in the ripple bench came up high. Holding the output with .ic made the operating point fail at ss_cold, and the transient fallback left both copies low. The benches now set the state the way a card does: a 20 mV head pulse in the first microseconds, negative for a low start and positive for a high one, and the ripple bench's post script checks the state at the start of its window.
- **Timestep too small at the supply inductor.** The comparator's current step into 2 nH stopped the ripple run at ss_cold. The bench inductors are damped by 20 Ohm, as a package lead is, and the start-up bench has 100 pF at the supply pin.
- **Parameters in the control block.** ngspice does not expand {param} inside .control, so the start-up bench's .tran line and every measure that needs a corner value sit in the netlist.
