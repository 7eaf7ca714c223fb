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

Two blocks are drawn and extracted: the slicer bank and summer_tap (one half's summer with its three tap DACs and
compensation switches). Every bench that holds one of them (the lane, its block simulations, the timing, summer,
kickback, CTLE and bank benches) simulates its extraction, and every other block is simulated on its schematic with
junction areas and estimated wire loads. Figures from the model and the logic bench say so. Every figure in
the table comes from the clean-clone CI run of 3b71630 (`.ci/run`, signoff on every configuration), except the
rows that name a run outside CI. At each
corner the lane bench runs the block simulations, the model and rx_logic's bring-up on it, and then the transistor
lane with the boost, low-frequency equalizer (lfeq) and codes that rx_logic found, at the worst aggressor skew pair
that the model finds for that setting and at the model's sampling phase of the least estimated error ratio.

| figure | specification | result | run |
|---|---|---|---|
| symbol errors, 127 precoded PRBS7 symbols with both aggressors at the worst skew pair with the sampling phase chosen at that pair | 0 at every corner | 0 at tt, ss_cold, ss_hot, ff_cold and ff_hot (302 bits simulated at each) | lane, each corner, slicer banks and summers extracted |
| smallest eye at the slicer inputs after the tap | at least 40 mV at ss | 97.8 mV at ss_cold, 71.9 mV at ss_hot (82.3 at tt, 71.9 at ff_cold, 60.9 at ff_hot) | lane, each corner, slicer banks and summers extracted |
| model against transistors, middle eye on the lane's symbols | within 20 % | 0.00 to 1.95 % | lane, each corner, model and both drawn blocks extracted |
| the same, largest difference over the lane's phase scan (project row scan_agreement) | at most 20 % | 5.7 to 18.4 % (18.4 % at ff_cold) | lane, each corner, model and both drawn blocks extracted |
| energy, clock buffers included | at most 26 pJ/bit at tt | 8.85 pJ/bit at tt | lane, tt, slicer banks and summers extracted |
| clock edge to tap settled within 10 %, 20 mV overdrive | at most 720 ps at ss | 449 and 466 ps | timing, ss_cold and ss_hot, slicer banks and summers extracted |
| the same loop, project row loop_drawn, so that a 625 ps UI keeps room | at most 450 ps at ss | 449 ps at ss_cold, 466 ps at ss_hot, not met at ss_hot (pending list, three recorded attempts) | timing, ss_cold and ss_hot, slicer banks and summers extracted |
| CTLE peaking at 625 MHz over DC, boost 3 | at least 7 dB at ss | 10.9 and 10.8 dB | ctle, ss_cold and ss_hot, schematic |
| first-tap contribution, outer symbol, code 31 | at least 180 mV at ss | 222 and 224 mV | summer, ss_cold and ss_hot, summer_tap extracted |
| slicer offset after trim, worst of six mismatch samples | at most 12 mV | 3.75 mV over five corners | slicer, every corner, schematic |
| error events with more than two decoded errors, precoded, tap 0.75 to 1.0 of the cursor, raw SER 1e-3 | at most 5 % | 0 % at every corner | model, each corner, both drawn blocks extracted in its block simulations |
| burst counter run ratio, noiseless single tap | 0.75 ± 0.02 at taps 1.0 and 0.7, 0 at 0.4 | 0.750, 0.750 and 0 | burst, model |
| burst counter against the Markov chain, with noise | within 0.03 | 0.0033 | burst, model |
| decoded errors per event under precoding | at most 2 | 2 | burst, model |
| logic bench failures, cases, unknown outputs after reset | 0, at least 5, 0 | 0, 23, 0 | rtl, Icarus |
| rx_logic routed, setup slack with a 5 % derate | at least 0 at the slow and fast corners | 0.08 ns at ss_100C_1v60, 1.22 ns at ff_n40C_1v95 | flow, OpenROAD-flow-scripts, sky130hd |
| rx_logic routed, hold slack with a 5 % derate | at least 0 at the slow and fast corners | 0.30 and 0.13 ns | flow |
| routing and antenna violations, derate applied | 0, at least 5 % | 0, 5 % | flow |
| decoder size, 16 symbols | reported beside the published 281 NAND2 equivalents | 619 NAND2 equivalents, 366 without flip-flops | flow, Yosys |
| termination, trimmed | 84 to 117 ohm | 98.3 to 101.2 ohm at five corners | rx_term, each corner, schematic |
| detector error ratio estimate at 2 mV rms and 0.02 UI rms (stretch) | at most 1 ppm | 9.2e-8 to 0.0014 ppm at the worst skew pair with the lfeq that rx_logic chose (40 to 496 ppm at lfeq 0) | model, each corner |
| the same estimate at the lane's own setting, skew pair and phase (project row der_lane) | at most 1 ppm | 1.7e-22 to 8.9e-11 ppm | lane, each corner, model |
| error-free at 1.6 GBd (stretch) | 0 errors at tt | 0 errors in 127 symbols (302 bits), smallest eye 40.2 mV; at five corners outside CI, on the logic before the level adaptation's count term, 8 and 6 decoded errors at ss_cold and ss_hot (lane notes) | lane_1g6, tt, slicer banks and summers extracted |
| dominant-tap lane: boost held at 0, 63-segment route with 25 coupled, 127 precoded PRBS7 symbols (project rows) | 0 errors, tap at least 0.5 of the outer cursor, middle eye within 20 % of the model, at tt | 0 errors (302 bits), tap 0.30 of the outer cursor (not met, pending list after three recorded attempts), smallest eye 15.1 mV, middle eye within 3.06 %; at five corners outside CI, on the logic before the level adaptation's count term, one line error (two decoded) at ss_hot, ff_cold and ff_hot, taps 0.29 to 0.39 (lane notes) | lane_tap, tt, slicer banks and summers extracted |
| dominant-tap reach: longest route with the boost held at 0 whose estimate at 2 mV rms and 0.02 UI rms is at most 1e-6 (project figure) | | 25 segments, the specification's route, at tt, ss_cold and ss_hot, none at ff_cold and ff_hot; the held tap stays below 0.5 of the cursor wherever the logic still locks (datasheet) | reach, five corners, model, recorded outside CI on 3cede58 |

Each drawn block has its own configuration (signoff/slicer_bank.toml, signoff/summer_tap.toml), whose rows are the
project's:

| figure | limit | result | run |
|---|---|---|---|
| Magic DRC (full rules) and the kit's KLayout deck | no error | no error on both blocks | slicer_bank drc, summer_tap drc |
| LVS against cells/slicer_bank.spice and cells/summer_tap.spice | match | match | slicer_bank lvs, summer_tap lvs |
| area | | 12,450 um2 (111.5 x 111.6 um) and 1,826 um2 (20.9 x 87.5 um) | lvs |
| systematic offset of the drawn slicers at code 0, worst of three | at most 3 mV | 0.875 mV at five corners | bank, each corner, extracted |
| clock to the later latch output at 20 mV overdrive, worst of three | at most 480 ps at ss | 370.5 and 377.4 ps | bank, ss_cold and ss_hot, extracted |
| tap gate edge to the summer output within 10 % at code 31 | at most 180 ps | 140.2 ps at ss_cold, 48.6 to 71.0 ps elsewhere | settle, each corner, extracted |

The pending list (signoff/pending, printed by CI) says what is open and why. The eyes below are from the lane
bench at each corner with the slicer banks and summers extracted, in the CI run of b3a5b10, drawn by
tools/plot_eye.py from its run folders. The layout plot is drawn from the GDS of b3a5b10 by tools/plot_layout.py.

![Eyes at five corners](doc/img/eyes.png)

![Drawn slicer bank and summer_tap](doc/img/drawn_blocks.png)

## Getting started

The project needs the tools of the `chip` machine: the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Icarus,
Yosys, OpenROAD, Magic and Netgen, Python 3.11, and `signoff`, the sign-off command installed on that machine.
`signoff` judges every figure against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

```
make lane     # set up, draw and extract the slicer bank and summer_tap, and run the transistor lane at the typical corner
make check    # the same set-up, then the tests, the pending list and signoff on every configuration
```

`make lane` prints the symbol errors over the compared symbols and the number of bits simulated. A lane run took
about 13 minutes of one core at tt in the CI run of b3a5b10: about 5.5 minutes of block simulations, about
2 minutes for the bring-ups of rx_logic in Icarus, the phase search and the model, and about 6 minutes of lane
transient. `make check` is what CI runs
(`.ci/run`). It runs signoff on every configuration, the lane's (signoff/latrel.toml) beside those of the drawn
blocks (signoff/slicer_bank.toml, then signoff/summer_tap.toml), and prints the drawn blocks' reports after the
lane's. Other targets:

| target | does |
|---|---|
| `make gds` | draws the slicer bank (layout/slicer_bank.py) and summer_tap (layout/summer_tap.py) into build/gds/ |
| `make extracted` | extracts both with Magic and merges their parallel unit devices (tools/merge_devices.py) into the netlists that the configurations simulate |
| `make layout_plot` | draws doc/img/drawn_blocks.png from the GDS with KLayout's Python ($PYTHON_EXE) |
| `make lane_1g6_corners` | the 1.6 GBd lane at five corners, a sweep that CI does not run (lane notes) |
| `make lane_skews SKEWS=A_PS,B_PS` | the lane at tt at that aggressor skew pair instead of the worst one, outside CI (lane notes) |
| `make margins` | the digital slice's word margins at five corners, a sweep that CI does not run |
| `make bathtub` | the model's estimated error ratio and held eye against sampling phase at five corners, drawn as doc/img/bathtub.png, outside CI |
| `make routes` | loss, return loss and far-end crosstalk of the longer routes at every length both ways (benches/routes.py), outside CI (channel notes) |
| `make lane_tap_corners` | the dominant-tap lane (boost held at 0, 63-segment route with 25 coupled) at five corners, outside CI (lane notes) |
| `make reach` | the dominant-tap reach on the model at every route length both ways and five corners, with the boost held at 0 and the logic's own, drawn as doc/img/reach.png, outside CI (datasheet) |

The last CI run (`.ci/run` on a clean clone of 3b71630 with an empty HOME, 8 cores, nothing else running) took
54 minutes 38 seconds of wall time and 383 CPU minutes (22,637 s user and 320 s system time of every process),
with 1,063 tests passed. The lane's configuration ended in SIGNOFF OPEN, because the project rows loop_drawn and
lane_tap_share are on the pending list, with every other row met and the three faults caught. Both drawn blocks'
configurations ended in SIGNOFF PASS. Against the run of 120285e (29 minutes and 194 CPU minutes) it adds one logic
bench case (about 12 CPU s a run, run twice) and the digital bench's pair order count, but every part took longer: the lanes' block simulations 513 to 637 CPU s against
260 to 290 s, their transients 449 to 487 s against about 330 s, and the tests 17.6 minutes beside signoff against
8.1 minutes alone on the tree of c6e668d. The tt lane bench of 6d57848, run alone on this machine the same day, took 273 s
of block simulations and 308 s of transient. The runs before these, without the dominant-tap lane,
took 23.5 to 34.4 minutes and 148 to 226 CPU minutes. Their split, in CPU minutes, from the CPU time of every
process sampled once a second:

| part | d70d0b5 (150 of 159 minutes sampled) | 08814d0 (139 of 148) | b3a5b10 (215 of 226) |
|---|---|---|---|
| five lanes and the 1.6 GBd lane | 50 | 45 | 75 |
| model bench and the same bench under the tap DAC fault | 38 | 38 | 55 |
| flow bench | 22 | 20 | 26 |
| block benches, their fault and the logic bench with its fault | 27 | 24 | 41 |
| drawn blocks' configurations, tests, set-up | 13 | 12 | 18 |

Every line moved by about a third between the runs, as CPU times on this machine do (up to 75 % from run to run).
The runs of 120285e and de90035 with the dominant-tap lane were inside the 30-minute aim but over the 180 CPU
minutes that a 2-core CI machine allows in its 120 minutes, and the run of 3b71630 missed both, so the budget is not
met. The timing bench's trip search for its 2 and 0.5 mV decisions added about
7.5 CPU minutes in the slower run (the timing line went from 2.8 to 10.3). The budget table, the cuts and what is
still over are in the bench notes.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project. It must turn a passing
check into a failing one.

| patch | slip | caught by |
|---|---|---|
| tap_sign_current_decision.patch | rx_logic's tap LMS takes the sign of the current decision instead of the previous one | logic bench (latrel) |
| tap_dac_msb_swapped.patch | the tap DAC's most significant steering pair wired the wrong way round, in the schematic and in the drawn summer_tap | precoded_events, model bench at five corners (latrel) |
| tap_dac_unit_count.patch | five of the tap DAC's eight bit 3 unit pairs with their drains on vss, in the schematic and in the drawn summer_tap | tap_monotonic, summer bench at ss_cold and ss_hot (latrel) |
| dac_ring_via_missing.patch | the via stack from each threshold DAC's guard ring to the vss strap left out | LVS of the drawn bank (slicer_bank) |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file, leaf blocks and the levels above them |
| benches/ | ngspice decks, the lane, reach, routes, logic and burst bench scripts, the channel segments |
| tools/ | plots, sizing tables and the device merge of the extracted bank |
| rtl/ | rx_logic in SystemVerilog, one module a file |
| latrel/ | Python package: PRBS, PAM4 coding, transmitter, eye, energy, channel and routes, the block simulations and the termination trim, the model, the burst counter, the symbol-level lane and the bring-up call |
| tables/ | gm/ID and inverter delay tables, made by tools/sizing_tables.py |
| signoff/ | the two configurations, the locked limits and the pending list |
| layout/ | the gdstk script of the slicer bank, its threshold DAC and primitives, and the Magic extraction's configuration |
| sweeps/ | configurations for sweeps and recorded lane runs outside CI |
| doc/ | datasheet, design review, design notes, plots |
| tests/ | pytest tests and the inputs they use (tests/cases/) |
