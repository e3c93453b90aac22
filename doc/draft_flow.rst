.. ==========================================================================
.. draft_flow.rst  Search logic through the stock OpenROAD flow
.. ==========================================================================

=================================
Search logic: OpenROAD flow notes
=================================

1. Flow
=======

flow/run_flow.sh takes logic/rate_search.sv through the stock
OpenROAD-flow-scripts flow for ihp-sg13g2 (synthesis with the slang
front end, floorplan, placement, clock tree, global and detailed routing,
fill and final report) in build/flow. It then times the routed netlist
with OpenSTA, the extracted SPEF of the final report and the SDC
flow/constraint.sdc, once with the kit's slow Liberty (1.08 V, 125 C) and
once with its fast Liberty (1.32 V, -40 C), each in its own session, with
cell delays derated by 5% (late 1.05, early 0.95). Its last lines are
``slack_ns``, the worst of setup and hold over both corners, and
``violations``, the detailed router's final violation count. A missing
report, a tool that stops, an OpenSTA error, a slack that is no timed path,
or a net without parasitics other than the clock tree's dummy loads makes
it exit non-zero before it prints any figure. The tools run on one thread
unless FLOW_THREADS says otherwise. ``make logic-flow`` runs it, and the
command bench logic_flow of signoff/godrate.toml serves the rows
logic_slack and logic_route.

2. Settings
===========

The table below gives each setting that departs from the platform's
defaults, with its reason.

.. list-table:: Flow settings
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - The RTL is SystemVerilog (typedef enum, always_comb, casts); Yosys
       has read_slang built in
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 55%, 0.70
     - 30% less die than 35% and 0.60, still routed clean in four
       iterations; the stock power ring's 17.5 um margin takes the rest
   * - PLACE_PINS_ARGS
     - -exclude left:* -exclude right:*
     - Pins on the top and bottom edges only (section 5.1)
   * - CORNERS
     - slow fast
     - The flow repairs at both corners that sign-off times, not at
       typical alone
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - Hold repaired with margin for the extracted routing
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree's leaves; the
       root needs a buffer distance
   * - MAKE_TRACKS
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - The platform's tracks miss the cells' site and pin grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - Holds back 30% of each layer in global routing (stock 0.05), so
       that detailed routing meets fewer conflicts; with the tracks above,
       routing took a third of the time (signoff's closing notes,
       ihp-sg13g2)
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - No decap cells in the fill placed after detailed routing

The stock ``make lvs`` fails as installed and is not used; the logic is
judged by its benches, the reset test and these two rows.

3. Constraints
==============

The table below gives the constraints of flow/constraint.sdc and their
reasons. Units are ns and pF.

.. list-table:: Constraints
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - Clock clk
     - 100 ns period
     - At the product's 10 ms every setup slack reads about 10 ms and
       shows nothing. At 100 ns the slow corner's longest register path,
       4.78 ns with the derate, fits twenty times over: the logic would
       close with the product's clock a million times faster than it is
   * - Clock uncertainty
     - 0.2 setup, 0.05 hold
     - Jitter of a clock source not drawn yet
   * - Inputs start, resume, track, preset, rate_hi
     - 20 ns max, 0 min
     - Sources not drawn yet: an input may change on the clock edge
       itself, so every input path gets a hold check against the tree's
       latency. rate_hi is asynchronous and is timed alike, which bounds
       its wire to the register that samples it
   * - rst_n
     - port delays, then false path
     - The first edge after the release changes only lock_q[0] and the
       rate_hi register, so a release across that edge moves the 64-clock
       lockout by one clock at most
   * - Outputs code, busy, done
     - 20 ns max, 0 min, 10 fF
     - The DAC decoder's and the control's inputs
   * - Input drive
     - sg13g2_buf_4
     - The channel's own cells
   * - Timing derate
     - cell delays 1.05 late, 0.95 early
     - The specification's 5% derate, in the SDC so that the flow repairs
       against it, and set again by the timing script

4. Results
==========

The table below gives the figures of the run that stands: ``signoff sim
signoff/godrate.toml logic_flow`` at commit bed4908 on 2026-12-25, on one
thread, with other jobs on the machine. Slack is OpenSTA's on the routed
netlist and the flow's extracted SPEF, one corner loaded at a time.

.. list-table:: Flow results
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C)
     - Fast (1.32 V, -40 C)
   * - Setup slack
     - 58.616 ns
     - 59.311 ns
   * - Hold slack
     - 0.385 ns
     - 0.133 ns
   * - Shortest period (register paths, with the derate)
     - 4.78 ns
     - 2.10 ns
   * - Clock latency, skew
     - 0.40 to 0.45 ns, 0.05 ns
     - 0.17 to 0.19 ns, 0.02 ns

The worst setup paths run from preset to code through the output
multiplexer, between the two 20 ns port budgets; the worst hold path is
the same feedthrough at the fast corner. The table below gives the figures
of the layout.

.. list-table:: Layout and run time
   :header-rows: 1

   * - Figure
     - Value
   * - slack_ns (row logic_slack, at least 0)
     - 0.1334 ns, met
   * - violations (row logic_route, at most 0)
     - 0, met (222, 72 and 59 after the first three iterations)
   * - Die
     - 147.7 um x 147.7 um, 21,811 um2
   * - Cell area
     - 7,332 um2 (2,400 of it in 49 flip-flops)
   * - Cells
     - 556: 49 flip-flops, 430 logic cells, 61 repair buffers (14 of them
       hold delays, ten right after input ports), 9 clock buffers and 7
       clock-tree loads
   * - Flow run time
     - 196 s wall, 181 CPU s (detailed routing 108 s)

The runs repeat. Three runs at 35% utilisation and 0.60 density, after
the fix of section 5.1, gave the same figures (slack 0.099 ns, no
violation, 31,066 um2 of die), one of them with an empty HOME and
FLOW_HOME unset; two runs of the final settings did too.

5. Failures met
===============

5.1 Routing violation beside the east edge
------------------------------------------

The first run (35% utilisation, pins on all four edges) ended detailed
routing with one Metal3 spacing violation between clk and VDD at the
die's east edge, still there at the eleventh iteration, where the run
was stopped. The pin placer had put clk on
Metal3 at y = 38.22 um, 0.42 um above a row boundary, where the via stack
from the Metal1 followpin up to the TopMetal power ring lands on Metal3.

Fix: PLACE_PINS_ARGS keeps every pin off the left and right edges. On the
top and bottom edges the pins are on Metal2 and cross no followpin's via
stack; the next run routed clean in four iterations.

5.2 Clock-tree loads without parasitics
---------------------------------------

OpenSTA reported seven unannotated drivers after reading the SPEF: the
clock tree synthesiser's dummy loads clkload0 to clkload6, whose outputs
drive no net and so have nothing to extract.

Fix: the timing script accepts unannotated drivers only where they are
these loads' outputs, and stops on any other.

5.3 Reset port without a delay
------------------------------

The flow's floorplan check reported one input port without an input delay,
rst_n, which had only its false path.

Fix: rst_n gets the ports' delays before its false path, and the timing
script runs check_setup with every check; it reports nothing.

6. Logic fault
==============

tests/faults/majority_at_32.patch makes every window decide high on 32
high samples of 64 (total >= MAJORITY) instead of 33 or more. The
self-checking bench catches it with no new case: applied to a copy, ``bash
logic/run_tb.sh rate_search_tb failures`` ends with ``failures = 3``
(window_wait_and_32 gives code 21 against 19, rate_hi_across_edge misses
two of its four windows, and 2,372 clocks differ from the reference),
against ``failures = 0`` on the real logic. The [[fault]] entry names
spec:logic_bench.
