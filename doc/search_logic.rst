.. ==========================================================================
.. search_logic.rst  Timing of the rate_search logic
.. ==========================================================================

============
Search logic
============

1 Design
========

rate_search sets the threshold DAC code from the rate comparator's output
rate_hi on the 100 Hz clock clk. A full search is a restoring successive
approximation from code 32, followed by 32 refinement steps of one code and
the rounded mean of the refinement codes. A resume loads preset and runs one
refinement step, and track repeats refinement steps so that the code follows
electrode drift. The clock-accurate Python model godrate.search follows the
same timing and makes the golden vectors of the logic's benches.

2 Ports
=======

The ports of the logic are listed in the table below.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 100 Hz bench clock, every register on its rising edge
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - start
     - input
     - Begins the full search (level, taken when idle)
   * - resume
     - input
     - Loads preset and runs one refinement step
   * - track
     - input
     - Repeats refinement steps while high, once done is high
   * - preset[5:0]
     - input
     - Code after reset and for resume, a static strap
   * - rate_hi
     - input
     - Rate comparator output, asynchronous to clk
   * - code[5:0]
     - output
     - Threshold DAC code
   * - busy
     - output
     - High while an operation runs
   * - done
     - output
     - High after an operation has ended

3 Timing
========

Timing is counted in rising edges of clk. E0 is the edge on which an
operation begins, and every step spans the 74 edges after its own E0. The
table below gives the events in order.

.. list-table:: Timing in clock edges
   :header-rows: 1

   * - Event
     - Edges
     - Note
   * - Reset
     - while rst_n is low
     - Clears the state and the rate_hi register; code shows preset while
       busy and done are both low
   * - Lockout
     - 1 to 64 after rst_n rises
     - start and resume are ignored; accepted from edge 65
   * - Begin
     - E0
     - An idle edge with start, else resume, else track with done; busy
       rises, done falls, and the first code is put out (32 for the search,
       preset for resume, the held code for track)
   * - Wait
     - E0 + 1 to E0 + 9
     - The filter settles on the new code
   * - Samples
     - E0 + 10 to E0 + 73
     - The rate_hi register takes the 64 samples
   * - Count
     - E0 + 11 to E0 + 74
     - Each sample enters the window count one edge after it is taken
   * - Decision
     - E0 + 74
     - High when 33 or more of 64 samples are high; the next code is put
       out and the next step begins on the same edge
   * - End of a search
     - E0 + 2812
     - 38 steps; the rounded mean code is put out, busy falls, done rises
   * - End of resume or track
     - E0 + 74
     - One step; busy falls and done rises
   * - Next tracking step
     - E0 + 75
     - Begins on the edge after the end while track is high

The 32nd refinement code enters the mean but is never put out. Start,
resume and track are ignored while busy is high.

rate_hi is registered once before the window count. It is asynchronous to
clk and reaches the 7-bit count through an adder, so an edge inside the
setup window could otherwise leave the count half updated. The register
moves the samples one edge earlier against the decision, so the wait is
nine edges, 90 ms or about four and a half filter time constants.

4 Verification
==============

The self-checking Icarus bench logic/tb/rate_search_tb.sv runs the logic on a
noisy channel model beside a reference of this timing, and its cases
include the window's first and last sampling edges and a rate_hi change
1 ns either side of each (case rate_hi_across_edge). The reset bench
logic/tb/rate_search_reset_tb.sv fails on any unknown output. Both are
sign-off benches (logic_bench and logic_reset). The planted fault
tests/faults/majority_at_32.patch, a decision that is high on 32 of 64
samples, leaves three of the bench's cases failing.

5 Flow
======

flow/run_flow.sh (``make logic-flow``) takes the logic through the kit's
stock OpenROAD-flow-scripts flow for ihp-sg13g2 and times the routed
netlist with OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners, one at a time, with cell delays derated by 5%. The clock
is constrained at 100 ns rather than the product's 10 ms, so that setup
slack means something: the slow corner's longest register path is 4.78 ns.
Inputs may change on the clock edge (minimum input delay 0), and rst_n is
a false path, because the first edge after its release changes only
lock_q[0] and the rate_hi register. The table below gives the figures of
the command bench logic_flow (``signoff sim``, 2026-12-25).

.. list-table:: Routed logic
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow and fast corner
     - 58.616 ns and 59.311 ns
   * - Worst hold slack, slow and fast corner
     - 0.385 ns and 0.133 ns
   * - Routing violations
     - 0
   * - Die and cell area
     - 21,811 um2 and 7,332 um2
   * - Cells
     - 556, of them 49 flip-flops
   * - Flow time on one thread
     - 181 CPU s
