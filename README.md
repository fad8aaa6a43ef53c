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
                  IREF ───▶│ bias: cascoded mirrors, START, VREF      │
                           └──────────────────────────────────────────┘
```

## Results

RESULTS_TABLE

## Set-up and use

The project needs ngspice 45 with d_cosim, Icarus Verilog, Verilator, Python 3 with pytest, numpy and scipy, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

```
python3 -m pip install pytest numpy scipy
make all
```

The first command installs the Python packages and the second builds the head records and the decoder's Icarus image in build/. Then

```
make bench BENCH=decode CORNER=tt
make test
```

decode the head record on transistors at one corner (any bench of signoff/channel.toml and any corner of the limits can be named), and run the unit and testbench tests. `make signoff` runs the whole sign-off, as CI does in `.ci/run`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block (bias, preamp, comparator, level_shifter) and the top level channel |
| rtl/ | the F-2F decoder |
| benches/ | ngspice testbenches named as the sign-off rows expect, and the decoder's d_cosim wrapper |
| scripts/ | the head-record generator and the measurements that the benches' post scripts make |
| tb/, tests/ | the decoder's self-checking testbench and the pytest suite |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
