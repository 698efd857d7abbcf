# Logic flow

`sastune_logic` is placed and routed by the kit's stock OpenROAD-flow-scripts (ORFS) for asap7,
as installed in `$FLOW_HOME`. The design's side of it is small: `config.mk` with the settings
below, `constraint.sdc`, the project's copy of the platform's routing set-up (`fastroute.tcl`),
one hook after the clock tree (`post_cts.tcl`), and `run.py`, which drives ORFS's make targets
with its work tree in `build/flow`. ORFS itself is never written to.

## Running it

`make flow` runs the flow bench, `benches/flow.py`, which starts `flow/run.py`, reads the flow's
own reports, times the routed layout at the slow and fast corners and prints its figures, with
its timing runs in `build/flow_bench`. The bench is not yet in the signoff configuration: one run
costs about 13,400 CPU s and 70 minutes on 4 cores, more than CI holds for it beside the other
benches, so its rows stand in `signoff/pending` with the figures below. Under signoff the same
script takes its folder from `SIGNOFF_DIR` and checks the netlist it is given. `python3
flow/run.py` alone runs the flow and nothing else.

`make flow-image` draws `doc/flow_layout.png` from the final GDS with KLayout (`$PYTHON_EXE`).

The flow needs `make`, `openroad`, `yosys` (with `read_slang`), `klayout` and GNU `time` on
PATH, `$FLOW_HOME` set, and `/opt/signoff/sdc.tcl`, which the SDC sources. It runs on
`--cores 4` (the bench reads `FLOW_CORES`, default 4).

Each stage's results are kept with a record of the inputs they were made from
(`build/flow/record.json`), and `run.py` starts from the first stage whose inputs changed.
Synthesis depends on the RTL, the SDC (ORFS copies it into the synthesised design) and the
synthesis variables of `config.mk`. Every later stage depends on all of `config.mk`, the SDC
and the Tcl files in `flow/`. A run with nothing changed goes straight to the bench's timing.

| Stage | ORFS targets | Rerun when |
|---|---|---|
| synth | `synth` | RTL, SDC or synthesis settings change |
| floorplan, place, cts | `do-floorplan`, `do-place`, `do-cts` | anything in `flow/` changes |
| grt | `do-5_1_grt` | as above |
| route | `do-5_2_route`, `do-5_3_fillcell`, `do-5_route` | as above, and only when global routing left no overflow |
| finish, gds | `do-finish`, `do-gds` | as above |

A global route that ends with overflow is a result, not a crash. `run.py` then stops before
detailed routing, exits 0, and the bench prints the overflow as `violations`. The same holds
when the stock script's incremental route after repair stops the stage on the router's
congestion error (GRT-0116) and that is the log's one error. Any other failed stage makes both
exit non-zero.

The flow's `make lvs` target fails as installed on this machine, so no LVS is run and nothing is
counted from it.

## Settings

| Variable | Value | Stock | Why |
|---|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | Yosys's own reader | the RTL is SystemVerilog with packages |
| `CORNER` | WC | BC | synthesis maps against the slow library |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | slow, fast: the WC and BC NLDM lists | one corner | repair holds setup and hold at both corners |
| `HOLD_SLACK_MARGIN` | 10 ps | 0 | hold is repaired with some room |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 50 %, 0.65 | set per design, 0.60 | shorter wires than the trial's 40 % and 0.6 |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `post_cts.tcl` | 0, none | the SDC is read again once the tree is built (see Constraints), and repair follows |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | the platform's | a copy in the project, so that the layer adjustment is one of the design's inputs |
| `GLOBAL_ROUTE_ARGS` | `-congestion_iterations 10 -congestion_report_iter_step 5 -verbose -allow_congestion` | 30 iterations, stop on overflow | a starved router is bounded and still writes its table |
| `NUM_CORES` | 4 | all cores | the flow shares the machine with the other benches |

The routable design needs no congestion iteration, so the bound of 10 is never reached in a
clean run.

## Constraints

All figures in `constraint.sdc` are in ps and fF. Each die's byte clock (`*_ck2`, 500 ps) and word
clock (`*_ck500`, 2,000 ps) are defined on their ports and timed as synchronous clocks, since one
divider chain on the die makes both. ck500 reaches its port behind two more `div2` stages and a
weaker buffer than ck2 (`tx_serializer`, "dividers" and "ck500 buffer"), so it can only lag. No
bench prints that phase. It goes in as 50 ps of source latency on ck500 with 50 ps of
uncertainty either way between ck500 and ck2, which covers 0 to 100 ps on every path between
the two while ports timed on ck500 see none of it. A 5% derate applies (late 1.05, early 0.95).

Each die's clocks form their own group. Every path between the groups was listed on the
synthesised netlist with `flow/crossings.tcl` (115 endpoints, 47 from TX to RX and 68 back),
and each is one of these:

| Endpoint | Paths | Kind |
|---|---|---|
| first stage (`meta`) of a `sync2`, alone or in `cdc_bus` and `cdc_pulse` | 18 | two-flop synchroniser |
| `dst_data` of a `cdc_bus` | 83 | held still by the toggle handshake until the request has passed two flops |
| `rx.termination.pending_pu`, `pending_pd` | 12 | driver codes, still for a whole update interval after their toggle crosses |
| `rx_word_reset` set pins | 2 | asynchronous assertion of the RX reset by the TX watchdog, released through `reset_sync` |

Every crossing is bounded to 500 ps from its launch pin (`set_max_delay -ignore_clock_latency`)
and has no hold check. The comparators' decisions and the two resets enter asynchronously and
keep the same bound. The `train_fail` port is the OR of the RX flag and the watchdog's, and each
part of it is timed against its own die's word clock only.

The ports towards the dies are timed against the die's clock at our port, where the die's own
flip-flops see it. The ports towards the host side count from the mean clock arrival at our
registers once the tree is built (`at_mean_arrival` from `/opt/signoff/sdc.tcl`), because the
host's flops sit behind a tree of their own.

| Ports | Clock | Max, min (ps) | Source of the figure |
|---|---|---|---|
| `tx_d` (out) | falling `tx_ck2` at the port | 60, 0 | The serialiser's 8:4 stage captures `d` on falling c2 (`tx_serializer`, "8:4 at 2 GHz"). No bench prints its set-up time or the ck2 buffer's delay behind c2. The lane bench's TX timing run shows the die taking bytes that change one kit flip-flop delay after rising ck2 ("word sources" line), and we keep 60 ps before the falling edge for the stage's set-up and the ck2 buffer. |
| `rx_q`, `mon_q` (in) | falling `rx_ck2` at the port | 235, 0 | The 4:8 demux's outputs change after falling ck2 (`sastune_rx`, "demux 4:8 at 2 GHz"). No bench prints its clock-to-output time. The lane bench checks that `q` holds still from 15 ps before to 12 ps after each RX ck2 rising edge (its capture check in the lane run), so `q` settles at most 235 ps after the falling edge. |
| `pu_code`, `pd_code`, `code_ld`; `term_pu`, `term_pd`, `term_ld` (out) | `tx_ck2`; `rx_ck2` at the port | 100, 0 | The update bench gives the registers codes that settle 600 ps ahead of each load; no bench prints the registers' own set-up. The logic raises a load at least one ck2 cycle after its codes change, so codes and loads that settle within 400 ps of their edge leave at least 100 ps. |
| `reg_*`, `tx_payload` (in); `reg_rdata`, `rep_*`, `cal_done`, `cal_fail` (out) | `tx_ck500`, from the tree | 400, 0 | host side, timed by no die bench: a fifth of the word clock outside |
| `rx_payload`, `dly`, `mon_dly`, `term_en`, `train_done`, `slot_lock`, `lock_lost` (out) | `rx_ck500`, from the tree | 400, 0 | as above; `term_en` follows `short_mode` on the word clock |
| `train_fail` (out) | both word clocks | 400, 0 | as above |
| `cmp_hi`, `cmp_lo`, `tx_rst`, `rx_rst` (in) | none | 500 bound | asynchronous, into synchronisers |

Inputs are driven by a `BUFx2_ASAP7_75t_R` and outputs carry 2 fF.

## The bench

`benches/flow.py` prints, as `name = number`:

| Figure | Meaning |
|---|---|
| `violations` | global routing overflow from the router's final congestion table, plus the detailed router's violations (its DRC report, which must agree with its own last count), plus the antenna net violations of the flow's last `check_antennas` |
| `setup_slack_slow_ps`, `hold_slack_slow_ps` | worst setup and hold slack with the slow corner loaded alone (SS NLDM, 0.63 V, 100 °C) |
| `setup_slack_fast_ps`, `hold_slack_fast_ps` | the same at the fast corner (FF NLDM, 0.77 V, 25 °C) |
| `cells` | instances of the routed design other than fill, tap and decap cells |
| `wall_s`, `cpu_s`, `peak_memory_gb` | wall time, CPU seconds of the bench and every process below it, and the largest resident set of any one of them |

Each corner is timed in its own OpenROAD session on `6_final.odb`, with `constraint.sdc` and its
derate, propagated clocks, and the parasitics that the finish stage extracts from the routed
layout with OpenRCX and the platform's `rcx_patterns.rules`. The kit gives that one rule set, so
both corners use the same extracted parasitics. A missing or unreadable report, a failed stage
or a failed STA session makes the bench exit non-zero.

## Results

The figures below are from the routed layout of the third flow run, made from the flow inputs
of commit 2451c53 on 4 cores beside logic simulations on 2 (the first two runs are under Cost),
and timed by the bench of commit 5fd85ac on the OpenRCX parasitics of that layout. `doc/flow_layout.png` shows M2 to M7 of the
same layout (`make flow-image`), 105.5 µm on a side.

| Figure | Value |
|---|---|
| violations (overflow, detailed routing, antennas) | 0 (0, 0, 0) |
| setup slack, slow corner | −115.19 ps, at `tx_d[115]` (see below) |
| hold slack, slow corner | 20.81 ps |
| setup slack, fast corner | 3.51 ps |
| hold slack, fast corner | 7.65 ps |
| cells, without fill, taps and decaps | 52,734 (38,794 after synthesis, 5,355 µm²) |
| standard cell area, utilisation | 6,462 µm², 60% |
| wall time | 4,201 s (70 min) |
| CPU | 13,357 s in the flow's steps, 56 s in the bench's timing |
| peak memory | 13.4 GB, in detailed routing |

At the slow corner four path groups miss: the bytes to the serialiser (`tx_d`, −115 ps), the
RX byte clock (−70 ps at `rx.deserializer.held`), the RX word clock (−68 ps at
`rx.deserializer.word`) and the recovery of the RX reset at the byte registers (−36 ps). The
bytes miss because the serialiser's capture edge comes half a byte clock after the rising ck2 at
the port, less than the logic's clock tree, flop and output buffer need at ss (see the design
failure notes, section on the logic layout flow). The RX misses follow from the two RX trees:
CTS builds each clock's tree alone, `rx_ck500` reached its registers about 140 ps after
`rx_ck2` at the fast corner, and the hold buffers that cover this skew on the paths from the byte
to the word registers (6,859 after the clock trees) cost setup at ss.

| Stage | Wall (s) | CPU (s) | Peak (GB) |
|---|---|---|---|
| synthesis | 156 | 164 | 0.46 |
| floorplan | 51 | 58 | 0.51 |
| placement | 266 | 429 | 0.98 |
| clock trees and repair | 218 | 439 | 1.25 |
| global routing and repair | 622 | 1,646 | 1.64 |
| detailed routing and fill | 2,728 | 10,380 | 13.39 |
| finish and GDS | 160 | 241 | 1.76 |

Global routing used 23% of the routing resources (M2 47%) with no overflow. Its stage spent
202 s in pin access and 257 s in repair against the `tx_d` miss. Detailed routing spent 3.5 min
(13.9 CPU min) in pin access, then 12.8, 13.0 and 10.4 min in its first three iterations, with
14,853, 2,055 and 1,595 violations left after them, and was clean after the sixth (35, 1, 0).

## Cost

| Run | Settings | Outcome |
|---|---|---|
| trial (before this flow) | utilisation 40%, density 0.6, 6 cores, the 500 MHz and 2 GHz clocks unrelated | 38,015 cells, 38 min, 10,045 CPU s, 15.1 GB, detailed routing 25 min |
| 1 | utilisation 50%, density 0.65, 4 cores, RTL before the monitor's register stage | stopped in the clock-tree repair once the register stage was in; synthesis 141 CPU s, placement about 290 CPU s |
| 2 | as 1, register stage, ck500 latency 0 to 100 ps | the clock-tree stage failed (RSZ-0060) after 9,466 hold buffers, 474 CPU s |
| 3 | as 2, latency 50 ps with 50 ps uncertainty, host ports from the tree | the results above: 70 min, 13,357 CPU s, 13.4 GB |

The higher utilisation did not cut the cost. Run 3 routed 52,734 cells against the trial's
38,015, most of the difference being hold buffers, and its detailed router needed six
iterations to clean where the first three carried most of the time. A run at the trial's 40%
with the same constraints was not made, so the two causes are not separated. Detailed routing
was clean at its sixth iteration and its last three took 5 min, so `DETAILED_ROUTE_END_ITERATION`
would save little. Not yet tried: 40% utilisation with these constraints, fewer hold buffers
from matched trees for each die's two clocks, and a smaller routing layer range (M6 carried
2.6% and M7 none).

## Layout fault

`tests/faults/flow_layer_adjustment.patch` raises the layer adjustment in `flow/fastroute.tcl`
from 0.25 to 0.75, the share of each layer's tracks that is kept rather than the share taken
away. The adjustment is set at floorplan, so the flow keeps the main run's synthesis, reruns
floorplan, placement and clock trees, and stops after global routing with its overflow.

On the placement of the second run, without clock trees, a global route at 0.75 ended with
18,106 overflow after its 10 congestion iterations in 60 s (a session of its own, 2 threads).
On a patched copy of the project holding the third run's build, the bench reused synthesis
and reran floorplan, placement and clock trees. The global router then dropped the non-default
rule of one clock net at a time under congestion (GRT-0273) and ran its 10 iterations again
after each, 12 rounds in 896 s, and ended with 36,014 overflow in its final table. The stock
script's incremental route after repair then stopped the stage on GRT-0116, so that bench run
exited 1 after 1,766 s of wall time and 3,347 CPU s (2.3 GB peak), which is a crash and not a
catch. `run.py` now takes a global routing stage whose one error is GRT-0116 as a stop with the
overflow of its final table. That reading gives 36,014 on the fault run's log, but the bench
has not been run on the patched copy since, so the fault is not yet shown to be caught, and it is not in the signoff
configuration. It stands in `signoff/pending`.
