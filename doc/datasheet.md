# canary-stripe datasheet

canary-stripe reads one track of a magnetic-stripe card. The head's EMF, 20 mV peak at 20 kbit/s, is amplified 30 times against VREF, a continuous-time comparator with a 60 mV window turns over at each flux reversal, and an F-2F decoder clocked at 500 kHz gives the bits with a one-clock strobe. The decode figures use a head record of alternating Lorentzian pulses whose PW50 is 0.15 of the bit cell (7.5 us at 20 kbit/s), and no row runs another width. Wider pulses move the comparator's edges with the pattern, since it trips low on a pulse's flank (Channel model). At a PW50 of 0.3 of the cell the result depends on the data. The decode record decoded without error at tt, ss_cold, ss_hot and ff_hot (decode bench with only the record's width changed, run once outside CI at commit 74f3b1b, no mismatch samples), but records with data 11101001 and 10111001 misread at tt, so pulses wider than 0.15 of the cell are not covered. The channel is ready to read a card within 0.5 ms of the analog rail coming up, provided that VDDL is up no later than VDDA (Power-up). The preamplifier and comparator are drawn (layout/), pass DRC, LVS and their own rows, and every channel figure here is simulated on their extraction with capacitance; the bias, the level shifter and the wiring between the blocks are schematics with junction areas and estimated wire capacitors. Figures that come from older schematic runs say so.

## Current-driven ladder

The classic channel (Analog Interface of an F-2F Decoder Integrated Circuit, section 2.3) sets its comparator thresholds with a 10R, R, 10R ladder hung from VDD, so the window is VDD/21 and follows every disturbance on the rail. On a chip whose own logic switches the supplies, that moves both thresholds with every edge. We keep the ladder, split its middle resistor in two and tie the midpoint to VREF, and drive it from a matched 10 uA source (LADP) and sink (LADN) copied from the bench reference. The window is then I·R, 60 mV with R = 6 kOhm, and does not follow the rail. VREF sits at 0.36 of the analog rail, which leaves the PMOS input pairs their headroom at 3.0 V and -40 C.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | analog rail, 3.0 to 3.6 V |
| VDDL | supply | logic rail, 1.08 to 1.32 V, for the level shifter's output and the standard cells. It must be up no later than VDDA (Power-up) |
| VSS | supply | common ground |
| IREF | input | 10 uA reference current into the IP |
| INP, INN | input | head terminals; the head floats and takes its common mode from VREF. The phase margins hold for the head alone on these pins, and capacitance from either pin to ground lowers the margin at 30 (Performance) |
| RX | output | the comparator's decision on VDDL, high while the head's last pulse was positive |
| GAIN1, GAIN0 | input | the gain step from the 1.2 V logic: 0 selects 30, 1 selects 100, 2 and 3 select 300, all from the head EMF; 0 out of reset |
| READY | output | on VDDL, low while the comparator is held: through the acquisition at power-up and for about 60 us after every change of GAIN |

The decoder has the ports below.

| Port | Direction | Description |
|---|---|---|
| clk | input | 500 kHz |
| rst_n | input | active low, held for at least three clocks |
| rx | input | RX of the channel, synchronised inside |
| card_present | output | high from the fourth transition of a card until four T0 pass without one |
| data | output | the bit of the cell that just ended |
| strobe | output | one clock, 6 to 8 us after the transition that ends the cell |

## Operation

- **Bias.** IREF runs through two stacked NMOS diodes, which give both the mirror gate line and the cascode gate line, so no branch can rest at zero current and no injector is needed. Cascoded sinks feed 10 uA to the preamplifier and the comparator, cascoded sources feed the ladder top and the level shifter, and one long NMOS (80/8 um, moderate inversion) sinks the ladder bottom, where it holds its current down to 0.25 V. An rppd divider of 16 over 9 equal units makes VREF, filtered by 35 pF behind 75 kOhm.
- **START.** START is high while the analog rail is below about 2.6 V (2.8 V at ss_cold and ss_hot, 2.4 V at ff_hot) and for about 14 us after the bias and the rail are good, so that VREF has settled behind its filter. The detector has hysteresis, so ripple on a good rail does not bring START back.
- **ACQ and FAST.** A timer in the bias starts when START falls and runs for about 430 us (7.7 nA into 2 pF). ACQ is high from power-up to the end of that time, and during every change hold, and holds the comparator's output low. FAST is that timer once START has fallen, or the hold after a change to 300, and puts the preamplifier's null loop into its fast mode.
- **Preamplifier.** A two-stage Miller op-amp works as a difference amplifier. Each side is one rppd string from the head pin to VREF or OUT, 94 units' worth, and the op-amp's input selects a tap of it through a switch that carries no signal current, so the switch's resistance stays out of the gain. With the tap at R1 from the pin the gain from the EMF is 2·(R - R1)/(2·R1 + Rh) with Rh = 250 Ohm: R1 is 7.53 kOhm plus two units at 30, 3.38 kOhm at 100 and 1.05 kOhm at 300. The input pair is 120/1.5 um a side, for its flicker noise at 300. An 8 pF and 45 kOhm snubber across INP and INN damps the head inductance above 1 MHz.
- **Offset-null loop.** A gm-C integrator senses OUT against VREF and trims the op-amp's first stage: a current into the first stage's mirror diode, which acts as the op-amp's own offset does and reaches OUT with the noise gain, so one held voltage is right at every step and the quiet OUT sits on VREF within the integrator's own offset. The integrator's tail falls with the step (0.6 nA, 0.18 nA and 62 pA), so its crossover, the channel's high-pass corner, stays under 20 Hz at every step. The 80 pF hold capacitor sits on a replica of the trim's devices rather than on a rail, so at power-up it starts within tens of mV of its settled voltage and only the op-amp's own offset is left to remove. While FAST is high a bump circuit adds up to 200 nA to the integrator's tail, which moves the crossover to about 2 kHz. The bump falls to half at about 150 mV from VREF, so the pulses of a card passing at power-up are integrated only near their zero crossings. The fast current fades out over about 30 us when FAST falls, and 40 fF from FAST to the hold node takes back the charge that the integrator's mirror passes into it then.
- **level_up.** Two cross-coupled shifters carry GAIN1 and GAIN0 from VDDL to the analog rail and a decoder makes three step selects, one high at a time. It draws no static current, and its pull-downs are sized for VDDL = 1.08 V at -40 C.
- **Change hold and READY.** Every step select has its own timer in the bias: when a select rises, its hold goes low for about 60 us (1/600 of the reference current into 0.4 pF), which holds the comparator through ACQ while the switches' charge and the op-amp's recovery settle. A change to 300 also turns on the fast mode for the hold, because the integrator's own offset, held at OUT at every step, grows 301/31 times there. READY is the inverse of ACQ, carried to VDDL by a copy of the level shifter and an sg13g2_inv_1.
- **Comparator.** A PMOS pair compares OUT with the tap that a Schmitt trigger on its output selects: Href while the output is low, Lref while it is high. Its output inverter is limited to 10 uA.
- **Level shifter.** An hv inverter on VDDL whose pull-down is limited to the ILS copy. Its output reaches VDDL and VSS within 2 uV at every corner and crossing (level_shifter bench).
- **Decoder.** A two-flop synchroniser follows RX through reset. T0 is the mean of the last four whole cells, and a transition closer to the last boundary than 70% of T0, less the polarity share of its interval, is a mid-cell transition. Until CARD_PRESENT rises, an interval more than 30% away from the one before restarts acquisition, so a stray edge before a card is dropped.

## Power-up

VDDL must be up no later than VDDA. Every bench ramps the two rails together. The figures of this paragraph come from the start-up bench with VDDL ramped 600 us after VDDA (10 us ramps, quiet head, GAIN = 0), run once outside CI at commit 74f3b1b at the four corners. Until VDDL is up, level_up selects no step, so the op-amp has no feedback and OUT sits 0.9 to 2.1 V from VREF. When VDDL arrives, the selected step's hold delays READY until about 60 us after it, and OUT - VREF can then be outside 5 mV of its settled value when READY rises. The comparator was released 52 to 57 us after VDDL reached 95%. At tt, ss_hot and ff_hot OUT was then within 3.8 mV of its settled value and stayed so to the end of the run, but at ss_cold OUT was still 1.7 V above VREF at the release, so RX rose on a quiet head and OUT - VREF ended 5.7 mV from its settled value. With VDDL 200 us ahead of VDDA the same bench gave the figures of both rails together at tt.

The figures in the rest of this section come from the extracted core, in the sign-off run of `.ci/run` at commit 38b7473, before the gain steps, unless a run is named. t95 is the time at which the analog rail reaches 95%.

At power-up the bias starts and START falls 12 to 16 us after t95 on a 10 us ramp. The null loop's hold capacitor starts on the replica's voltage, so at tt OUT - VREF is within 3 mV of its settled value 10 us after t95 and within 0.3 mV of it from 20 us. In mismatch the fast mode still has the op-amp's own offset to remove, up to 1.96 mV at the input in 40 samples (about 60 mV at OUT). ACQ holds the comparator low meanwhile and falls about 430 us after START, after which the fast current fades out and the slow loop carries on from within about 2 mV of its own settled point.

On the extracted core the release itself kicks OUT: when ACQ falls, OUT - VREF swings by up to 6.4 mV for about 0.5 us at tt (startup bench, tt, 10 us ramp), so it leaves the 5 mV band for a moment and the readiness below is the release plus about 0.12 us at every corner and sample. The comparator's input line couples to its pair's tail and well by 15 fF in the extraction, and the tail moves when the released comparator settles. On schematics the same figure was the release alone. No row is affected: a kick of this size is a tenth of the window.

We call the channel ready once the comparator is released and OUT - VREF stays within 5 mV of the slow loop's settled value, which is the operating point of the same deck (startup bench). Readiness is counted from t95 and clamped at zero, because on the 1 ms ramp the channel can be ready before the rail reaches 95%.

| Ramp | tt | ss_cold | ss_hot | ff_hot | 10 mismatch samples at tt |
|---|---|---|---|---|---|
| 10 us | 438 us | 450 us | 418 us | 423 us | 431 to 446 us |
| 1 ms | 138 us | 378 us | 343 us | 0 (released 44 us before t95) | 128 to 152 us |

No RX edge follows the release on a quiet head in any of these runs (release_edges). A card whose first reversal comes 1 ms after t95 decodes without error at every corner and in every mismatch sample, because the decode benches start from power-up with no guesses for the null loop (decode and decode_powerup rows).

The bias settling row (at most 100 us) is judged at the corners without mismatch.

**A card already passing at power-up.** This case was run once at tt, on schematics before the layout (`make powerup-card`, bench powerup_card in sweeps/sweeps.toml). The rail ramps from 20 to 30 us while 30 leading zeros that began at 5 us pass the head, then come the data 10110010 and two zeros, then a quiet head to 30 ms.

| Figure | Value |
|---|---|
| Settled OUT - VREF (operating point) | -0.28 mV |
| ACQ falls after t95 | 438 us |
| OUT - VREF over the two cells before the release, from the settled value | +1.5 mV |
| The same, once the fast current has faded | +7.8 mV |
| Largest offset after the card | +7.9 mV |
| Quiet head needed after the last reversal until OUT - VREF stays within 5 mV | 7.3 ms |
| Reversals after the release, and RX edges for them | 35 and 35 |
| RX edges on the quiet head | 0 |

The bump keeps the acquisition to the pulses' zero crossings, so the card leaves 8 mV on OUT rather than the tens of mV that a linear fast loop would. Every reversal still gave an edge, and the decoder's polarity correction takes up such an offset. A card read within about 7 ms of an earlier card that was passing at power-up therefore has less margin, and the next card after 7.3 ms of quiet head is read from a settled channel.

The bump also limits what the fast mode can recover from. Beyond about 250 mV from VREF it gives no current, so a hold capacitor that kept charge through a brief loss of the rail would be removed only by the slow loop, in tens of ms.

## Performance

Figures from the sign-off run of `.ci/run` at commit 88148d1 (37.9 minutes, 2272 s, alone on 8 cores of an AMD EPYC machine), with the preamplifier and comparator extracted, over tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C), all at GAIN = 0 (30). The bench that printed each figure is named. The op-amp's own offset comes from the run at commit 38b7473, before the gain steps; the offset bench's figures of 88148d1 were not converted to it.

| Parameter | tt | Over corners | Bench |
|---|---|---|---|
| Gain from the head EMF (V/V) | 29.96 | 29.91 to 30.00 | gain |
| -3 dB bandwidth (kHz) | 374 | 325 to 403 | gain |
| Output offset, OUT - VREF, null loop settled (mV) | -0.27 | -0.51 to -0.19 | gain |
| Input-referred offset with the null loop, sigma of 40 samples (mV) | 0.026 | | offset |
| The op-amp's own offset that the loop removes, sigma of 40 samples (mV), run at 38b7473 | 0.84 (1.96 at worst) | | offset |
| Phase margin, head alone on INP and INN, comparator attached (deg) | 102.4 | 94.7 to 102.4 | stability |
| Null-loop crossover in operation (Hz) | 9.7 | 8.2 to 11.3 | stability |
| Null-loop phase margin in operation (deg) | 90.0 | 90.0 | stability |
| Null-loop crossover and phase margin in the fast mode | 1.9 kHz, 93.9 deg | 1.5 to 2.0 kHz, 93.7 to 94.0 deg | stability |
| Hysteresis window (mV) | 61.1 | 55.9 to 67.6 | hysteresis |
| Trip points from VREF (mV) | +30.6, -30.5 | +28.0 to +34.0, -27.9 to -33.6 | hysteresis |
| Comparator delay at 5 mV/us, up and down (us) | 0.23, 0.22 | 0.19 to 0.25 | hysteresis |
| Comparator delay at 25 mV/us, up and down (us) | 0.18, 0.14 | 0.12 to 0.19 | hysteresis |
| Analog supply current over the record (uA) | 163.8 | tt only | decode |
| Least voltage across LADN (mV) | 509 | 340 to 664 | decode |
| Bias settling after 95% of the rail (us) | 13.7 (10 us ramp) | 12.4 to 52.6 | startup |
| Ladder current (uA) | 9.99 | 9.92 to 10.04 | startup |
| Ready after 95% of the rail (us) | 439 (10 us ramp) | 0 to 450 | startup |
| Comparator edges with 100 mV ripple, from either state | 0 | 0 | ripple |
| Level shifter output, high and low | 100% of VDDL, under 2 uV | | level_shifter |

The stability bench has no capacitance from INP or INN to ground beyond the channel's own wiring. With 1 pF from each pin to VSS, as a pad and its ESD add, the margin at 30 was 84.1 deg at tt (102.4 deg without them) and 53.6 deg at ff, 3.0 V and -40 C (69.3 deg without them, corner crossings), below 60 deg. At that crossing the margins at 100 and 300 fell from 101.9 and 116.6 deg to 75.4 and 86.7 deg. The null loop's crossovers and margins did not move. These come from the stability bench with only the two capacitors added, run once at tt and at that crossing outside CI at commit 74f3b1b.

The offset bench prints offset_mv, OUT - VREF referred to the head EMF with the null loop running, and null_hold_mv, how far the loop moved the hold capacitor from its replica's voltage. The correction acts inside the op-amp's first stage, so the op-amp's own offset no longer shows between its inputs, and the hold's move stands for it. The bench starts from power-up and reads both 1 ms after the ramp, when the slow loop is within about 1 mV of its own settled point at OUT.

signoff's own table of the same run follows as it printed it (build/signoff/channel/spec/table.md), one line per row with the worst value, where it fell and the range over corners, samples and conditions. It words every transistor row "met on the schematic" although the preamplifier and comparator are their merged extraction, and lists level_up, bias, level_shifter and sg13g2_inv_1 as the cells simulated from their SPICE netlists.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Four zeros and eight data bits at 20 kHz, 20 mV peak, decoded at typical | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Four zeros and eight data bits at 20 kHz, 20 mV peak, decoded at every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| The same record decoded in every one of 10 mismatch samples at typical | at most 0 | 0 | bits | tt sample 1 | 0 | 0 | met on the schematic |
| The same record at 10 mV peak | at most 0 | 0 | bits | tt head_mv=10 | 0 | 0 | met on the schematic (stretch) |
| Mean analog supply current over the decode record | at most 450 | 163.84 | uA | tt | 163.84 | 163.84 | met on the schematic |
| Gain from the head source, through its series impedance | at least 28.5, at most 31.5 | 29.914 | V/V | ff_hot | 29.914 | 30.004 | met on the schematic |
| -3 dB bandwidth from the head source | at least 150 | 324.8 | kHz | ss_hot | 324.8 | 403.25 | met on the schematic |
| Input-referred offset of the preamplifier, sigma of 40 samples, untrimmed | at most 1.5 | 0.026381 | mV | tt, sigma of 40 samples | 0.026381 | 0.026381 | met on the schematic |
| Phase margin of the preamplifier's loop, with the head and the comparator attached | at least 60 | 94.701 | deg | ff_hot | 94.701 | 102.42 | met on the schematic |
| Phase margin of the preamplifier's offset-null loop | at least 60 | 90.023 | deg | tt | 90.023 | 90.035 | met on the schematic |
| Hysteresis referred to the preamplifier output, untrimmed | at least 40, at most 80 | 67.602 | mV | ss_hot | 55.9 | 67.602 | met on the schematic |
| The same window in every one of 20 mismatch samples | at least 40, at most 80 | 61.855 | mV | tt sample 8 | 60.897 | 61.855 | met on the schematic |
| Comparator edges in 200 us, head quiet, square ripple on the analog rail | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| Peak-to-peak ripple measured at the channel's analog supply pin | at least 100 | 106.85 | mV | ff_hot | 106.85 | 106.91 | met on the schematic |
| The ripple test at 200 mV peak-to-peak | at most 0 | 0 | edges | tt ripple_mv=200 | 0 | 0 | met on the schematic (stretch) |
| Bias settling after the analog rail reaches 95%, for a fast and a slow ramp | at most 100 | 52.571 | us | ss_hot ramp_us=1000 | 12.384 | 52.571 | met on the schematic |
| Ladder current once the bias has started | at least 9, at most 11 | 9.9162 | uA | ss_cold ramp_us=10 | 9.9162 | 10.041 | met on the schematic |
| Largest difference between model and transistor comparator edge times | at most 2 | 0.70942 | % of T0 | ff_hot | 0.50846 | 0.70942 | met on the schematic |
| Failed checks of the decoder bench in Icarus and Verilator, and unknown outputs in the reset test | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Decoded bits checked against the record, in the simulator that checked fewer | at least 1000 | 1748 | bits | tt | 1748 | 1748 | met |
| Routing and antenna violations of the decoder after the kit's stock flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 1597.6 | ns | tt | 1597.6 | 1597.6 | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1355 | ns | tt | 0.1355 | 0.1355 | met |
| Four zeros and data 11101001 at 20 kHz, 20 mV peak, with 100 mV of square ripple on the analog rail | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| START falls for good, after the ladder current and VREF are usable | at most 0 | 0 | errors | tt ramp_us=10 | 0 | 0 | met on the schematic |
| Time from 95% of the analog rail until the comparator is released and OUT - VREF stays within 5 mV of its settled value | at most 1000 | 450.15 | us | ss_cold ramp_us=10 | 0 | 450.15 | met on the schematic |
| The same readiness in every one of 10 mismatch samples | at most 1000 | 440.98 | us | tt ramp_us=10 sample 10 | 126.97 | 440.98 | met on the schematic |
| RX edges on a quiet head from the comparator's release to the end of the start-up run | at most 0 | 0 | edges | tt ramp_us=10 | 0 | 0 | met on the schematic |
| The decode record, starting 1 ms after the analog rail reaches 95% on a 10 us ramp, from an unsettled null loop | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| OUT - VREF with the head quiet and the null loop settled | at least -3, at most 3 | -0.50553 | mV | ff_hot | -0.50553 | -0.1919 | met on the schematic |
| Unity crossing of the offset-null loop in operation, which is the channel's high-pass corner | at most 20 | 11.303 | Hz | ff_hot | 8.213 | 11.303 | met on the schematic |
| Phase margin of the offset-null loop in its fast mode at power-up | at least 60 | 93.657 | deg | ss_cold | 93.657 | 93.979 | met on the schematic |
| High level of the shifted comparator decision, so the standard cells see a full one | at least 90 | 100 | % of VDDL | ff_hot | 100 | 100 | met on the schematic |
| Low level of the shifted comparator decision, under 10% of the lowest VDDL | at most 100 | 0.0013641 | mV | ff_hot | 2.3322e-05 | 0.0013641 | met on the schematic |
| Window between the model's two trip points, fitted from the comparator's block run | at least 40, at most 80 | 61.135 | mV | tt | 61.135 | 61.135 | met on the schematic |
| Gain at the 100 step, from the head source through its series impedance | at least 95, at most 105 | 100.63 | V/V | ss_hot | 99.612 | 100.63 | met on the schematic |
| Gain at the 300 step, measured the same way | at least 285, at most 315 | 294.56 | V/V | ff_hot | 294.56 | 302.95 | met on the schematic |
| -3 dB bandwidth from the head source at the 100 step | at least 60 | 75.301 | kHz | ss_hot | 75.301 | 94.107 | met on the schematic |
| -3 dB bandwidth from the head source at the 300 step | at least 20 | 23.717 | kHz | ss_hot | 23.717 | 29.5 | met on the schematic |
| Phase margin of the preamplifier's loop at the 100 step, head and comparator attached | at least 60 | 110.8 | deg | ss_hot | 110.8 | 125.46 | met on the schematic |
| Phase margin of the preamplifier's loop at the 300 step, head and comparator attached | at least 60 | 112.62 | deg | ss_hot | 112.62 | 126.33 | met on the schematic |
| Unity crossing of the offset-null loop at the 100 step | at most 20 | 12.25 | Hz | ff_hot | 7.9925 | 12.25 | met on the schematic |
| Unity crossing of the offset-null loop at the 300 step | at most 20 | 11.786 | Hz | ff_hot | 7.8792 | 11.786 | met on the schematic |
| Phase margin of the offset-null loop at the 300 step | at least 60 | 89.181 | deg | ff_hot | 89.181 | 89.458 | met on the schematic |
| OUT - VREF at the 100 step with the head quiet and the null loop settled | at least -3, at most 3 | -0.76184 | mV | ss_hot | -0.76184 | -0.17435 | met on the schematic |
| OUT - VREF at the 300 step with the head quiet and the null loop settled | at least -3, at most 3 | -1.838 | mV | ff_hot | -1.838 | -0.15798 | met on the schematic |
| The same offset at the 300 step in every one of 10 mismatch samples | at least -3, at most 3 | -1.0383 | mV | tt sample 5 | -1.0383 | 0.86322 | met on the schematic |
| Input-referred noise at the 300 step from 100 Hz to 100 kHz, an estimate from .noise | at most 10 | 7.6529 | uV rms | tt | 7.6529 | 7.6529 | met on the schematic |
| Comparator edges in 200 us at the 300 step, head quiet, 100 mV square ripple on the analog rail | at most 0 | 0 | edges | tt gain_code=2 | 0 | 0 | met on the schematic |
| Level of the selected step line on the analog rail, at every code | at least 95 | 100 | % of VDDA | tt | 100 | 100 | met on the schematic |
| Level of the two other step lines, at every code | at most 100 | 7.553e-05 | mV | ff_hot | 4.355e-09 | 7.553e-05 | met on the schematic |
| Current from both rails into the gain-select shifter between changes, which is leakage alone | at most 10 | 0.21446 | nA | ff_hot | 2.8604e-05 | 0.21446 | met on the schematic |
| Time from a change of GAIN, 0 to 2 and 2 to 0, until the comparator is released and OUT - VREF is within 5 mV of its settled value at the new step | at most 100 | 66.452 | us | ff_hot | 55.64 | 66.452 | met on the schematic |
| The same time after a change of GAIN, both directions, in every one of 10 mismatch samples | at most 100 | 68.71 | us | tt sample 4 | 58.032 | 68.71 | met on the schematic |
| RX edges on a quiet head after the comparator's release, in both changes of GAIN | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |

## Gain steps

GAIN1 and GAIN0 select the preamplifier's gain from the head EMF: 30 (code 0, out of reset, the specification's channel), 100 (code 1) or 300 (codes 2 and 3). The comparator's window at OUT stays 60 mV, so each step lowers the head EMF that trips it: about 1 mV, 0.3 mV and 0.1 mV at the three steps. By the plan's arithmetic each step reads about 13:1 of head amplitude (1.5 to 20 mV at 30) and neighbouring steps overlap by 4:1; decoding at the slower rates that the higher steps serve is not yet run on transistors.

- **Gain.** The step only moves the op-amp's input to another tap of the same two resistor strings, so R2 and R1 come from the same rppd units at every step, and the tap switches carry no signal current. The head's 250 Ohm is in the sizing: R1 is 1.05 kOhm at 300 and 3.38 kOhm at 100.
- **Offset.** The null loop's correction is a current into the op-amp's first stage, so one held voltage is right at every step, and a change of step leaves OUT off by the integrator's own offset times the change in noise gain (301/31 from 30 to 300), a few mV. A change to 300 runs the fast mode for the hold, which removes it; a change down leaves less than the integrator's offset.
- **Change hold.** A rising step select starts its own timer in the bias, which holds the comparator through ACQ for about 60 us, and READY is low for that time. The hold after a change up covers the switches' charge, which drives OUT about 45 mV from VREF for a few us, and the fast mode's settling.

The rows below come from the sign-off run of `.ci/run` at commit 88148d1 on the extracted core, over tt, ss_cold, ss_hot and ff_hot (README, Results).

| Row | Limit | tt | Over corners | Bench |
|---|---|---|---|---|
| gain_100 (V/V) | 95 to 105 | 100.01 | 99.61 (ff_hot) to 100.63 (ss_hot) | gain |
| gain_300 (V/V) | 285 to 315 | 298.3 | 294.6 (ff_hot) to 303.0 (ss_hot) | gain |
| bandwidth_100 (kHz) | at least 60 | 86.4 | 75.3 (ss_hot) to 94.1 (ss_cold) | gain |
| bandwidth_300 (kHz) | at least 20 | 27.7 | 23.7 (ss_hot) to 29.5 (ss_cold) | gain |
| phase_margin_100 (deg), head alone on INP and INN | at least 60 | 121.8 | 110.8 (ss_hot) to 125.5 (ff_hot) | stability |
| phase_margin_300 (deg), head alone on INP and INN | at least 60 | 123.2 | 112.6 (ss_hot) to 126.3 (ff_hot) | stability |
| null_loop_corner_100 (Hz) | at most 20 | 9.16 | 7.99 (ss_hot) to 12.25 (ff_hot) | stability |
| null_loop_corner_300 (Hz) | at most 20 | 8.99 | 7.88 (ss_cold) to 11.79 (ff_hot) | stability |
| null_loop_phase_margin_300 (deg) | at least 60 | 89.3 | 89.2 to 89.5 | stability |
| output_offset_100 (mV) | within 3 | -0.27 | -0.76 (ss_hot) to -0.17 (ss_cold) | gain |
| output_offset_300 (mV) | within 3 | -0.33 | -1.84 (ff_hot) to -0.16 (ss_cold) | gain |
| output_offset_300_mismatch (mV), 10 samples at tt | within 3 | -1.04 to 0.86 | | gain |
| noise_300 (uV rms), an estimate from .noise | at most 10 | 7.65 | tt only | noise |
| ripple_300 (edges) | 0 | 0 | 0 | ripple |
| level_up_high (% of VDDA) | at least 95 | 100 | 100 | level_up |
| level_up_low (mV) | at most 100 | under 0.00001 | under 0.0001 | level_up |
| level_up_static_current (nA) | at most 10 | 0.008 | up to 0.21 (ff_hot) | level_up |
| gain_change_ready (us), 0 to 2 and 2 to 0 | at most 100 | 61.4 up, 58.9 down | 55.6 (ss_hot) to 66.5 (ff_hot) | gain_change |
| gain_change_ready_mismatch (us), 10 samples at tt | at most 100 | 58.0 to 68.7 | | gain_change |
| gain_change_edges | 0 | 0 | 0 | gain_change |


The gain-change bench (benches/gain_change.sp) starts from power-up at GAIN = 0, changes GAIN1 at 800 us from 0 to 1 (code 2) and at 1300 us back, with a quiet head, and measures from each change until READY has risen and OUT - VREF is within 5 mV of the settled loop at the new step, which is the operating point of the same deck at that step. At tt the change up releases the comparator 59.0 us after the edge and OUT enters the band at 61.4 us, after a peak of 43.2 mV from VREF during the hold; the change down releases at 58.9 us with OUT already in the band (gain-change bench, tt, sign-off run at 88148d1).

The input-referred noise at 300 is an estimate from .noise at tt over 100 Hz to 100 kHz (noise bench), as ngspice's devices are silent in transient; the pair's and its mirror's flicker noise make most of it.

## Channel model

model/channel_model.sv is a real-number SystemVerilog model of the channel from the head EMF to the comparator's decision, and it runs alike in Icarus and Verilator. It steps itself every 10 ns (20 ns in the logic testbench) with exact one-pole updates, each reading as its equation:

- head current: Lh·di/dt = e - (Rh + Rin)·i, with Rh = 250 Ohm and Lh = 5 mH of the bench head and Rin the preamplifier's input resistance, and the preamplifier's input v = Rin·i;
- offset-null loop: a first-order high-pass at the loop's corner, removing the slow part of v;
- preamplifier: gain G·(Rh + Rin)/Rin, so that G is the gain from the EMF, then two real poles, plus the output offset;
- comparator: OUT - VREF crossing the upper trip point while the decision is low (the lower one while it is high), with the decision following after a delay d = d5·(s/5)^-k, where s is the slope at the crossing in mV/us and k makes the law pass through the delays measured at 5 and 25 mV/us.

The model bench (`model`, scripts/model_bench.py) fits these figures at its corner from block runs of the same netlists that signoff simulates: an AC run of the channel's front end from the head EMF (gain read at 5 kHz, the null loop's corner fitted below 100 Hz, the poles from 10 to 500 kHz where a 7.5 us Lorentzian pulse holds its energy, Rin at 10 kHz), and the hysteresis bench's deck (trip points and the four delays). It then plays one head record, four zeros, 10110010 and two zeros at 20 kbit/s and 20 mV, through the whole channel on transistors from its operating point and through the model, and prints the largest difference between the two sets of comparator edges in percent of T0 (model_agreement, at most 2%). The second pole comes out at the bench's upper bound of 100 MHz at every corner, so the preamplifier behaves as one pole with the head's own pole at (Rh + Rin)/(2π·Lh), about 720 kHz at tt.

The model's figures and its agreement with the transistors, as the model bench printed them in the sign-off run of `.ci/run` at commit 38b7473:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Gain from the head EMF (V/V) | 29.84 | 29.80 | 29.87 | 29.84 |
| Null-loop corner (Hz) | 8.4 | 9.9 | 6.7 | 8.0 |
| Preamplifier pole (kHz) | 440 | 453 | 335 | 445 |
| Input resistance Rin (kOhm) | 22.49 | 24.49 | 24.96 | 20.48 |
| Head pole (kHz) | 724 | 788 | 803 | 660 |
| Output offset (mV) | -0.32 | -0.24 | -0.79 | -0.86 |
| Trip points from VREF (mV) | +30.6, -30.5 | +33.2, -33.0 | +34.0, -33.6 | +28.0, -27.9 |
| Delay up at 5 and 25 mV/us (us) | 0.234, 0.180 | 0.233, 0.175 | 0.255, 0.194 | 0.235, 0.183 |
| Delay down at 5 and 25 mV/us (us) | 0.216, 0.140 | 0.187, 0.135 | 0.192, 0.121 | 0.230, 0.148 |
| Largest edge difference (% of T0) | 0.82 | 0.82 | 0.66 | 0.81 |

The edges of the model come early by up to about 0.4 us, the most on the rising edges late in the record. The comparator trips on a pulse's tail, 14 us ahead of its peak at 5% of it, so the edge follows the response at a few kHz to tens of kHz, where the model's OUT - VREF runs 1 to 3.5 mV above the transistors'. A saturating null integrator in the model moved no edge by more than 0.03 us, so the model keeps the linear loop (design notes).

## Decoder verification and implementation

The decoder's self-checking testbench (tb/f2f_decoder_tb.sv) drives its edge-level cases straight into RX (exact clock counts at the 70% boundary, polarity skew, stray edges, aborted swipes, RX high through reset) and plays its long cases as Lorentzian head records through the channel model, whose decision is RX. Their expectations are built from the model's edges after the record, paired one to one with the flux reversals. It runs in Icarus and in Verilator, and a reset check counts every unknown output from the first reset on. The logic bench (`logic`, scripts/logic_bench.py) runs both and prints the sum of their failures and the smaller count of checked bits.

| Figure | Icarus | Verilator |
|---|---|---|
| Failed checks, unknown outputs included | 0 | 0 |
| Decoded bits checked | 1748 | 1748 |
| Listed misses | 2 | 2 |

Both simulators give the same log line for line. The two listed misses are 200-bit records at a 40 mV window under a 2%-a-cell speed walk (gain 1.05 with +3 mV, 8 of 203 bits wrong, and gain 0.95 with -6 mV, 3 of 203), which stay in the testbench and in signoff/pending. A planted slip (tests/faults/decoder_mid_cell_boundary.patch, `<=` for `<` at the 70% boundary) is caught by the exact clock-count case.

The decoder also goes through the kit's stock OpenROAD flow (flow/, one script, `make flow`), with the flow repairing at the slow and fast corners and a hold margin of 0.15 ns. The flow bench then times the final design at each corner alone with a 5% derate on cells and nets.

| Figure | Value |
|---|---|
| Cells after synthesis | 2913, 148 of them flip-flops |
| Die, utilisation | 292 by 292 um, 53% |
| Routing and antenna violations | 0 |
| Worst setup slack, slow and fast corners | 1597.6 ns |
| Worst hold slack, slow and fast corners | 0.136 ns, at the fast corner |
| Run time on 2 threads | about 10 minutes |

The slacks include the 0.1 ns clock uncertainty, and the ports are given 400 ns budgets, a fifth of the 2 us period, so setup slack is large by design and hold is the tight figure.

## Long records

Records too long for CI run on the model with the decoder RTL (`make long-records`, which fits the model at each corner with the model bench's block runs and writes doc/long_records.md). Each record holds four zeros, 200 random data bits and two zeros at 20 mV, at nominal rates of 10, 15, 20, 25 and 30 kbit/s. The card speeds up or slows down by 30% along the record, the EMF follows the local speed, the cell length takes a random walk of 2% a cell, and a residual offset of -10, 0 or +10 mV is added at OUT - VREF.

91 of the 120 records decode without error. The 29 misses are listed in doc/long_records.md with their bit errors, and stand as one row in signoff/pending. 27 of them have the card speeding up, 25 of those with a residual offset of 10 mV either way, and they gather at 25 and 30 kbit/s and at ff_hot, where the trip points are closest together. In every miss the decoder takes cell boundaries for mid-cell transitions: a bit loses its strobe or a zero reads as a one, extra strobes follow, and the decoder then picks up again (no one reads as a zero, and card_present rises and falls within its windows). Polarity skew from the offset, the 2%-a-cell walk and the quantisation of the 500 kHz clock (13 clocks a cell at 30 kbit/s sped up by 30%) then use up the margin of the 70% rule. No record at 0 mV fails below 25 kbit/s, and every record slowing down passes except two at 25 kbit/s with -10 mV.

## Figures

The figures below come from the benches of sweeps/plots.toml, run once at tt with `make plots`. Every channel figure is simulated with the preamplifier and comparator from their merged extraction and the bias and level shifter from their schematics, as the caption line of each figure says, and each caption names the `signoff sim` command and the commit of its run.

![Preamplifier gain and phase](gain_phase.png)

The gain and phase of OUT - VREF from the head EMF, through the head's 250 Ohm and 5 mH, from 1 Hz to 10 MHz (bench gain_phase, the model bench's AC deck). The gain is 29.81 V/V (29.5 dB) at 10 kHz, and the response falls 3 dB at 322 kHz above and at 8.3 Hz below, where the offset-null loop sets the high-pass corner.

![Comparator transfer](comparator_transfer.png)

The comparator's OUT against IN - VREF over the hysteresis bench's slow triangle (1 mV/us through 1 kOhm), with the channel's bias and the level shifter as load (bench comparator_transfer). The trip points are +30.6 mV and -30.5 mV, a window of 61.1 mV. The small loops at each trip are the switching's kickback on IN through the source resistance.

![Decoded record](decoded_record.png)

The decode bench's record at 20 mV peak, starting 1 ms after the analog rail reaches 95% (bench decoded_record). OUT - VREF swings to about ±580 mV and is cut at ±120 mV, so that its crossings of REFIN - VREF, the comparator's switched threshold of about ±30 mV, can be seen. RX follows every crossing, and the decoder's 11 strobes give 0, the data 10110010 and 00 with no bit error.

![Power-up](powerup.png)

Power-up on the start-up bench's 10 us ramp of VDDA with a quiet head (bench powerup), on a log time axis. START falls 13.7 us and ACQ 438.3 us after the rail reaches 95%. OUT - VREF swings up to +656 mV while the rail ramps, stays within 0.22 mV of its settled -0.32 mV from 20 us after the 95% point until the release, and is kicked by up to 6.4 mV when ACQ falls.

The drawn blocks are in doc/preamp.png and doc/comparator.png, made from their GDS by `make layout`.

## Corner crossings

Each block's shortest benches were run once on the extracted core, outside CI, at the crossings of the supply and temperature ranges, of the passives against the transistors, and of the logic rail against the analog one (`make crossings` at commit 5d99689, with the start-up, gain and gain-change benches run again at 88148d1, where the other benches' decks are unchanged; results in doc/corner_crossings.md). With ss_hot and ff_hot, the supply and temperature crossings cover ss and ff transistors at both analog rails (3.0 and 3.6 V) and both ends of the temperature range, eight combinations in all. All 328 rows were met at the thirteen crossings, and every run gave its figures. The extremes over the crossings are below, from the extracted preamplifier and comparator.

| Figure | Range over the crossings | Where the extremes fall |
|---|---|---|
| Bias settling (us) | 50.1 to 52.4 | ff at 3.0 V and -40 C, ff with wcs passives at 85 C |
| Ready after 95% of the rail (us) | 345 to 548 | ss with bcs passives at 85 C, ss at 3.6 V and -40 C |
| Hysteresis window (mV) | 54.6 to 67.9 | ff at 3.0 V and -40 C, ss at 3.6 V and 85 C |
| Phase margin at 30, head alone on INP and INN (deg) | 69.3 to 102.5 | ff at 3.0 V and -40 C, ff with wcs passives at 85 C |
| Phase margin at 100 and 300, head alone on INP and INN (deg) | 98.9 to 128.0 | ff at 3.6 V and -40 C (100), ss with bcs passives at -40 C (300) |
| Null-loop crossover in operation, 30, 100 and 300 (Hz) | 7.9 to 11.4 | ss at -40 C (300), ff at 3.6 V and -40 C (30) |
| Fast-mode phase margin (deg) | 93.6 to 94.0 | |
| Gain at 30, 100, 300 (V/V) | 29.89 to 30.01, 99.19 to 100.7, 292.4 to 303.2 | ss with bcs passives at -40 C, ff with wcs passives at 85 C, ss at 3.6 V and 85 C |
| Bandwidth at 30, 100, 300 (kHz) | 323 to 421, 75.4 to 98.4, 23.7 to 32.1 | ss at 3.6 V and 85 C, ff at 3.6 V and -40 C |
| Output offset at 30, 100, 300 (mV) | -0.49 to -0.19, -0.83 to -0.17, -1.84 to -0.15 | |
| Time from a change of GAIN until ready (us) | 48.7 to 79.4 | ss with bcs passives at 85 C, ss at 3.6 V and 85 C |
| level_up static current (nA) | 0.003 to 0.21 | ss at 3.6 V and -40 C, ff at 3.6 V and 85 C with a 1.08 V logic rail |

The crossings at -40 C changed the design twice. The phase margin at 30 was 57.4 to 58.9 degrees at ff and -40 C and at ss with bcs passives and -40 C, where the head inductance raises the feedback factor near 1.3 MHz; the head snubber's resistor is now twelve units, 45 kOhm, which gave 69.3 degrees at the worst crossing (design notes, phase margin at 30). The operating points at -40 C had failed on SPARSE's pivot tolerance, which takes the 100 TOhm shunt's 1e-14 S as zero; the gain, stability, gain-change and model decks now set it to 1e-20 and try several variants of guesses before holding the null loop open at DC (design notes, cold operating points).
