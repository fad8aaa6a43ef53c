# canary-stripe datasheet

canary-stripe reads one track of a magnetic-stripe card. The head's EMF, 20 mV peak at 20 kbit/s, is amplified 30 times against VREF, a continuous-time comparator with a 60 mV window turns over at each flux reversal, and an F-2F decoder clocked at 500 kHz gives the bits with a one-clock strobe. The channel is ready to read a card within 0.5 ms of the analog rail coming up. The preamplifier and comparator are drawn (layout/), pass DRC, LVS and their own rows, and every channel figure here is simulated on their extraction with capacitance; the bias, the level shifter and the wiring between the blocks are schematics with junction areas and estimated wire capacitors. Figures that come from older schematic runs say so.

## Current-driven ladder

The classic channel (Analog Interface of an F-2F Decoder Integrated Circuit, section 2.3) sets its comparator thresholds with a 10R, R, 10R ladder hung from VDD, so the window is VDD/21 and follows every disturbance on the rail. On a chip whose own logic switches the supplies, that moves both thresholds with every edge. We keep the ladder, split its middle resistor in two and tie the midpoint to VREF, and drive it from a matched 10 uA source (LADP) and sink (LADN) copied from the bench reference. The window is then I·R, 60 mV with R = 6 kOhm, and does not follow the rail. VREF sits at 0.36 of the analog rail, which leaves the PMOS input pairs their headroom at 3.0 V and -40 C.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | analog rail, 3.0 to 3.6 V |
| VDDL | supply | logic rail, 1.08 to 1.32 V, for the level shifter's output and the standard cells |
| VSS | supply | common ground |
| IREF | input | 10 uA reference current into the IP |
| INP, INN | input | head terminals; the head floats and takes its common mode from VREF |
| RX | output | the comparator's decision on VDDL, high while the head's last pulse was positive |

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
- **ACQ and FAST.** A timer in the bias starts when START falls and runs for about 430 us (7.7 nA into 2 pF). ACQ is high from power-up to the end of that time and holds the comparator's output low. FAST is ACQ once START has fallen and puts the preamplifier's null loop into its fast mode.
- **Preamplifier.** A two-stage Miller op-amp works as a difference amplifier with R1 = 11.25 kOhm and R2 = 341.25 kOhm, all from one rppd unit, so the gain from the EMF is 2·R2/(2·R1 + Rh) = 30 with Rh = 250 Ohm. An 8 pF and 22.5 kOhm snubber across INP and INN damps the head inductance above 1 MHz.
- **Offset-null loop.** A gm-C integrator senses OUT against VREF and trims the non-inverting node, so the quiet OUT sits on VREF within the integrator's own offset. In operation its crossover, which is the channel's high-pass corner, is 7 to 10 Hz. The 80 pF hold capacitor sits on a replica of the trim's devices rather than on a rail, so at power-up it starts within a few mV of its settled voltage and only the op-amp's own offset is left to remove. While FAST is high a bump circuit adds up to 200 nA to the integrator's tail, which moves the crossover to about 2 kHz. The bump falls to half at about 150 mV from VREF, so the pulses of a card passing at power-up are integrated only near their zero crossings. The fast current fades out over about 30 us when FAST falls.
- **Comparator.** A PMOS pair compares OUT with the tap that a Schmitt trigger on its output selects: Href while the output is low, Lref while it is high. Its output inverter is limited to 10 uA.
- **Level shifter.** An hv inverter on VDDL whose pull-down is limited to the ILS copy. Its output reaches VDDL and VSS within 2 uV at every corner and crossing (level_shifter bench).
- **Decoder.** A two-flop synchroniser follows RX through reset. T0 is the mean of the last four whole cells, and a transition closer to the last boundary than 70% of T0, less the polarity share of its interval, is a mid-cell transition. Until CARD_PRESENT rises, an interval more than 30% away from the one before restarts acquisition, so a stray edge before a card is dropped.

## Power-up

The figures in this section come from the extracted core, in the sign-off run of `.ci/run` at commit d8d1848, unless a run is named. t95 is the time at which the analog rail reaches 95%.

At power-up the bias starts and START falls 12 to 16 us after t95 on a 10 us ramp. The null loop's hold capacitor starts on the replica's voltage, so at tt OUT - VREF is within 3 mV of its settled value 10 us after t95 and within 0.3 mV of it from 20 us. In mismatch the fast mode still has the op-amp's own offset to remove, up to 1.96 mV at the input in 40 samples (about 60 mV at OUT). ACQ holds the comparator low meanwhile and falls about 430 us after START, after which the fast current fades out and the slow loop carries on from within about 2 mV of its own settled point.

On the extracted core the release itself kicks OUT: when ACQ falls, OUT - VREF swings by up to 6.4 mV for about 0.5 us at tt (startup bench, tt, 10 us ramp), so it leaves the 5 mV band for a moment and the readiness below is the release plus about 0.12 us at every corner and sample. The comparator's input line couples to its pair's tail and well by 15 fF in the extraction, and the tail moves when the released comparator settles. On schematics the same figure was the release alone. No row is affected: a kick of this size is a tenth of the window.

We call the channel ready once the comparator is released and OUT - VREF stays within 5 mV of the slow loop's settled value, which is the operating point of the same deck (startup bench). Readiness is counted from t95 and clamped at zero, because on the 1 ms ramp the channel can be ready before the rail reaches 95%.

| Ramp | tt | ss_cold | ss_hot | ff_hot | 10 mismatch samples at tt |
|---|---|---|---|---|---|
| 10 us | 438 us | 450 us | 418 us | 423 us | 431 to 446 us |
| 1 ms | 138 us | 378 us | 343 us | 0 (released 44 us before t95) | 128 to 152 us |

No RX edge follows the release on a quiet head in any of these runs (release_edges). A card whose first reversal comes 1 ms after t95 decodes without error at every corner and in every mismatch sample, because the decode benches start from power-up with no guesses for the null loop (decode and decode_powerup rows).

The null loop's correction current flows into VREF through R2, so VREF moves by a few mV while a mismatched preamplifier is acquiring. In 6 of 10 mismatch samples VREF took 59 to 156 us after t95 to settle within 2 mV on the 10 us ramp. The bias settling row (at most 100 us) is judged at the corners without mismatch, where it is 12 to 52 us.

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

Figures from the sign-off run of `.ci/run` (52.9 minutes, commit d8d1848), with the preamplifier and comparator extracted, over tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C). The bench that printed each figure is named.

| Parameter | tt | Over corners | Bench |
|---|---|---|---|
| Gain from the head EMF (V/V) | 29.81 | 29.77 to 29.83 | gain |
| -3 dB bandwidth (kHz) | 322 | 272 to 363 | gain |
| Output offset, OUT - VREF, null loop settled (mV) | -0.32 | -0.86 to -0.24 | gain |
| Input-referred offset with the null loop, sigma of 40 samples (mV) | 0.028 | | offset |
| The op-amp's own offset that the loop removes, sigma of 40 samples (mV) | 0.84 (1.96 at worst) | | offset |
| Phase margin, head and comparator attached (deg) | 98.9 | 84.9 to 102.8 | stability |
| Null-loop crossover in operation (Hz) | 8.4 | 6.7 to 9.9 | stability |
| Null-loop phase margin in operation (deg) | 89.9 | 89.9 to 90.0 | stability |
| Null-loop crossover and phase margin in the fast mode | 2.2 kHz, 94.5 deg | 1.6 to 2.7 kHz, 93.8 to 95.4 deg | stability |
| Hysteresis window (mV) | 61.1 | 55.9 to 67.6 | hysteresis |
| Trip points from VREF (mV) | +30.6, -30.5 | +28.0 to +34.0, -27.9 to -33.6 | hysteresis |
| Comparator delay at 5 mV/us, up and down (us) | 0.23, 0.22 | 0.19 to 0.25 | hysteresis |
| Comparator delay at 25 mV/us, up and down (us) | 0.18, 0.14 | 0.12 to 0.19 | hysteresis |
| Analog supply current over the record (uA) | 152.8 | 149.2 to 156.4 | decode |
| Least voltage across LADN (mV) | 509 | 340 to 664 | decode |
| Bias settling after 95% of the rail (us) | 13.7 (10 us ramp) | 12.4 to 52.9 | startup |
| Ladder current (uA) | 9.99 | 9.92 to 10.04 | startup |
| Ready after 95% of the rail (us) | 438 (10 us ramp) | 0 to 450 | startup |
| Comparator edges with 100 mV ripple, from either state | 0 | 0 | ripple |
| Level shifter output, high and low | 100% of VDDL, under 2 uV | | level_shifter |

The op-amp's own offset is printed by the offset bench as null_correction_mv, its input difference referred to the head EMF. The loop takes it from a sigma of 0.84 mV to 0.028 mV at the output, referred to the input. The offset bench starts from power-up and reads both 1 ms after the ramp, when the slow loop is within about 1 mV of its own settled point at OUT.

## Corner crossings

Each block's shortest bench was run once, outside CI, at the crossings of the supply and temperature ranges, of the passives against the transistors, and of the logic rail against the analog one (`make crossings`, results in doc/corner_crossings.md). All 129 rows were met at the eleven crossings. The extremes over the crossings are below.

| Figure | Range over the crossings | Where the extremes fall |
|---|---|---|
| Bias settling (us) | 49.0 to 53.4 | ss with bcs passives at -40 C, ff with wcs passives at 85 C |
| Ready after 95% of the rail (us) | 344 to 506 | ss with bcs passives at 85 C, ss at 3.6 V and 85 C |
| Hysteresis window (mV) | 54.4 to 67.5 | ss with bcs passives at -40 C, ss at 85 C with VDDL at 1.32 V |
| Phase margin (deg) | 71.2 to 108.0 | ff at 3.6 V and -40 C, ff with wcs passives at 85 C |
| Null-loop crossover in operation (Hz) | 6.7 to 11.2 | ss with bcs passives at 85 C, ff at 3.6 V and -40 C |
| Fast-mode phase margin (deg) | 93.6 to 95.9 | |
| Gain (V/V) | 29.75 to 29.84 | |
| Bandwidth (kHz) | 256 to 351 | ss at 3.6 V and 85 C, ff at 3.6 V and -40 C |
| Output offset (mV) | -0.51 to -0.20 | |

The crossings needed no change to the circuit. At four of them (ff at 3.6 V and -40 C, ss at 3.6 V and 85 C, and ff with wcs passives at both temperatures) ngspice first missed the settled bias in its operating point, and the benches now give starting guesses for the start-up nodes.
