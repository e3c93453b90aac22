.. ===========================================================================
.. draft_model.rst  Verilog-A model of the channel and its bench
.. ===========================================================================

=====================
godrate channel model
=====================

1. Model
========

The channel's Verilog-A model replaces the detection comparator, the pulse
former, both rate filters and the rate comparator with one continuous-time
module each. OpenVAF compiles the modules (``make model``, output in
build/model/), and ngspice loads them with ``pre_osdi`` in the decks that
use them, so the configuration's [spice] section is unchanged. No module
uses cross, timer, transition, idtmod or absdelay, which OpenVAF compiles
but evaluates wrongly. The bias cell and the threshold DAC have no model:
the model blocks take no bias current, and the threshold comes from a bench
source, as in the linearity bench.

1.1 Blocks and equations
------------------------

The table below lists the modules, their ports and their equations. Every
state is a voltage on an internal node of unit capacitance.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Module (file)
     - Ports
     - Equation
   * - detect_comparator_model (model/detect_comparator.va)
     - vdd, vss, vin, vth, det
     - det follows vdd (out_lo + (out_hi - out_lo) (1 + tanh(gain (vth - vin + vos))) / 2)
       through a first-order lag of tau
   * - pulse_former_model (model/pulse_former.va)
     - vdd, vss, vmid, det, vpulse, pulse
     - A rising edge of det (det less its copy delayed by t_edge) sets a
       latch q, whose next state is (1 + tanh(sharpness (q - 1/2 + set -
       trip))) / 2 with a time constant t_latch. While q is set a ramp rises
       by 1 in width; the trip, a smooth step at 1, clears the latch, and
       the ramp resets once q is below 1/4. vpulse = vmid + idle + amplitude
       x held, where held is a smooth step of q at 1/2; pulse = vdd x held.
   * - rate_filter_model (model/rate_filter.va)
     - vmid, vin, vrate
     - dvrate/dt = gm_c vlin tanh(e / vlin), with the pair difference
       e = vos + gain_dc (vin - vmid) - (vrate - vmid)
   * - rate_comparator_model (model/rate_comparator.va)
     - vdd, vss, vrate, vtarget, rate_hi
     - rate_hi follows vdd (out_lo + (out_hi - out_lo) (1 + tanh(gain (vrate - vtarget - trip))) / 2)
       through a first-order lag of tau

Settled, the filter follows vin with gain_dc and sits vos above vmid at
vin = vmid. Its zero-rate level is therefore vmid + vos + gain_dc x idle,
and its small-signal time constant is 1 / gm_c. The replica is a second
instance of rate_filter_model on vtarget.

1.2 Fitted parameters
---------------------

Every parameter in the table below is fitted at each corner from that
corner's block runs (section 2), inside the bench that uses the model.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 54

   * - Block
     - Parameter
     - Unit
     - Meaning and source
   * - detect_comparator
     - vos
     - V
     - Trip of vin above vth, DC sweep
   * -
     - gain
     - 1/V
     - Argument slope of the tanh, from the 25% to 75% span of the DC sweep
   * -
     - out_lo, out_hi
     - share of vdd
     - Output levels at the ends of the DC sweep
   * -
     - tau
     - s
     - Output lag, the delay from vin at its trip to det at half the supply
       in the pulse run, over ln 2
   * - pulse_former
     - width
     - s
     - Width of the pulse signal at half the supply, pulse run
   * -
     - amplitude
     - V
     - Area of vpulse above its idle level over the width, so that
       amplitude x width keeps the area
   * -
     - idle
     - V
     - vpulse above vmid before the spike
   * - rate_filter
     - gm_c
     - 1/s
     - Gm/C, the rate of the trajectory fit to the 40 mV step's error from
       85% to 5% of the step (section 2.2)
   * -
     - gain_dc
     - V/V
     - Settled output change over input change across the step
   * -
     - vos
     - V
     - Settled output above vmid at vin = vmid, from the level before the step
   * -
     - vlin
     - V
     - Compression voltage at which the model passes one pulse with the
       output integral of the transistors (section 2.2)
   * - rate_comparator
     - trip
     - V
     - Trip of vrate above vtarget, rising DC sweep
   * -
     - gain, out_lo, out_hi
     - 1/V, share of vdd
     - As for the detection comparator
   * -
     - tau
     - s
     - Output lag, the delay from a 2 mV input step through the trip to
       rate_hi at half the supply, over ln 2

1.3 Fixed constants
-------------------

The pulse former's latch and ramp need four constants that shape the
model's edges and are not circuit properties. They are the same at every
corner and sit in the module's parameter defaults, as the table below
gives.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Role
   * - t_latch
     - 1 us
     - Time constant of the latch and of the ramp reset
   * - t_edge
     - 10 us
     - Memory of the edge detector on det
   * - sharpness
     - 4
     - Loop gain of the latch, above 2 so that it has two stable states
   * - smooth
     - 0.001
     - Width of the det, latch and trip steps, as a share of their swing

2. Fitting method
=================

godrate/model_fit.py runs the block decks of benches/model/ through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so every block is simulated as the
corner's bench sees it, with the rate filter from its extraction. It runs
at most two ngspice processes at once, each on one thread. The table below
gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Run
     - Circuit and stimulus
     - Parameters
   * - fit_detect (coarse, fine)
     - Bias and detection comparator, vth at vmid - 48 mV through 1 MOhm,
       vin swept through 20 kOhm: 0.2 mV steps over +-30 mV, then 1000
       steps over five 25%-to-75% spans of the coarse fit each side
     - detect_comparator vos, gain, out_lo, out_hi
   * - fit_rate (coarse, fine)
     - Bias and rate comparator, both inputs from sources, the difference
       swept as for the detection comparator
     - rate_comparator trip, gain, out_lo, out_hi
   * - fit_rate_step
     - As fit_rate, the difference stepped from 1 mV below the coarse trip
       to 1 mV above it at 0.5 ms, 5.5 ms run
     - rate_comparator tau
   * - fit_filter
     - Bias, rate filter loaded by the rate comparator, input through
       360 kOhm, servo pre-charge released at 120 ms, 40 mV step at 250 ms,
       levels over 199 to 249 ms and 420 to 470 ms (both must agree within
       40 uV between window halves)
     - rate_filter gm_c, gain_dc, vos
   * - fit_pulse
     - Detection comparator, pulse former, rate filter, replica and rate
       comparator wired as in the linearity bench; one spike of the 100/s
       template at 255 ms, 155 ms after the servo lets go; run to 370 ms
     - detect_comparator tau; pulse_former width, amplitude, idle;
       rate_filter vlin

2.1 Comparators
---------------

A comparator that jumps within one step of the fine sweep, as the rate
comparator does at every corner, gets the gain of a transition one step
wide (about 5.5e5 /V); its DC transfer then reads as a jump, because the
comparator regenerates. The detection comparator is resolved, with a
25%-to-75% span near 12 uV.

2.2 Filter compression
----------------------

The 40 mV step shows no static compression from 85% to 5% of its swing:
the trajectory fit of sinh(y / vlin) = sinh(y0 / vlin) exp(-gm_c t) puts
vlin at its 10 V bound at typical. The first millisecond after the step is
different. vrate jumps by 3.1 mV within 50 us of the step, falls back to
0.63 mV at 0.5 ms, and at 1 ms has risen by 1.46 mV against 2.16 mV for
the first-order response. It then approaches the first-order response from
below without overshoot (fit_filter run at typical), so the charge that
the first millisecond misses is lost. A 1 ms pulse
therefore passes only 93.3% of its area to the filter's mean at typical
(93.8% at slow_cold, 96.5% at fast_hot), against a gain_dc of 1.0015. The fit takes this loss from the pulse run: the
integral of vrate above its settled level after the pulse, with the tail
beyond the run's end added as the last deviation over gm_c, divided by the
pulse area, is the pulse's charge gain. vlin is then the value at which
the model filter, driven by a pulse of the fitted amplitude and width,
gives the same charge gain (RK4 through the pulse, and the tail's integral
from its closed-form trajectory). The model thus carries the loss as a static compression of
the pair, which is right for 1 ms pulses of 40 mV and is not a property of
the step response.

3. Model bench
==============

The command bench ``model`` (benches/model.py, cell bias,
detect_comparator, pulse_former, rate_filter and rate_comparator) fits the
model at the corner and then runs the channel from detection to rate
comparator twice on the model and twice on transistors, in
benches/model/channel.sp with the threshold from a bench source at
vmid - 48 mV through 1 MOhm and the spikes through 20 kOhm, as in the
linearity bench. The table below gives the runs; each pair runs at once.

.. list-table::
   :header-rows: 1

   * - Run
     - Stimulus
     - Window
   * - zero rate
     - No spikes; servo holds vrate on vmid until 80 to 100 ms; 0.30 s
     - 0.20 to 0.30 s
   * - 100/s
     - Periodic 100/s template (tests/cases/periodic_100.spice) from
       0.10 s; servo holds vrate on vtarget until 80 to 100 ms; 0.35 s
     - 0.25 to 0.35 s, ten whole periods

On transistors the servo drives the filters' capacitor nodes, as in the
linearity bench. The model filter's output is its own state, so its runs
start vrate and vtref on their servo levels with .ic. Every window's level
is its mean, and its two halves must agree within 40 uV; the 100/s window
must hold exactly ten pulses. The bench prints each fitted parameter as
``block_parameter = value``, each run's level, drift and CPU time, and

   error_pct = 100 x |model level - transistor level| / transistor level,

where each level is the 100/s mean less the zero-rate mean of the same
kind. Any failed run, unsettled window or wrong pulse count ends the bench
with a non-zero exit before error_pct is printed.

4. Fitted parameters
====================

The table below gives the parameters that the bench fitted at each corner
in the runs of section 5 (``signoff sim signoff/godrate.toml model
--corner CORNER`` on 2026-12-25, extracted rate filter, other cells
schematic).

.. list-table::
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - detect_comparator vos, mV
     - 5.174
     - 3.086
     - 7.369
   * - detect_comparator gain, 1/V
     - 9.03e4
     - 1.69e5
     - 4.34e4
   * - detect_comparator tau, us
     - 1.085
     - 1.051
     - 1.126
   * - pulse_former width, ms
     - 1.0092
     - 1.1104
     - 0.8865
   * - pulse_former amplitude, mV
     - 39.842
     - 39.832
     - 39.784
   * - pulse_former idle, uV
     - -0.47
     - -1.28
     - -0.86
   * - pulse area, uVs
     - 40.21
     - 44.23
     - 35.27
   * - rate_filter gm_c, 1/s
     - 55.31
     - 56.66
     - 52.98
   * - rate_filter gain_dc
     - 1.0015
     - 1.0009
     - 1.0052
   * - rate_filter vos, mV
     - 0.861
     - 1.194
     - 0.162
   * - rate_filter vlin, mV
     - 80.9
     - 84.5
     - 108.6
   * - pulse charge gain
     - 0.9327
     - 0.9382
     - 0.9648
   * - rate_comparator trip, uV
     - -93
     - -89
     - -65
   * - rate_comparator tau, us
     - 712.9
     - 983.5
     - 372.7
   * - step trajectory vlin (not used), mV
     - 10000 (bound)
     - 306
     - 157

Both comparators swing within 0.04% of the rails at every corner.

5. Agreement
============

The table below gives the model against the transistors at each corner,
with the bench's CPU time (block fits, both transistor runs and both model
runs, the sum of the bench's fit_cpu_s, transistor_cpu_s and model_cpu_s).
Every row of the table is met within the specification's 5%. The model's
figures come from the model, the transistors' from the schematic cells
with the extracted rate filter and replica.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors above zero rate, uV
     - Model above zero rate, uV
     - error_pct
     - CPU, min
   * - typical
     - 3817.4
     - 3808.5
     - 0.233
     - 8.0
   * - slow_cold
     - 4165.6
     - 4213.7
     - 1.153
     - 10.0
   * - fast_hot
     - 3384.0
     - 3431.1
     - 1.395
     - 7.2

The transistor runs take almost all of the time (377 CPU s at typical for
both, 0.65 s of channel), the block fits 101 s and the model runs 1.4 s.
The bench adds about 27 CPU minutes to a CI run at the three corners.

6. Design failures
==================

6.1 Pulse filter loss not in the step response
----------------------------------------------

The first fit took vlin from the 40 mV step's trajectory, which is linear,
so the model passed the pulse's whole area: 4006 uV above zero rate at
typical against 3817 uV on transistors, 4.9% high (5.6% once the pulse
width was corrected, section 6.2). The cause is the filter's response in
the first millisecond after a large input step (section 2.2), which a
first-order model cannot hold. The fix takes vlin from the filter's
integral response to one transistor pulse, which brought the typical
error to 0.23%. A second-order filter model with a slewing inner node
would carry the loss for any pulse shape and is the better form for the
search bench.

6.2 Model pulse 0.55% short
---------------------------

With the latch and trip steps 1% of their swing wide, the latch cleared
before the ramp reached 1, and the model's pulse was 1.0037 ms against a
fitted width of 1.0092 ms. Narrowing the steps to 0.1% brought it to
1.0097 ms (0.05% long).

6.3 Ramp stalled by the latch's soft states
-------------------------------------------

With the latch's own output driving the ramp, the latch's high state of
0.98 (sharpness 4) left 2% of the reset term active, and the ramp would
have settled near 0.05 without reaching its trip. The ramp and the output
now take clean steps of the latch state (held at 1/2, reset below 1/4), so
the reset is off while the latch is high and the trip cannot vanish before
the latch has decided.

6.4 Pulse at power-up
---------------------

With vdd and det both at 0 V, det sat at half the supply, so the edge
detector saw half an edge at time zero. The det threshold is half the
supply with a floor of 0.25 V, and the comparators' outputs are shares of
the supply, so det starts low.

6.5 Detection lag measured from the wrong trip
----------------------------------------------

The detection comparator trips 5.2 mV above vth at typical, so det rose
before vin crossed vth and the lag read no crossing. The lag is measured
from vin at vth + vos.

6.6 Repeated time points in wrdata
----------------------------------

The first transistor run at 100/s wrote two rows with the same time at
the ten digits of the configuration's numdgt, and the level reader
rejected the record after 7 minutes of simulation. Every deck of the model
bench sets numdgt to 15, as the linearity bench does.

7. Open items
=============

* The search and last_step benches do not use the model yet.
* The model has no fault of its own (fault_model in signoff/pending).
* The rate comparator's trip is the rising one of a regenerative
  comparator, and its lag is read for a rising output only; the search
  bench may need the falling trip and delay from a block run.
* The filter's loss is carried as a static compression fitted at 40 mV
  and 1 ms pulses (section 6.1).
