# canary-stripe

canary-stripe is the analog read channel and F-2F decoder of one track of a magnetic-stripe card reader on IHP SG13G2. A differential preamplifier with a gain of 30 amplifies the head's EMF against VREF (0.36 of the 3.3 V analog rail), and a continuous-time comparator with a 60 mV window turns over once at each flux reversal. A current-limited inverter on the 1.2 V rail hands the decision to standard cells, and a synthesisable SystemVerilog decoder clocked at 500 kHz recovers the bits. Every analog block is sg13_hv transistors with rppd resistors and cmim capacitors.

The comparator's window comes from a 10R, R/2, R/2, 10R rppd ladder. The classic channel (Analog Interface of an F-2F Decoder Integrated Circuit, section 2.3) hangs that ladder from VDD, so its window is VDD/21 and follows every supply disturbance. Here a matched 10 uA current source and sink drive the ladder and its midpoint sits on VREF, so the window is I·R (60 mV with R = 6 kOhm) and does not move with the rail.

```
 head EMF ─ Rh ─ Lh ─┬ INP ┌────────┐ OUT ┌────────────┐ CMP ┌──────────┐ DEC ┌──────────┐ RX ┌─────────┐
                     │     │ preamp │────▶│ comparator │────▶│ level    │────▶│ sg13g2_  │───▶│ decoder │─▶ CARD_PRESENT
                     └ INN │ gain 30│     │ + ladder   │     │ shifter  │     │ inv_1    │    │ (RTL)   │─▶ DATA, STROBE
                           └───▲────┘     └──▲──▲──▲───┘     └────▲─────┘     └──────────┘    └────▲────┘
                               │ VREF        │  │  │ LADP/LADN     │ ILS                            │ CLK 500 kHz
                           ┌───┴─────────────┴──┴──┴───────────────┴──┐
                  IREF ───▶│ bias: mirrors, START, ACQ, FAST, VREF    │
                           └──────────────────────────────────────────┘
```

## Results

All figures below come from the sign-off run of `.ci/run` (`signoff run signoff/channel.toml`) at commit 38b7473, whose `signoff run signoff/channel.toml` ends SIGNOFF PASS. The preamplifier and comparator are simulated from their extracted layouts (layout/, doc/preamp.png and doc/comparator.png, from `make layout`): Magic's extraction with capacitance, read by `signoff extract` and merged by scripts/merge_parallel.py into the schematic's form (parallel fingers into multi-finger transistors, capacitor units into one device with m, couplings under 0.1 fF moved to ground). The bias, the level shifter and the wiring between the blocks are schematics with junction areas and estimated wire capacitors. signoff's table words every row "met on the schematic", and its notes list bias, level_shifter and sg13g2_inv_1 as simulated from the SPICE netlist with no layout extracted. A range spans the four corners (tt, ss_cold, ss_hot, ff_hot) unless the row says otherwise, and the bench that printed it is named. The channel benches start from a 10 us power-up of the rails and play the head record 1 ms after the rail reaches 95%.

| Row | Limit | Result, core extracted | Bench |
|---|---|---|---|
| decode_typical | 0 bit errors at tt | 0 | decode |
| decode | 0 bit errors at every corner | 0 at all four | decode |
| decode_mismatch | 0 in 10 mismatch samples at tt | 0 in every sample | decode |
| decode_10mv (stretch) | 0 at 10 mV peak | 0 at all four | decode |
| supply_current | < 450 uA at tt | 152.8 uA (149.2 to 156.4 uA over corners) | decode |
| gain | 28.5 to 31.5 V/V | 29.77 to 29.83 | gain |
| bandwidth | >= 150 kHz | 272 to 363 kHz | gain |
| offset | sigma < 1.5 mV, 40 samples | 0.028 mV with the null loop (the op-amp's own offset, which the loop removes: 0.84 mV sigma, 1.96 mV at worst) | offset |
| phase_margin | >= 60 deg | 84.9 to 102.8 deg | stability |
| null_loop_phase_margin | >= 60 deg | 89.9 to 90.0 deg | stability |
| hysteresis | 40 to 80 mV | 55.9 to 67.6 mV | hysteresis |
| hysteresis_mismatch | 40 to 80 mV, 20 samples | 60.7 to 61.7 mV | hysteresis |
| ripple | 0 edges in 200 us, from either comparator state | 0 | ripple |
| ripple_applied | >= 100 mV p-p at the pin | 106.9 mV | ripple |
| ripple_200mv (stretch) | 0 edges at 200 mV | 0 at all four | ripple |
| startup | <= 100 us, 10 us and 1 ms ramps | 12.4 to 52.9 us | startup |
| startup_current | 9 to 11 uA | 9.92 to 10.04 uA | startup |
| model_agreement | <= 2% of T0 | 0.66 to 0.82% | model |
| logic_failures, logic_bits | 0 failures, >= 1000 bits | 0 failures, 1748 bits in Icarus and in Verilator | logic |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, >= 0 ns, >= 0 ns | 0, 1597.6 ns, 0.136 ns (hold at the fast corner) | flow |
| decode_ripple (project row) | 0 bit errors with 100 mV ripple, every corner | 0 at all four | decode_ripple |
| startup_release (project row) | START falls only once the ladder and VREF are usable | 0 errors, both ramps, all four | startup |
| ready, ready_mismatch (project rows) | <= 1000 us from 95% of the rail until released and within 5 mV, both ramps, every corner and 10 samples | 0 to 450 us, 128 to 446 us in mismatch | startup |
| release_edges (project row) | no RX edge on a quiet head after the release | 0 | startup |
| decode_powerup (project row) | 0 bit errors for a card 1 ms after 95% of the rail | 0 at all four | decode |
| output_offset (project row) | OUT - VREF within 3 mV, null loop settled | -0.86 to -0.24 mV | gain |
| null_loop_corner (project row) | <= 20 Hz in operation | 6.7 to 9.9 Hz | stability |
| null_loop_fast_phase_margin (project row) | >= 60 deg in the fast mode at power-up | 93.8 to 95.4 deg | stability |
| level_shifter_high, level_shifter_low (project rows) | >= 90% of VDDL, <= 100 mV | 100%, under 2 uV | level_shifter |
| model_hysteresis (project row) | 40 to 80 mV between the model's trip points at tt | 61.1 mV | model |

The drawn blocks also pass on their own (`signoff run signoff/preamp.toml` and `signoff/comparator.toml`, SIGNOFF PASS in the same CI run): DRC clean in the kit's deck, LVS matched, gain 29.82 to 29.88 V/V and window 55.8 to 67.8 mV at the four corners on Magic's unmerged extraction, no latch-up tie or wide-metal spacing violation (scripts/layout_rules.py), and one planted fault each caught (a missing via, LVS; a short input resistor, gain).

Every row of the specification is met, and the channel, preamp and comparator configurations each end SIGNOFF PASS. Four planted faults are caught: in the channel a ladder unit drawn half as wide (XRH, which moves the upper trip point by 30 mV in the transistors and in the refitted model, caught by the hysteresis and model_hysteresis rows) and a slip at the decoder's 70% boundary (logic_failures), in the preamplifier a short input resistor (gain), and in the comparator a missing via (LVS). What is not met is listed in signoff/pending, which CI prints: `.ci/run` took 62.8 minutes (3768 s) on 8 cores in a clean clone with an empty HOME, at commit 38b7473, over the 30 minutes aimed at (pending row ci_wall_time, with the attempts in doc/design_notes.md), and 259 tests passed. The listed misses are two 40 mV testbench records of the decoder and 29 of the 120 long records on the model (doc/long_records.md). The longest runs are those of decode_ripple and ripple, and the model bench takes about 3.5 minutes a corner.

Two runs are kept outside CI and recorded in the datasheet: the blocks' benches on the extracted core at the crossings of the supply, temperature and passive ranges (`make crossings`, which writes doc/corner_crossings.md, about 20 minutes at two runs at a time), and a card already passing when the rail comes up, on schematics from before the layout (`make powerup-card`, about 4 minutes).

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
| circuits/ | one SPICE subcircuit per block (bias, preamp, comparator, level_shifter) and the top level channel |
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
