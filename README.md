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

Every figure is from ngspice on schematics with junction areas and estimated wire loads, made by
`signoff run signoff/latrel.toml` or, for the lane, by `signoff sim signoff/latrel.toml lane --corner CORNER`
on the same configuration (bench and corner named). The lane runs are deterministic, and the ss_cold lane gave
the same figures in both. No block is drawn or extracted yet, and the peak-distortion model and the logic are
not built yet, so the lane runs with codes that its bench calculates.

| figure | specification | result | run |
|---|---|---|---|
| symbol errors, 127 precoded PRBS7 symbols with both aggressors, tt | 0 | 0 of 127 (350 bits simulated) | lane, tt |
| symbol errors at every corner | 0 | 0 at tt, ss_cold, ss_hot and ff_hot, 2 at ff_cold (not met, see the pending list) | lane, each corner |
| smallest eye at the slicer inputs after the tap | at least 40 mV at ss | 48.8 mV at ss_cold, 50.0 mV at ss_hot (43.3 at tt, 23.2 at ff_hot, 13.9 at ff_cold) | lane, each corner |
| energy, clock buffers included | at most 26 pJ/bit at tt | 8.55 pJ/bit at tt | lane, tt |
| CTLE peaking at 625 MHz over DC, boost 3 | at least 7 dB at ss | 11.0 and 10.9 dB | ctle, ss_cold and ss_hot |
| first-tap contribution, outer symbol, code 31 | at least 180 mV at ss | 234 and 236 mV (0.05 and 0.07 mV at code 0, smallest step 6.8 mV) | summer, ss_cold and ss_hot |
| slicer offset after trim, worst of six mismatch samples | at most 12 mV | 3.75 mV over five corners | slicer, every corner |
| clock edge to tap settled within 10 %, 20 mV overdrive | at most 720 ps at ss | 391 and 401 ps | timing, ss_cold and ss_hot |
| precoded error events, burst counter, model rows | see the specification | not built yet | |

Slicers are not extracted, so the rows that name extracted slicers are met on the schematic only. The
pending list (signoff/pending, printed by CI) says what is open and why.

The eye below is from the lane at tt (lane bench, schematic), made by tools/plot_eye.py from the run folder.

![Eye at tt](doc/img/eye_tt.png)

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

`make lane` prints the symbol errors over the compared symbols and the number of bits simulated. Until the logic
exists, the lane's codes (boost, tap, thresholds) come from the lane bench's own first calculation on its block
simulations. A lane run takes about 30 minutes of one core at one corner, far more than the 6 minutes planned, because
ngspice spends most of it on the kit's 1,600 devices at every time step.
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
