Design review
=============

The plan was reviewed before any circuit existed, the first transistor cut was reviewed with a run of the whole channel at power-up, and the plan for its repair was reviewed again. A second review of the plan and the specification came in between. Each row below is a failing case that the reviewers showed, what was done about it, and the test or run that covers it. State says what the sign-off run of `.ci/run` at commit 38b7473 shows, with the preamplifier and comparator extracted (row 11 names an older run on schematics). Rows 1 to 7 come from the review of the plan, rows 8 to 13 from the review of the first cut and of its repair, and rows 14 to 18 from the second review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 12

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 1
     - T0 taken from the last zero. A zero after a one measures about 44 us because of intersymbol interference, so the next one's mid-cell edge at about 31 us misses a limit of 31 us and the pattern 1-0-1 is misread at typical.
     - high
     - T0 is the mean of the last four whole cells, ones included, boundary to boundary. The decode record's data 10110010 holds 1-0-1. The datasheet gives 0.15 of the cell as the PW50 the rows cover; at 0.3 some data misread at tt. The model's margin against PW50 up to 0.3 is not built (pending row pw50_margin_map).
     - rows decode_typical and decode; testbench cases isi_6us and the Lorentzian records
     - 0 bit errors at all four corners
   * - 2
     - Thirty-one times the op-amp's offset lands on a shallow flank (5.5 mV/us), so each mV at the comparator moves every interval by about 0.35 us and most dies would misread cards.
     - high
     - Offset-null loop in the preamplifier (gm-C integrator, corner 6.6 to 9.9 Hz in operation). The decoder subtracts a polarity share measured on the sync zeros.
     - rows offset, decode_mismatch and null_loop_phase_margin; the offset bench prints null_hold_mv, the hold capacitor's move from its replica
     - offset sigma 0.028 mV in 40 samples, against 0.84 mV for the op-amp alone; decode_mismatch met
   * - 3
     - The comparator's idle state is undefined, so framing and operating points vary, and a synchroniser reset to 0 while RX is high adds a transition.
     - medium
     - ACQ holds OUT low from power-up until the null loop has acquired, so a quiet channel comes out of power-up low. The channel benches start from power-up, and the ripple bench sets each copy's state with a 20 mV head pulse after the release. The synchroniser follows RX through reset.
     - startup bench (release_errors, release_edges); testbench cases rx_high_at_reset and lost_first_edge; rows ripple and decode
     - met
   * - 4
     - ripple_applied sits on its limit, because a 100 mV square behind any source impedance gives less than 100 mV at the pin.
     - high
     - The source is 5% larger than ripple_mv and sits behind 2 Ohm and 2 nH. The bench prints the peak-to-peak at the pin.
     - rows ripple, ripple_applied and ripple_200mv
     - 106.8 to 106.9 mV at the pin, all four corners
   * - 5
     - The bandwidth budget left out Lh inside the loop, so f3dB is about 185 kHz at tt for a GBW of 8 MHz, not 240 kHz.
     - medium
     - Budget recomputed with Lh in the loop. A snubber across the head pins also removes a second unity crossing that Lh causes near 5 MHz.
     - rows bandwidth and phase_margin
     - 272 to 363 kHz and 84.9 to 102.8 degrees over the four corners
   * - 6
     - The model cannot reach 1 us from the figures the benches printed, because nothing gave where the window sits, the comparator's delay at real slopes, or the preamplifier's output offset.
     - medium
     - The hysteresis bench prints both trip points from VREF and the delays at 5 and 25 mV/us. The gain bench prints the output offset.
     - row model_agreement (bench model, which fits the model at each corner and plays one record through both)
     - 0.66 to 0.82% of T0 over the four corners
   * - 7
     - LADN has less room than planned. At ss_cold the ladder bottom sits at 0.39 V and reaches about 0.25 V at negative peaks, where a stacked cascode drops out. A gain bench that reads OUT against ground sees VREF move and reads about 33.7.
     - medium
     - LADN is one long NMOS (80/8 um) in moderate inversion that holds 99% of its current at 0.25 V. The gain bench measures OUT against VREF.
     - rows startup_current and hysteresis; the decode bench prints ladn_min_mv
     - 509 mV least at tt, 340 mV at ss_hot
   * - 8
     - The channel is deaf for about 0.3 s after power-up. The null loop's hold capacitor starts at the rail and slews at nA, so OUT sits about 300 mV below VREF for 100 ms while START has already released the comparator, and a card read then gives twice the edges.
     - high
     - The hold capacitor sits on a replica of the correction stack and starts on its operating voltage. A fast mode (about 2 kHz) acquires the op-amp's offset, and the comparator is held by its own signal, ACQ, for about 430 us after START. The operating corner stays at 7 to 11 Hz.
     - rows ready, ready_mismatch, release_edges, decode_powerup, null_loop_corner and null_loop_fast_phase_margin
     - ready 0 to 450 us over the corners and ramps, release_edges 0, decode_powerup 0 bit errors, null loop 6.7 to 9.9 Hz in operation with 93.8 to 95.4 degrees in the fast mode
   * - 9
     - Holding START until the loop has acquired breaks the locked start-up row. A fast mode sized for 1 ms would move START's fall 0.6 to 0.9 ms after the rail reaches 95%.
     - high
     - START keeps its meaning and timing. The acquisition timer starts when START falls and drives ACQ, which holds the comparator, and FAST, which sets the null loop's fast mode.
     - rows startup and ready
     - startup 12.4 to 52.9 us; ACQ falls 418 to 450 us after the rail reaches 95% on the 10 us ramp
   * - 10
     - The power-up rows never see the op-amp's offset, because corner runs have no mismatch. The worst of 40 samples leaves about 50 mV at OUT, which the slow loop alone removes in tens of ms.
     - high
     - The ready row also runs in 10 mismatch samples. The fast mode removes the offset, and a smaller hold capacitor was not used.
     - row ready_mismatch
     - ready 128 to 446 us in 10 samples
   * - 11
     - A card already passing at power-up. A linear fast loop integrates the pulses and freezes with tens of mV on OUT, which the slow loop needs 30 to 90 ms to remove.
     - medium
     - The fast mode's extra tail current passes through a bump circuit that falls to half at about 150 mV from VREF, so the pulses' peaks are ignored and only their zero crossings, where the areas cancel, are integrated.
     - a recorded run at tt (make powerup-card), stated in the datasheet
     - on schematics before the layout: 8 mV left on OUT after the fade, 7.3 ms of quiet head needed to come within 5 mV, every reversal gave an edge
   * - 12
     - ready_us goes negative on the 1 ms ramp, because the channel can be ready before the rail reaches 95%, and a negative figure fails a lone maximum.
     - medium
     - ready_us is clamped at zero. The signed time is printed as ready_signed_us with no row, and the run lasts 1.3 ms after the rail reaches 95%.
     - row ready at both ramps
     - ff_hot on the 1 ms ramp released 44 us before the rail reached 95%, so ready_us is 0
   * - 13
     - "Stays within 5 mV" cannot be judged in a few ms, because OUT approaches the slow loop's settled point with a time constant near 19 ms. A hold-node leak of 40 pA would settle OUT 5 mV off and still pass.
     - medium
     - The band is centred on the slow loop's own settled value, the operating point of the same deck. A project row holds that output offset within 3 mV at every corner.
     - rows ready and output_offset
     - output offset -0.86 to -0.24 mV; ready met
   * - 14
     - A stray transition before a card corrupts T0. At power-up OUT can sit past Href for as long as the null loop takes to settle, so the comparator goes high and the decoder counts one transition, whose saturated interval then enters the mean of the card's first cells.
     - high
     - Until CARD_PRESENT rises, an interval that differs from the one before by more than 30%, or a saturated count, restarts acquisition from the two transitions around the newer interval. The channel no longer makes that edge either, because the comparator is held until the null loop has acquired (row 8).
     - testbench cases stray_edge_saturated, stray_edges_near_card, stray_edges_far_apart, stray_edges_2ms and the aborted swipes; row release_edges
     - fixed in the decoder; release_edges 0
   * - 15
     - The ripple run covered only the low comparator state. The record leaves OUT high, where the channel waits at Lref, and supply edges reaching -30 mV would make an edge that a low start never shows.
     - high
     - The ripple bench runs two copies of the channel, one set low and one set high by a head pulse during the settling time. The post script checks each copy's starting state and prints the sum of their edges as ripple.edges.
     - rows ripple and ripple_200mv
     - 0 edges from either state at all four corners, also at 200 mV
   * - 16
     - No run decoded a card while the supply was disturbed. Ripple on VREF and OUT can move an edge by up to 2 us, which misreads the last one of 11101 with a three-cell mean.
     - high
     - A project row runs the decode bench with the 100 mV ripple on VDDA at every corner, on a record whose data 11101001 holds 11101.
     - row decode_ripple (bench decode_ripple)
     - 0 bit errors at all four corners
   * - 17
     - Rows that must hold on the extracted core can all pass on schematics. A 50 fF coupling from the comparator output to the op-amp's inverting input would kick OUT by about 60 mV and could make the comparator chatter.
     - high
     - The preamplifier and comparator are drawn, each with a configuration of kind analog, and every bench of the channel loads their extraction with capacitance (parallel fingers and capacitor units merged, couplings under 0.1 fF moved to ground). Bias, level shifter and the top-level wiring stay schematic, with estimated wire capacitors.
     - signoff/preamp.toml and signoff/comparator.toml (DRC, LVS, gain and window rows on the extraction, two planted faults); every row of signoff/channel.toml
     - every channel row met at every corner on the extracted core (README, Results); the release kicks OUT by up to 6.4 mV for about 0.5 us through 15 fF from the comparator's input line to its pair's tail, which no row feels. The wiring between the blocks is not drawn, so couplings between them stay estimates
   * - 18
     - No bench checked that START releases the comparator. START could stay high, or fall at half the rail on a slow ramp before VREF and the ladder work.
     - high
     - START comes from a rail detector (2.4 V at ff_hot, 2.6 V at tt, 2.8 V at ss_cold) and a 14 us delay after the bias runs. settle_us runs until the ladder current and VREF have settled and START has fallen for good, and the bench fails when START never falls. release_errors counts a START that falls before the ladder current is within 5% or before VREF tracks its share of the rail within 20 mV, at any time once the rail is above 1 V.
     - rows startup and startup_release
     - met at the four corners and both ramps

The review also noted that the model is fitted again from a faulted netlist, so a circuit fault that moves a figure of the model is caught by the row that sees it and not by model_agreement. The planted ladder fault (XRH drawn half as wide) shows this: the transistors' window and the refitted model's both open to about 90 mV, the hysteresis and model_hysteresis rows fail, and model_agreement still holds.

Review of the hand-swipe range
------------------------------

The plan for the gain steps, automatic ranging and the drawn blocks was reviewed once more. The rows below keep that review's own numbers, 14 to 18, which are not those of the table above. Findings 14, 15 and 18 are built here, and findings 16 and 17 shaped the interface: READY, and GAIN at 0 out of reset. State says what the sign-off run of `.ci/run` at commit 88148d1 shows on the extracted preamplifier and comparator (SIGNOFF PASS on all three configurations, README, Results).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 12

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - 14
     - The R1 steps leave out the head's resistance: with R2 = 91 units the gain from the EMF is 2·R2/(2·R1 + Rh), so one unit of R1 gives 88.1 V/V and 0.3 unit 273 V/V, and at 300 a 20 Ohm drift of a switch alone moves the gain by 1.6%.
     - high
     - Each side of the preamplifier is one rppd string from the head pin to VREF or OUT, and the op-amp's input selects a tap of it: R1 is the string up to the tap (1.05, 3.38 and 7.53 kOhm plus two units for 300, 100 and 30), sized with the head's 250 Ohm, and the tap switch carries no signal current, so its resistance is out of the gain.
     - rows gain, gain_100 and gain_300 at every corner; the planted fault preamp_open_switch_300 (the plus side's 300 switch never closes), caught by gain_300
     - gain_100 99.61 to 100.63 V/V and gain_300 294.6 to 303.0 V/V at the four corners; the fault was caught (on a patched copy at tt gain_300 read 0.004 V/V)
   * - 15
     - The correction was a current into the non-inverting node, which moves OUT by I·R2 at every step, while the op-amp's offset lands on OUT as (1 + G)·Vos: a hold voltage right at 30 is 270·Vos wrong at 300, 227 mV at one sigma.
     - high
     - The correction is a current into the first stage's mirror diode, so it acts as the op-amp's own offset does and reaches OUT with the noise gain: one hold voltage is right at every step. The integrator's tail falls with the step (0.6 nA, 0.18 nA, 62 pA) so that its corner stays under 20 Hz, and after a change to 300 the hold turns on the fast mode to remove the integrator's own offset times 301/31.
     - rows gain_change_ready and gain_change_ready_mismatch (both directions, 10 samples), gain_change_edges, output_offset_100, output_offset_300, output_offset_300_mismatch, null_loop_corner_100 and null_loop_corner_300
     - gain_change_ready 55.6 to 66.5 us at the corners and 58.0 to 68.7 us in 10 samples, 0 edges; output_offset_300 -1.84 to -0.16 mV; null_loop_corner_300 7.9 to 11.8 Hz; output_offset_300_mismatch -1.04 to 0.86 mV in 10 samples
   * - 16
     - Automatic ranging cannot re-acquire inside a 12-zero lead at 20 kbit/s if a change of step holds the channel for a new acquisition of 430 us.
     - high
     - A change holds the comparator only for the switching transient, a timer of about 60 us in the bias for each step, and the hold reaches the logic as READY on the 1.2 V rail. The decoder's use of READY and the ranging itself are not built here.
     - row gain_change_ready (at most 100 us); the row auto_decode_fast is not built yet
     - the hold ends 55.6 to 66.5 us after a change at the four corners; the decoder side is not built
   * - 17
     - With automatic ranging as the default, the specification's own record, with four leading zeros, would not decode.
     - high
     - GAIN is 0, the specification's channel, out of reset, and every locked row runs at GAIN = 0. Automatic ranging, a mode that the host selects, is not built here.
     - every locked decode row, at GAIN = 0; the auto_decode rows are not built yet
     - every locked row met at every corner
   * - 18
     - The new rows roughly double the transistor runs, and CI would go from 23 to about 55 minutes.
     - medium
     - The new rows are short benches (AC runs, and one gain-change transient that serves three rows); the mismatch rows at 300 are the offset and gain-change rows and not a decode; the 300 step's fault aims at the gain bench. CI prints a table of each bench's summed run time after every sign-off run (scripts/bench_times.py). The decoder's clock stays an analog source with real edges through a source impedance, as the specification asks of every bench.
     - `.ci/run`'s time in the README and its per-bench table
     - not met: the run took 37.9 minutes (2272 s) alone on 8 cores of an AMD EPYC machine, the channel's spec check 1776 s of it (pending row ci_wall_time); the per-bench table is printed after every sign-off run, and decode, ripple and decode_ripple cost the most
