# Logic flow notes

rx_logic is taken from the SystemVerilog in rtl/ to a routed sky130hd block by the stock OpenROAD-flow-scripts flow, driven by benches/flow.py with flow/config.mk. The bench then times the routed block itself at a slow and a fast corner, and it synthesises the decoder alone for its gate count.

## Flow settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read by Yosys's read_slang |
| SYNTH_ARGS, ADDER_MAP_FILE | -noabc, empty | adders left to ABC instead of ripple chains of fa_1 (see below) |
| CORNERS | slow fast | ss_100C_1v60 and ff_n40C_1v95 from the PDK's sky130_fd_sc_hd Liberty, so setup and hold are repaired at both |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.55 | small floorplan (479 um square core) with room for repair buffers |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2, 1 | pin access for the detailed router (see below) |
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

Run on 2026-12-20 with `signoff sim signoff/latrel.toml flow` (the bench runs at the tt row corner and times its own two corners).

| figure | value | limit | row |
|---|---|---|---|
| setup_slack_slow_ns | -5.5831 | >= 0 | missed |
| hold_slack_slow_ns | 0.2440 | >= 0 | met |
| setup_slack_fast_ns | 1.0103 | >= 0 | met |
| hold_slack_fast_ns | 0.0996 | >= 0 | met |
| route_violations | 0 (router 0, antenna 0) | <= 0 | met |
| derate_pct | 5.00 | >= 5 | met |
| cell_count | 15,066 (tap cells and 3,068 repair buffers included, fill cells not) | | |
| core_area_um2 | 229,680 | | |
| unconstrained endpoints | 0 at both corners | | |

The whole bench took 2,591 s of wall time and 4,609 s of CPU time on two cores, of which detailed routing took 1,576 s and global routing with its repair 494 s. ORFS's own final report gives the same setup slack (-5.583 ns) at its slow corner.

The worst setup path at the slow corner runs from the `side` register through the sample qualifiers, the level step count, the 16-bit level update and its clamp into adapt_o.up, with an arrival of 13.09 ns against 7.50 ns required. The worst fast setup path is dout_e into word_e (half a period), and the worst fast hold is the removal check of the released reset at the sequencer's registers.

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

Fix: not fixed yet. Closing the slow corner needs the arithmetic of rx_prbs_checker, rx_adapt_half and the threshold pipeline restructured (registered popcount, narrower adds a cycle, carry-save or registered compares), then the logic bench, the lane at five corners and the flow run again. A multicycle exception would not be true, since these registers update every cycle.
