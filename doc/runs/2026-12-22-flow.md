# OpenROAD flow of pll_ctrl

The calibration logic `rtl/pll_ctrl.sv` (as of the commit "Band choice counts the code above at vc_ml and keeps it where it reaches the target there, ...") was taken from SystemVerilog to a routed GDS by the kit's stock OpenROAD flow, platform sky130hd, with `flow/config.mk` and `flow/constraint.sdc`. `bench/flow.py` runs the flow into its own folder, reads the flow's reports and proves the routed netlist equal to the synthesized one.

Run: `NUM_CORES=2 signoff sim signoff/pll.toml flow --corner tt --out build/flow/sim` on the commit "Flow figures count cells without well taps and fillers; ...". The flow took 5.0 min of wall time on two threads, and the bench 320 s in all with the equivalence check. Two earlier runs with the same flow settings gave the same slack and violations and the same DEF as this one, so the flow repeats itself at a given thread count.

## Settings

| Setting | Value |
|---|---|
| Tools | OpenROAD 26Q2, Yosys 0.69 with its built-in `read_slang`, the flow at `$FLOW_HOME` |
| Timing corners | slow: ss, 100 C, 1.60 V; fast: ff, -40 C, 1.95 V (the kit's Liberty files) |
| Derate | 5% early and late on cells and nets, set in the SDC and so active in every step |
| fref | 10 ns |
| fdiv | 3.0 ns, high 1.2 ns, for the fastest band at the pump window's top at N = 5 (285 MHz at ff_cold) |
| Clock uncertainty | 0.1 ns setup, 0.05 ns hold |
| cfg_we, cfg_rate, outputs | 2.0 ns latest and 0 ns earliest against fref, driven by a buf_2, 20 fF on every output |
| Crossings (Gray count, watchdog flag, beat, lock arming) | at most 3.0 ns, one fastest fdiv period, clock latency left out, no hold check |
| rst_n | at most 3.0 ns to both reset synchronisers, no hold check |
| lock, lol from the fdiv watchdog flag | at most 10 ns |
| Synthesis | SYNTH_ARGS = -noabc, the platform's adder map left out |
| Resynthesis | `resynth_annealing -corner slow -seed 1` after the floorplan's sizing, then that sizing again (`flow/resynth.tcl`) |
| Floorplan | CORE_UTILIZATION 35, PLACE_DENSITY 0.55 |
| Repair margins | SETUP_SLACK_MARGIN 0.2, HOLD_SLACK_MARGIN 0.2 |
| Other | TMPDIR=/tmp, NUM_CORES from the environment or nproc |

The slack figures are the flow's own OpenSTA figures after detailed routing and extraction, with both corners loaded in one session. The configuration of kind models does not time the layout again.

## Results

| Figure | Value |
|---|---|
| setup_slack_ns, slow corner (row: at least 0) | 0.3754 |
| hold_slack_ns, fast corner (row: at least 0) | 0.0984 |
| violations, routing and antenna (row: at most 0) | 0 (0 and 0) |
| cells, without well taps and fillers | 1,516 |
| cell area, without well taps and fillers | 15,196 um2 |
| well taps, fillers | 511, 3,572 |
| registers | 241 |
| die | 196.97 x 196.97 um |
| routed netlist against synthesis | 261 matched points (register states and outputs) proven equal, none unproven |
| slew, capacitance, fanout and pulse width violators | none |

The worst setup path at the slow corner is the fdiv count's increment (fdiv_binary[0] to fdiv_binary[9], 0.38 ns in the 3.0 ns period). The worst fref path runs from the Gray synchroniser (gray_sync) through the window count and the gain difference to threshold (0.53 ns). The worst hold check at the fast corner is the removal check of the fdiv-domain reset on the watchdog counter (quiet, 0.10 ns). The hold repair left it below its margin of 0.2 ns. The worst hold check on a data pin is 0.22 ns.

## Trials

Each trial ran on one thread, on the logic before the commit named above, whose band search also compared the distances of two counts from the target. The slack is the worst setup slack at the slow corner.

| Trial | Floorplan, after sizing | After routing |
|---|---|---|
| stock settings with the platform's adder map | -3.13 ns | -2.33 ns |
| adder map left out | -0.52 ns | -0.17 ns |
| and resizing across footprints (MATCH_CELL_FOOTPRINT = 0) | -0.54 ns | -0.28 ns |
| and abc mapped against the slow Liberty | -0.44 ns | -0.22 ns |
| OpenROAD's arithmetic swapping (SWAP_ARITH_OPERATORS) | -2.07 ns | not routed, -1.59 ns after clock tree |
| abc area script | -0.60 ns | not routed, -0.56 ns after clock tree |
| CORE_UTILIZATION 55, PLACE_DENSITY 0.70 | -0.52 ns | not routed, -0.28 ns after clock tree |
| `resynth -corner slow` after the floorplan | +0.16 ns | +0.34 ns, 3,042 cells with taps |
| `resynth_annealing -corner slow -seed 1` after the floorplan | +0.04 ns | +0.28 ns, 2,446 cells with taps |

Plain resynthesis gave more slack for 25% more cells, and the annealed one was kept. On the present logic the platform's adder map leaves -2.41 ns after the floorplan's sizing, and the flow without it -0.21 ns before resynthesis and +0.22 ns after.

## Not done

The routed block was not checked with the kit's DRC deck or by LVS, since the row counts the router's own DRC and antenna violations. The slow Liberty is characterised at 100 C and 1.60 V, against the specification's 105 C and the 1.71 V of the low supply. No multicycle path was declared, and no path was removed from timing except the hold checks of the crossings and of the reset's assertion.

![routed pll_ctrl](../layout_pll_ctrl.png)

`doc/layout_pll_ctrl.png` is drawn by `doc/plots/flow_layout.py` from the routed GDS of this run, with metal 1 to metal 5 and their vias shown.
