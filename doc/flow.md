# Search logic flow

The offset search (cromag_search) is a small block of 25 registers that runs
on the 100 kHz search clock. It goes through the stock OpenROAD-flow-scripts
flow for ihp-sg13g2 from flow/config.mk, and OpenSTA then times the routed
netlist with the flow's own extraction, once at the slow Liberty
(sg13g2_stdcell_slow_1p08V_125C) and once at the fast one
(sg13g2_stdcell_fast_1p32V_m40C). `make flow` and the flow bench of
signoff/cromag.toml both run flow/flow.py, which prints the five figures that
the specification's flow rows judge at tt.

## Clocking

The comparator decides on the rising edge of clk. The search samples cmp and
moves the codes on the falling edge, so every register but one is clocked on
the falling edge. The exception is decided, which is clocked on the rising
edge and tells the falling-edge logic that a new decision has been taken. The
paths between decided and the rest have half a period (5 us). The flow builds
one tree for both edges and puts an inverter in front of each falling-edge
register's clock pin.

## Port budgets

Every budget counts from the rising edge of clk at its port, and every port
is driven by an sg13g2_buf_2. Each output drives 20 fF.

| port | direction | min | max | reason |
|---|---|---|---|---|
| cmp | in | 1 ns | 100 ns | the SR latch after the comparator settles a few ns after the rising edge, and a slow regeneration near the null gets room |
| rst_n, start | in | 1 ns | 1 us | the chip's controller launches them on the rising edge, so start has settled at the falling edge |
| code_p, code_n, done | out | hold 50 ns | 2 us before the edge | the DACs and the outputs need about 1 us to settle before the comparator decides, and the codes hold while the latch resolves |

The controller must therefore change rst_n and start between 1 ns and 1 us
after the rising edge. The removal check of decided relies on that 1 ns. The
SDC adds 0.1 ns of clock uncertainty and a 5% derate (0.95 early, 1.05 late)
on cell and net delays, which the flow's repair sees too.

## Configuration

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog (typedef enum, always_ff), read by read_slang in Yosys |
| CORNERS | slow fast | the stock flow repairs one corner unless it has both Liberty sets |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims above zero at both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.65 | a 124 um square die, which leaves room for the platform's power rings |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 holds on the clock tree too |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | global routing keeps room for the detailed router |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| PRE_DETAIL_ROUTE_TCL | flow/fill.tcl | the fill goes in before detailed routing, so the router's final check covers it |

The port budgets are fixed delays from the clock edge at the port and do not
follow the tree. Every budget is microseconds wide against a tree latency
below 0.4 ns, so the SDC is read once and not again after clock tree
synthesis.

## Figures

The violation count is the detailed router's last count in its log, and it
must agree with the markers in its final DRC report. Each slack is the worst
over every path group of OpenSTA's report, with recovery and removal checks
counted as setup and hold. The STA session fails if any driven net lacks
parasitics or if check_setup finds an unclocked register or an unconstrained
endpoint.

From `signoff sim signoff/cromag.toml flow --corner tt` on commit d6aa0e8 (the flow bench of the CI run of commit 7ee2aca gave the same five figures):

| figure | limit | value |
|---|---|---|
| route_violations | at most 0 | 0 |
| setup_slow_ns | at least 0 | 2998.980 |
| hold_slow_ns | at least 0 | 0.381 |
| setup_fast_ns | at least 0 | 2999.518 |
| hold_fast_ns | at least 0 | 0.101 |

The worst setup paths are the codes against their 2 us budget. The worst
hold path is code_n[6] into itself at the fast corner. The design has 180
cells (2,680 um2) after the flow, among them 5 clock buffers, 24 clock inverters
in front of the falling-edge registers, 3 dummy loads on the tree and 2 hold
buffers.

That bench run took 76 s of wall time and 81 s of CPU time (65 s user, 16 s
system) on this 8-core machine, as flow/flow.py printed it. signoff sets
OMP_NUM_THREADS to 1, so nproc gives one core to the flow. The flow has not
been run with eight threads.

The extraction is the flow's single OpenRCX corner, used at both Liberty
corners. The layout's DRC and LVS are not run, because the flow's
`make lvs` fails as installed and no row asks for them.
