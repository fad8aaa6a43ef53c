# canary-stripe

canary-stripe is the analog read channel and F-2F decoder of one track of a magnetic-stripe card reader on IHP SG13G2. A differential preamplifier with a gain of 30, 100 or 300, which GAIN[1:0] from the logic selects (30 out of reset, the specification's channel), amplifies the head's EMF against VREF (0.36 of the 3.3 V analog rail), and a continuous-time comparator with a 60 mV window turns over once at each flux reversal. A current-limited inverter on the 1.2 V rail hands the decision to standard cells, and a synthesisable SystemVerilog decoder clocked at 500 kHz recovers the bits. Every analog block is sg13_hv transistors with rppd resistors and cmim capacitors.

The comparator's window comes from a 10R, R/2, R/2, 10R rppd ladder. The classic channel (Analog Interface of an F-2F Decoder Integrated Circuit, section 2.3) hangs that ladder from VDD, so its window is VDD/21 and follows every supply disturbance. Here a matched 10 uA current source and sink drive the ladder and its midpoint sits on VREF, so the window is I·R (60 mV with R = 6 kOhm) and does not move with the rail.

```
 head EMF ─ Rh ─ Lh ─┬ INP ┌──────────┐ OUT ┌────────────┐ CMP ┌──────────┐ DEC ┌──────────┐ RX ┌─────────┐
                     │     │ preamp   │────▶│ comparator │────▶│ level    │────▶│ sg13g2_  │───▶│ decoder │─▶ CARD_PRESENT
                     └ INN │ 30, 100, │     │ + ladder   │     │ shifter  │     │ inv_1    │    │ (RTL)   │─▶ DATA, STROBE
                           │ 300      │     └──▲──▲──▲───┘     └────▲─────┘     └──────────┘    └────▲────┘
                           └─▲───▲────┘        │  │  │ LADP/LADN     │ ILS                            │ CLK 500 kHz
                             │   │ VREF, FAST  │  │  │               │
                G30, G100,   │ ┌─┴─────────────┴──┴──┴───────────────┴──┐    ┌──────────┐   ┌──────────┐
                G300 ────────┴─│ bias: mirrors, START, ACQ, FAST, VREF, │───▶│ level    │──▶│ sg13g2_  │──▶ READY
                     │         │ a hold timer for each step             │    │ shifter  │   │ inv_1    │
                     │         └────────────────────▲───────────────────┘    └──────────┘   └──────────┘
              ┌──────┴─────┐                        │ IREF
 GAIN1, GAIN0▶│ level_up   │
  (1.2 V)     └────────────┘
```

## Results

The figures below come from the sign-off run of `.ci/run` at commit 88148d1, in a clean clone with an empty HOME, alone on 8 cores of an AMD EPYC machine. It took 2272 s (37.9 minutes) from the build to the tests and ended SIGNOFF PASS on all three configurations: the channel's spec check met 53 of 53 items in 1776 s and its faults check caught 4 of 4 faults, the preamplifier and the comparator passed DRC, LVS, extraction, spec and faults, and `make test` passed 309 tests. The latest run, at commit 4175ecd, which changed only the README and the datasheet, was made in the same way on 8 cores (`nproc`) of an AMD EPYC machine. It took 3886 s (64.8 minutes), with the channel's spec check 3141 s of it, and ended SIGNOFF PASS on all three configurations (53 of 53 spec items and 4 of 4 faults on the channel) with 309 tests passed. Its transistor runs took 24630 s, against 14836 s for the same decks in the run at commit 6ec817e (40.0 minutes in all).

The preamplifier and comparator are simulated from their extracted layouts (layout/, doc/preamp.png and doc/comparator.png, from `make layout`): Magic's extraction with capacitance, read by `signoff extract` and merged by scripts/merge_parallel.py into the schematic's form (parallel fingers into multi-finger transistors, capacitor units into one device with m, couplings under 0.1 fF moved to ground). The bias, level_up, the level shifters and the wiring between the blocks are schematics with junction areas and estimated wire capacitors. signoff's table words every row "met on the schematic" for that reason. A range spans the four corners (tt, ss_cold, ss_hot, ff_hot) unless the row says otherwise, and the bench that printed it is named. Every row of the specification runs at GAIN = 0.

The results rest on three conditions of the benches. The figures beside each come from runs outside CI at commit 74f3b1b, each an existing bench with one change, which the datasheet describes:

- Every decode row plays alternating Lorentzian pulses whose PW50 is 0.15 of the bit cell (7.5 us at 20 kbit/s). No row runs another width, and wider pulses are not covered: at 0.3 of the cell the decode record decoded at the four corners, but records with data 11101001 and 10111001 misread at tt.
- The phase margins are for the head alone on INP and INN. Capacitance from either pin to ground lowers the margin at 30, and 1 pF a pin, as a pad adds, takes it below 60 deg (53.6 deg) at ff, 3.0 V and -40 C.
- VDDL must be up no later than VDDA. A later VDDL delays READY until about 60 us after VDDL arrives, and OUT - VREF can then be outside 5 mV of its settled value when READY rises (at ss_cold the comparator was released with OUT still 1.7 V above VREF).

| Row | Limit | Result, core extracted | Bench |
|---|---|---|---|
| decode_typical | 0 bit errors at tt | 0 | decode |
| decode | 0 bit errors at every corner | 0 at all four | decode |
| decode_mismatch | 0 in 10 mismatch samples at tt | 0 in every sample | decode |
| decode_10mv (stretch) | 0 at 10 mV peak | 0 at all four | decode |
| supply_current | < 450 uA at tt | 163.8 uA | decode |
| gain | 28.5 to 31.5 V/V | 29.91 to 30.00 | gain |
| bandwidth | >= 150 kHz | 325 to 403 kHz | gain |
| offset | sigma < 1.5 mV, 40 samples | 0.026 mV with the null loop | offset |
| phase_margin | >= 60 deg, head alone on INP and INN | 94.7 to 102.4 deg | stability |
| null_loop_phase_margin | >= 60 deg | 90.0 deg | stability |
| hysteresis | 40 to 80 mV | 55.9 to 67.6 mV | hysteresis |
| hysteresis_mismatch | 40 to 80 mV, 20 samples | 60.9 to 61.9 mV | hysteresis |
| ripple | 0 edges in 200 us, from either comparator state | 0 | ripple |
| ripple_applied | >= 100 mV p-p at the pin | 106.8 to 106.9 mV | ripple |
| ripple_200mv (stretch) | 0 edges at 200 mV | 0 at all four | ripple |
| startup | <= 100 us, 10 us and 1 ms ramps | 12.4 to 52.6 us | startup |
| startup_current | 9 to 11 uA | 9.92 to 10.04 uA | startup |
| model_agreement | <= 2% of T0 | 0.51 to 0.71% | model |
| logic_failures, logic_bits | 0 failures, >= 1000 bits | 0 failures, 1748 bits in Icarus and in Verilator | logic |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, >= 0 ns, >= 0 ns | 0, 1597.6 ns, 0.136 ns (hold at the fast corner) | flow |
| decode_ripple (project row) | 0 bit errors with 100 mV ripple, every corner | 0 at all four | decode_ripple |
| startup_release (project row) | START falls only once the ladder and VREF are usable | 0 errors, both ramps, all four | startup |
| ready, ready_mismatch (project rows) | <= 1000 us from 95% of the rail until released and within 5 mV, both ramps, every corner and 10 samples | 0 to 450 us, 127 to 441 us in mismatch | startup |
| release_edges (project row) | no RX edge on a quiet head after the release | 0 | startup |
| decode_powerup (project row) | 0 bit errors for a card 1 ms after 95% of the rail | 0 at all four | decode |
| output_offset (project row) | OUT - VREF within 3 mV, null loop settled | -0.51 to -0.19 mV | gain |
| null_loop_corner (project row) | <= 20 Hz in operation | 8.2 to 11.3 Hz | stability |
| null_loop_fast_phase_margin (project row) | >= 60 deg in the fast mode at power-up | 93.7 to 94.0 deg | stability |
| level_shifter_high, level_shifter_low (project rows) | >= 90% of VDDL, <= 100 mV | 100%, under 2 uV | level_shifter |
| model_hysteresis (project row) | 40 to 80 mV between the model's trip points at tt | 61.1 mV | model |
| gain_100, gain_300 (project rows) | 95 to 105 V/V, 285 to 315 V/V | 99.61 to 100.63, 294.6 to 303.0 | gain |
| bandwidth_100, bandwidth_300 (project rows) | >= 60 kHz, >= 20 kHz | 75.3 to 94.1 kHz, 23.7 to 29.5 kHz | gain |
| phase_margin_100, phase_margin_300 (project rows) | >= 60 deg, head alone on INP and INN, comparator attached | 110.8 to 125.5 deg, 112.6 to 126.3 deg | stability |
| null_loop_corner_100, null_loop_corner_300 (project rows) | <= 20 Hz | 8.0 to 12.3 Hz, 7.9 to 11.8 Hz | stability |
| null_loop_phase_margin_300 (project row) | >= 60 deg | 89.2 to 89.5 deg | stability |
| output_offset_100, output_offset_300 (project rows) | within 3 mV | -0.76 to -0.17 mV, -1.84 to -0.16 mV | gain |
| output_offset_300_mismatch (project row) | within 3 mV in 10 samples at tt | -1.04 to 0.86 mV | gain |
| noise_300 (project row) | <= 10 uV rms at 300, 100 Hz to 100 kHz, tt, an estimate from .noise | 7.65 uV | noise |
| ripple_300 (project row) | no RX edge at 300 with 100 mV ripple, from either state | 0 | ripple |
| level_up_high, level_up_low, level_up_static_current (project rows) | >= 95% of VDDA, <= 100 mV, <= 10 nA | 100%, under 0.1 uV, 0.21 nA at most (ff_hot) | level_up |
| gain_change_ready, gain_change_ready_mismatch (project rows) | <= 100 us from a change of GAIN (0 to 2 and back) until released and within 5 mV, every corner and 10 samples | 55.6 to 66.5 us, 58.0 to 68.7 us in mismatch | gain_change |
| gain_change_edges (project row) | no RX edge on a quiet head after the release | 0 | gain_change |

signoff noted in that run that an operating point of the gain, stability, start-up and gain-change benches converged only by ngspice's transient fallback. Those fallbacks are the failed attempts that each of these decks makes before the one it keeps: the fallback is cut to 10 ns, which leaves START high, and the decks take an operating point only when it has the rail, START and ACQ settled (design notes, whole-channel operating point).

The drawn blocks also have configurations of their own (signoff/preamp.toml and signoff/comparator.toml): DRC in the kit's deck, LVS, gain and window on Magic's unmerged extraction, the layout rules of scripts/layout_rules.py and one planted fault each, all passed in that run.

Five planted faults stand in the configurations: in the channel a ladder unit drawn half as wide (hysteresis and model_hysteresis), a slip at the decoder's 70% boundary (logic_failures) and the plus side's 300 tap switch that never closes (gain_300), in the preamplifier a long input resistor (gain), and in the comparator a missing via (LVS); every one was caught in that run. What is not met or not built is listed in signoff/pending, which CI prints: ci_wall_time, two 40 mV testbench records of the decoder, 29 of the 120 long records on the model (doc/long_records.md), and the automatic-ranging decode rows auto_decode_fast and auto_decode, which come with the ranging. Per-bench run times are printed after every sign-off run (scripts/bench_times.py); in the run at 88148d1 the decode (3819 s over 18 runs), ripple (3507 s) and decode_ripple (1803 s) benches cost the most, out of 14019 s of runs in all.

Two runs are kept outside CI and recorded in the datasheet: the blocks' benches on the extracted core at the crossings of the supply, temperature and passive ranges (`make crossings`, which writes doc/corner_crossings.md; its last run met 328 of 328 rows at thirteen crossings, every run with a value), and a card already passing when the rail comes up, on schematics from before the layout (`make powerup-card`, about 4 minutes).

## Set-up and use

The project needs ngspice 45 with d_cosim, Icarus Verilog, Verilator, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, Magic and netgen, Python 3 with venv, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

```
make
make test
```

The first command does all the set-up and the main job. It makes a venv in build/venv with pytest, numpy, scipy, klayout and matplotlib (the system Python is externally managed), builds in build/ the head records, the decoder's Icarus image, the GDS of the two drawn blocks with their PNGs in doc/ and their merged extraction, and then decodes the head record on transistors at tt (`signoff sim signoff/channel.toml decode --corner tt`, about 6 minutes). The second runs the unit tests and the decoder testbench in Icarus and Verilator, as CI does. `make bench BENCH=gain CORNER=ss_cold` runs any bench of signoff/channel.toml at any corner, and `make signoff` runs the whole sign-off. Outside CI, `make plots` remakes the datasheet's figures, `make long-records` the long records, `make flow` runs the decoder's flow by hand, and `make crossings` and `make powerup-card` the runs of sweeps/sweeps.toml.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block (bias, preamp, comparator, level_shifter, level_up) and the top level channel |
| layout/ | one Magic Tcl script per drawn block (preamp, comparator) |
| rtl/ | the F-2F decoder |
| model/ | the real-number channel model and its record player |
| benches/ | ngspice testbenches named as the sign-off rows expect, the decoder's d_cosim wrapper, the model bench's decks (benches/model/) and the figures' decks (benches/plot/) |
| flow/ | the decoder's ORFS configuration, constraints and flow script |
| scripts/ | the head-record generator, the measurements of the benches' post scripts, the model and logic benches, the long records, the layout rules and the figures |
| tb/, tests/ | the decoder's self-checking testbench, the pytest suite and the planted faults (tests/faults/) |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | the configurations of the runs kept outside CI: the corner crossings, the card passing at power-up, the model's fits for the long records and the datasheet's figures |
| doc/ | datasheet, long records, design review, design notes, figures |
