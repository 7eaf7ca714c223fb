# Logic flow notes

rx_logic is taken from the SystemVerilog in rtl/ to a routed sky130hd block by the stock OpenROAD-flow-scripts flow, driven by benches/flow.py with flow/config.mk. The bench then times the routed block itself at a slow and a fast corner, and it synthesises the decoder alone for its gate count.

## Flow settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read by Yosys's read_slang |
| SYNTH_ARGS, ADDER_MAP_FILE | -noabc, empty | adders left to ABC instead of ripple chains of fa_1 (see below) |
| DONT_USE_CELLS | maj3, or3, or3b, or4, or4b, or4bb, nor4, nor4b, nor4bb, a2111o, a2111oi, o41ai, xor3, xnor3 and a222oi, every size | ABC maps from the typical Liberty, and these cells with three or four transistors in series to the supply are slow at ss_100C_1v60 (see below) |
| CORNERS | slow fast | ss_100C_1v60 and ff_n40C_1v95 from the PDK's sky130_fd_sc_hd Liberty, so setup and hold are repaired at both |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.55 | small floorplan (about 490 um square core) with room for repair buffers |
| CORE_MARGIN | 3 um | keeps the met3 via pads of a met4 strap at the core's edge clear of the met3 pins on the die's edge (see below) |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2, 1 | pin access for the detailed router (see below) |
| FASTROUTE_TCL | flow/fastroute.tcl | the platform's global routing settings with met1 derated by 0.5 instead of 0.2, so it leaves more of met1 to pin access and the followpin rails (see below) |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again once the tree is built, then timing is repaired |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns, 0.1 ns | margin over the later one-corner timing |
| OR_SEED | 7 | fixed router seed |
| NUM_CORES | 2 | CI shares the cores with ngspice runs |

Port delays in flow/constraint.sdc count from the mean clock arrival at the registers (at_mean_arrival of the sign-off tools), so before the tree they are plain clk156 delays and after it they take a register's clock pin as reference. The stock repair inside CTS would still see the ideal-clock budgets, so it is skipped and flow/post_cts.tcl sets the tree as built, sources the SDC again under its own variable (SDC_FILE is cleared by then), repairs timing and legalises.

The SDC carries the 5 % on-chip-variation derate (early 0.95, late 1.05, on cell and net delays), a clock uncertainty of 0.2 ns for setup and 0.05 ns for hold, a buf_2 driver on every data input and clkbuf_8 on clk156, and 10 fF on every output. rst_n is asynchronous and released by the two-flop synchroniser, so it has a one-period max delay and no hold check.

| ports | delay from clk156 | reason |
|---|---|---|
| dout_e, dout_o | 0.3 to 1.5 ns after the falling edge | launched by the demux latches on the falling edge, half a period before the rising edge that takes them |
| reg_write, reg_addr, reg_wdata | 0.2 to 3.0 ns after the rising edge | host registers in the clk156 domain |
| reg_rdata | 3.0 ns setup, 0.1 ns hold at the host | host read mux and flops |
| cal, boost, term, tap, thr | 1.6 ns | DAC and switch codes, which settle over many cycles |

## Timing of the routed block

After routing, flow/sta.tcl loads 6_final.odb in a fresh openroad session with one Liberty only (ss_100C_1v60 for slow, ff_n40C_1v95 for fast), reads the SDC with the tree marked as built and annotates the flow's own 6_final.spef, which OpenRCX extracted with the platform's rules. The same SPEF serves both corners. Clocks are propagated and recovery and removal checks are on. The derate is read back from the session's own write_sdc, not taken from the SDC text.

route_violations is the detailed router's last violation count, which must agree with the entries of 5_route_drc.rpt, plus the net and pin violations of the last check_antennas in the routing log.

## Decoder gate count

rtl/rx_decoder.sv alone is read with read_slang and mapped by Yosys (synth, dfflibmap and abc on tt_025C_1v80). The NAND2 equivalent is the stat area over the area of sky130_fd_sc_hd__nand2_1 (3.7536 um2), read from the same Liberty.

| figure | value |
|---|---|
| decoder_nand2_eq (all 210 cells, 38 flip-flops) | 619.0 |
| decoder_logic_nand2_eq (without flip-flops) | 365.7 |

The published 281 NAND2 equivalents for 16 symbols are for a transmitter's precoder, which is a prefix chain. Our decoder is a difference of neighbours with no chain, and its logic count also holds the decode_en bypass, the Gray-to-bits step and the enables of the output register.

## Results

Run on 2026-12-21 with `signoff sim signoff/latrel.toml flow` in a clean clone of 8b14b53 on an otherwise idle 8-core machine (the bench runs at the tt row corner and times its own two corners).

| figure | value | limit | row |
|---|---|---|---|
| setup_slack_slow_ns | 0.1314 | >= 0 | met |
| hold_slack_slow_ns | 0.3889 | >= 0 | met |
| setup_slack_fast_ns | 1.2893 | >= 0 | met |
| hold_slack_fast_ns | 0.1425 | >= 0 | met |
| route_violations | 0 (router 0, antenna 0) | <= 0 | met |
| derate_pct | 5.00 | >= 5 | met |
| cell_count | 13,270 (tap cells and repair buffers included, fill cells not) | | |
| core_area_um2 | 236,076 | | |
| unconstrained endpoints | 0 at both corners | | |
| flow_wall_s, flow_cpu_s | 1,131 s, 3,274 s | | |

The clean-clone CI run of 78930ed, whose flow and logic equal 8b14b53's, gave every figure above again. There the
bench took 1,343 s of wall time and 3,520 s of CPU time, sharing the machine with the lanes for its first steps.

The worst setup path at the slow corner is the register read: reg_addr[0], 3.0 ns after the clock, through the address decode and the read select into read_data[7]. The worst fast setup path is dout_o into word_o (half a period). The worst hold path at the slow corner is the removal check of the released reset at adapt_e.up_code, and at the fast corner the step from adapt_e.level_three to level_three_round.

## Flow cost

The bench took 1,131 s of wall time and 3,274 s of CPU time in the run above, against 32 minutes and 84 CPU minutes for the old logic in the last clean-clone CI run (9df1295). By step, in CPU seconds: synthesis 45, floorplan 30, placement 230 (of which global placement 146), tree and its repair 76, global routing with pin access and repair 533, detailed routing 2,236 and the final steps with extraction 69, plus the decoder count and the two timing sessions. Detailed routing is two thirds of the bench: pin access 236 s, four optimization iterations of 449, 392, 324 and 191 s that took the violations from 3,403 to 976, 755, 20 and 0, and then the antenna repair rounds, each with its own detailed routing.

Each lever was measured in its own run of the whole flow or of its stage (commits named in the attempts above).

| lever | run | effect | kept |
|---|---|---|---|
| logic pipelined, slow cell families kept out | 79f7ad0 | global routing 479 CPU s with its repair, and the router's 0th optimization iteration left 4,286 violations | yes, for timing |
| no repair inside global routing | 45d5b47 against 79f7ad0 | global routing 333 instead of 479 CPU s, but with eea4b68 it left -0.53 ns after global routing | no |
| met1 derated by 0.5 in global routing | eea4b68 against 45d5b47 (with the carry-select sums of 1bac9ba in between) | violations after the 0th and 1st iterations 3,374 and 937 instead of 4,062 and 1,470, those iterations 899 instead of 1,043 CPU s | yes |
| CORE_MARGIN 3 um | 8b14b53 | needed for a clean route (see below), no cost | yes |
| antenna repair with a 20 % ratio margin after global routing | 443568d against 8b14b53 | 11 diodes in 31 s, but detailed routing still left 3 antenna faults and so its second pass | no |
| core utilisation 45 % and placement density 0.65 | cb10fea with those two values, against 8b14b53 | 935 sites by 157 rows; global routing's repair left -0.114 instead of -0.039 ns, and the router's 0th iteration 2,836 instead of 3,403 violations, but its first three iterations took 1,360 instead of 1,165 CPU s on a machine then shared with other runs; stopped in detailed routing | no |

The bench does not reach the 20 CPU minutes aimed at: it takes 55. The untried levers are the cell padding and timing-driven and routability-driven global placement (146 s). Detailed routing, which none of the levers above cut by more than about 15 %, would have to shrink to about a third for the aim.

## Adders mapped to ripple chains of fa_1
Cause: with the platform's adder map, and with Yosys's own ABC pass inside synth, the adders became chains of fa_1 cells at about 1 ns a bit at ss_100C_1v60. After placement the worst setup slack at the slow corner was -13.4 ns (a 19.3 ns path), and the run was stopped at CTS.
Fix: SYNTH_ARGS = -noabc and an empty ADDER_MAP_FILE. On the synthesised netlist at the slow corner with ideal wires, -noabc alone gave -9.8 ns (168 fa_1 cells left), and both together -5.9 ns.

## Detailed router left with met1 shorts
Cause: without cell padding the router had 6,611 violations after its first iteration and 3,250 after its third (2,388 met1 shorts, 621 met1 spacing), at 5 to 6 minutes an iteration on two cores, so it would not have finished within the hour the bench then had.
Fix: two sites of padding in global placement and one in detailed placement. The router then reached 0 violations and check_antennas 0 after the antenna repair pass.

## Setup missed at the slow corner
Cause: at ss_100C_1v60 a clk156 cycle leaves about 6.2 ns, and Yosys's ABC pass maps the logic's adders and compares into ripple chains of maj3_1 cells at about 0.86 ns a bit. The first-found path is rx_adapt_half's level update: sample qualifiers, the signed step of four samples, the shifted 16-bit add, the clamp compares and the select, about 11.8 ns deep after the flow's repair. It is far from the only one. The same logic has 1.01 ns of setup slack at the fast corner.

Attempts, each a run:
1. Stock synthesis: -13.4 ns after placement (fa_1 ripple chains), stopped at CTS.
2. SYNTH_ARGS = -noabc: -9.8 ns on the synthesised netlist with ideal wires.
3. -noabc and an empty ADDER_MAP_FILE: -5.9 ns synthesised, -5.15 ns after the post-CTS repair, -5.58 ns routed. This is the configuration in flow/config.mk and the result in the table above.
4. The sample counts of rx_adapt_half registered a cycle ahead of the update, with the side, step size and qualifiers of the same cycle (the logic bench passed its 15 cases with it). With the flow of attempt 3 the repair after CTS stopped at -3.86 ns with 624 endpoints still failing: the PRBS checker's error count (a 32-bit popcount into a saturating 24-bit add), the 15-bit level difference of the threshold pipeline and the adaptation updates. The change was taken back out, because it does not close the corner alone and it changes the bring-up that the lane results were made with.
5. ORFS's operator swapping (SWAP_ARITH_OPERATORS = 1, which needs SYNTH_HIERARCHICAL and OPENROAD_HIERARCHICAL): synthesis took 2 minutes, and global placement reported -6.59 ns.
6. Synthesis by module (SYNTH_HIERARCHICAL = 1), so that ABC maps each module alone: global placement reported -5.50 ns.

Yosys's ABC pass on rx_adapt_half alone, with the platform's Kogge-Stone carry map and three ABC scripts, left 48 to 89 maj3 cells and -1.5 to -1.8 ns. A lone 14-bit adder mapped the same way takes 2.4 ns at the slow corner, so the chains come from ABC's rewriting of the whole cone, not from the adders themselves.

Attempts 7 to 9 were synthesised with the flow's own synth step and timed at ss_100C_1v60 with ideal wires and the SDC, and attempts 9 to 12 then ran the whole flow in a scratch clone of the commit named.

7. The arithmetic pipelined so that each cycle holds at most one short add (logic notes), with the flow of attempt 3. The worst synthesised slack went from -5.90 to -1.30 ns. What was left were ten-bit adds mapped as chains of maj3_1 at 0.7 to 0.9 ns a bit, and or3, or4 and a2111oi gates of 0.8 to 1.6 ns each.
8. maj3 kept out of synthesis and repair (DONT_USE_CELLS): -0.51 ns synthesised, then -0.34 ns with or4 kept out too. The level and tap bounds were then taken beside their adds, the calibration totals made registers and the boost choice compared a cycle later: -0.11 ns.
9. The or3, nor4, a2111o, o41ai and three-input XOR families kept out as well (79f7ad0): every register-to-register path had at least 0.27 ns synthesised, and the register read path (reg_addr, 3.0 ns after the clock, into read_data) -0.09 ns. In the flow the repair after the tree reached -0.047 ns and global routing's repair -0.075 ns, both on that read path through an a222oi_1, which has no larger size. The run was stopped in detailed routing.
10. a222oi kept out too, and global routing without its repair (45d5b47): the repair after the tree reached +0.003 ns. The detailed router then stalled on 38 met3 spacing violations at the die's edge (below), and the run was stopped.
11. The upper bits of the level and tap sums chosen by the carry of their low bits, and 85 (L + M) summed in two halves (1bac9ba synthesised: register-to-register paths at least 0.74 ns, register port paths at least 0.18 ns), with met1 derated in global routing (eea4b68): the repair after the tree reached +0.10 ns, but global routing without its repair left -0.53 ns on the sequencer's settling check, ten gates that each took up to 0.78 ns under the routed loads. The run was stopped in detailed routing.
12. The settling check over two cycles, global routing's repair back, and CORE_MARGIN = 3 um (8b14b53): the repair after the tree reached +0.052 ns and global routing's repair -0.039 ns, and the routed block met setup at both corners with 0.13 ns at the slow one (results above).

Fix: the pipelined arithmetic of attempt 7, the cell families of attempts 8 to 10 kept out, and the repair in global routing kept. A multicycle exception would not be true, since these registers update every cycle, and none is used.

## Detailed router stalled on met3 at the die's edge
Cause: with a core of 1,062 sites (run of 45d5b47) the last VDD met4 strap ran from 489.1 to 490.7 um, 0.8 um past the core's edge at 489.9 um, because the platform's straps keep their 27.14 um pitch from the core's left edge. Its met3 via pads at the followpins touched the met3 pins of thr_o0 and dout_o on the die's edge (490.3 to 491.1 um), and 38 met3 spacing violations stayed from the fourth optimization iteration on. A core a few sites wider or narrower misses the pins, so the fault comes and goes with the logic's area.
Fix: CORE_MARGIN = 3 um, so at least 1.4 um of met3 lies between a strap's via pads and the pins whatever the core width.
