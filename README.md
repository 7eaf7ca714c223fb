# Latrel

Latrel is a PAM4 receiver slice for a retimer chip on SKY130 (1.8 V ±5%, -40 to 105 °C). It receives one
1.25 GBd (2.5 Gb/s) lane of a chip-to-chip attachment from a switch ASIC, in the style of a CDAUI-8 C2C lane,
over a package-substrate route. The far-end transmitter may apply the 1/(1+D) mod 4 precoder, and the slice
decodes 1+D mod 4 after its decisions, so a run of DFE errors leaves one decoded error at its start and one at
its end. The slice can then run a dominant first tap.

```
 bench TX (PAM4, 50 ohm/side, 60 ps) ─┐   aggressor TX A, B (bench, same symbol clock, fixed skew)
                                      v        │
        coupled RLGC channel, 6 conductors ◄───┘   (8 dB at 625 MHz, FEXT about -26 dB)
                                      │
   rx_pad x2 ── rx_term ── ctle ──┬── summer E ── slicer_bank E + error slicer E ── therm2bin ── demux4 ─┐
                          (cal)   │      ^ tap switches driven by slicer_bank O                          ├─► dout, clk156
                                  └── summer O ── slicer_bank O + error slicer O ── therm2bin ── demux4 ─┘
   ck0, ck180 (625 MHz) ── clkbuf ── slicers, demux4, clkdiv4
   iref (50 uA) ── bias (tails and DAC units track res_high_po)
```

## Results

RESULTS_TABLE

## Getting started

The project needs the tools of the `chip` machine: the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Icarus,
Yosys, OpenROAD, Magic and Netgen, Python 3.11, and `signoff`, the sign-off command installed on that machine.
`signoff` judges every figure against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

```
make lane     # set up the Python environment and run the transistor lane at the typical corner
make check    # set up, run the tests, print the pending list and run signoff on every configuration
```

`make lane` prints the symbol errors over the compared symbols and the number of bits simulated.
`make check` is what CI runs (`.ci/run`).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file, leaf blocks and the levels above them |
| benches/ | ngspice decks and the lane bench script, the channel model |
| latrel/ | Python package: PRBS, PAM4 coding, transmitter, eye, energy, code calculation, channel fit |
| tables/ | gm/ID and inverter delay tables, made by tools/sizing_tables.py |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |
| tests/ | pytest tests and the inputs they use (tests/cases/) |
