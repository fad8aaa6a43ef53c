# canary-stripe datasheet

canary-stripe reads one track of a magnetic-stripe card. The head's EMF, 20 mV peak at 20 kbit/s, is amplified 30 times against VREF, a continuous-time comparator with a 60 mV window turns over at each flux reversal, and an F-2F decoder clocked at 500 kHz gives the bits with a one-clock strobe. This first cut is simulated on schematics with junction areas and estimated wire capacitances. The core is not drawn yet.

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
- **START.** START is high while the analog rail is below about 2.6 V (2.8 V at ss_cold and ss_hot, 2.4 V at ff_hot) and for about 14 us after the bias and the rail are good, so that VREF has settled behind its filter. While START is high the comparator's output is held low. The detector has hysteresis, so ripple on a good rail does not bring START back.
- **Preamplifier.** A two-stage Miller op-amp works as a difference amplifier with R1 = 11.25 kOhm and R2 = 341.25 kOhm, all from one rppd unit, so the gain from the EMF is 2·R2/(2·R1 + Rh) = 30 with Rh = 250 Ohm. An 8 pF and 22.5 kOhm snubber across INP and INN damps the head inductance above 1 MHz. A gm-C integrator on 80 pF senses OUT against VREF and trims the non-inverting node, with a high-pass corner of 7 to 11 Hz, so the quiet OUT sits on VREF within the integrator's own offset.
- **Comparator.** A PMOS pair compares OUT with the tap that a Schmitt trigger on its output selects: Href while the output is low, Lref while it is high. Its output inverter is limited to 10 uA.
- **Level shifter.** An hv inverter on VDDL whose pull-down is limited to the ILS copy. At ss_cold (1.08 V, -40 C) its output reaches 1.08 V and rises 22 ns after the input crosses half of VDDA (scratch run on the level shifter alone).
- **Decoder.** A two-flop synchroniser follows RX through reset. T0 is the mean of the last four whole cells, and a transition closer to the last boundary than 70% of T0, less the polarity share of its interval, is a mid-cell transition. Until CARD_PRESENT rises, an interval more than 30% away from the one before restarts acquisition, so a stray edge before a card is dropped.

## Performance

Figures from the sign-off run in CI, on schematics, over tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_hot (3.6 V, 85 C). The bench that printed each figure is named.

| Parameter | tt | Over corners | Bench |
|---|---|---|---|
| Gain from the head EMF (V/V) | 29.91 | 29.88 to 29.92 | gain |
| -3 dB bandwidth (kHz) | 296 | 250 to 325 | gain |
| Output offset, OUT - VREF (mV) | -0.31 | -0.64 to -0.22 | gain |
| Input-referred offset sigma, 40 samples (mV) | 0.028 | | offset |
| Phase margin, head and comparator attached (deg) | 89.9 | 81.8 to 108.0 | stability |
| Null-loop phase margin (deg) | 89.9 | 89.8 to 89.9 | stability |
| Hysteresis window (mV) | 60.9 | 55.8 to 67.5 | hysteresis |
| Trip points from VREF (mV) | +30.5, -30.4 | | hysteresis |
| Comparator delay at 5 mV/us, up and down (us) | 0.21, 0.22 | | hysteresis |
| Comparator delay at 25 mV/us, up and down (us) | 0.16, 0.13 | | hysteresis |
| Analog supply current over the record (uA) | 146.1 | 142.8 to 149.8 | decode |
| Least voltage across LADN (mV) | 509 | 340 to 665 | decode |
| Bias settling after 95% of the rail (us) | 13.7 (10 us ramp) | 12.4 to 51.5 | startup |
| Ladder current (uA) | 9.97 | 9.89 to 10.03 | startup |
| Comparator edges with 100 mV ripple, from either state | 0 | 0 | ripple |


Note that the null loop settles slowly after power-up. Its hold node slews at about 7.5 V/s, so a large initial error takes up to about 0.2 s to remove (an estimate, not simulated). During that time the comparator can sit high and give one stray transition, which the decoder drops.
