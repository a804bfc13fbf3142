# Controller flow

The controller (`rtl/tamis_ctrl.sv`, top `tamis_ctrl`, with `rtl/tamis_weights.svh`) goes through
the stock OpenROAD flow of the kit (ORFS in `$FLOW_HOME`, platform ihp-sg13g2, sg13g2_stdcell) at
the 16 MHz conversion clock. Nothing of the flow is copied here: `config.mk`, the constraints and
two small Tcl files for tracks and global routing are all that the flow reads from this folder.

You run it with `make flow`, which calls `benches/flow.py`. The bench runs `flow/run.sh` in
`build/flow` (or in `$SIGNOFF_DIR` under `signoff sim`) and prints its figures. `flow/run.sh
FOLDER` alone runs the flow and the final timing without reading any report. Each run empties the
flow's folders in FOLDER first, because the flow's make does not see a change in the included
weight table or in the configuration.

## Settings

| setting | value | reason |
|---|---|---|
| corners | slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C) | the flow repairs both in one session |
| setup and hold margin of the repair | 0.1 ns | |
| derate | 0.95 early, 1.05 late, on cell and net delays, in the SDC | on-chip variation |
| clock uncertainty | 0.2 ns setup, 0.05 ns hold | |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um | Liberty's fanout limit of 8 binds the tree too |
| floorplan | 45 % utilization, density 0.65, one site of padding a side | shortest routing of the variants tried |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the cells' site and row grid |
| global routing reserve | 0.5 on Metal2 to Metal5, 0.7 on Metal2 | fewer detailed routing passes |
| fill cells | sg13g2_fill_1 and sg13g2_fill_2, no decaps | |

Synthesis reads the SystemVerilog with read_slang (SYNTH_HDL_FRONTEND = slang).

The floorplan was chosen from trial runs of the flow up to routing on the controller of commit
30c5a1d, each on one core. Detailed routing took 254 s with padding at 45 % utilization (density
0.6), 289 s with padding at 50 %, and 362 to 459 s without padding at 25 to 50 %. Padding and the
larger reserve on Metal2 cut the router's first count of violations from about 1540 to about 880.

## Constraints

Both edges of `clk` clock registers, so the falling-edge registers have half a period (31.25 ns)
from the rising edge. The budgets at the ports are in `tamis_ctrl.sdc`:

| ports | budget |
|---|---|
| `clk` | 62.5 ns period |
| `q`, `meta` | valid 2 ns before the falling edge that takes them; held 0.3 ns after the falling edge, until the comparator resets |
| analog controls (`smp`, `clkc`, `tdsel`, `swp`, `swn`, `dithp`, `dithn`, `pd`) | settled 5 ns after a falling edge (36.25 ns after the rising edge) |
| every other input (host) | 18.75 ns after the rising edge at the latest, 0 ns at the earliest |
| every other output (host) | 18.75 ns before the next rising edge |

Inputs are driven by sg13g2_buf_4, and each output carries 10 fF. `rst_n` counts as a host
input, so its release is timed (recovery and removal) at both edges. This assumes that the host
releases it in step with `clk`, because the controller has no reset synchronizer.

## Figures

After the flow, `flow/timing.tcl` loads the final database (`6_final.odb`, `6_final.sdc`, and the
flow's extraction `6_final.spef`) with one corner's Liberty at a time, as sign-off does, and
writes `timing_slow.rpt` and `timing_fast.rpt`, the constraints as the timer holds them
(`timing_CORNER.sdc`) and an antenna check.

| figure | from |
|---|---|
| `violations` | the detailed router's last count (or the entries of `5_route_drc.rpt` if more), plus the pins that break the antenna rule on the final database |
| `slack_slow_ns`, `slack_fast_ns` | the worse of the worst setup and hold slack at that corner, recovery and removal included |
| `derate_pct` | the smallest early or late derate on cell and net delays in the written constraints |

The bench fails when the flow or a timing run fails, or when a report is missing or cannot be
read. Its parsers are tested by `tests/test_flow.py`.

## Last run

`signoff sim signoff/tamis.toml flow --corner tt_1v20_27` on commit c57dbdd (routed layout with
the flow's own RC extraction) gave:

| figure | value | limit |
|---|---|---|
| violations | 0 | 0 |
| slack_slow_ns | 0.201 | 0 or more |
| slack_fast_ns | 0.096 | 0 or more |
| derate_pct | 5 | 5 or more |

It took 4 min 11 s with NUM_CORES = 2 on a machine shared with other runs, of which detailed
routing took 2 min 15 s. The design has 4997 instances after synthesis (362 registers) on a die
of 410 by 410 um. The worst slow path is a hold check from `meta` to a plate register
(`plate_n[7]`), with the worst setup check, from `q` to `decisions[0]`, at 0.255 ns. The worst
fast path is the removal check of `rst_n` at a register of the stall count.

## Not covered

- OpenSTA infers no clock-gating check on the AND gate that forms `clkc`, because its output only
  reaches a port. The enable is timed as data to the `clkc` port, and the gate's glitch freedom
  (the enable changes on the falling edge, while `clk` is low) rests on the RTL.
- Both corners use the one extraction that the flow makes with its nominal rules.
- The GDS is not checked with KLayout's DRC deck, and the flow's `make lvs` is not run.
