# godrate

godrate is transistor-level IP for one channel of an implantable neural
recording chip on IHP SG13G2, with sg13_lv devices only, from 1.08 to 1.32 V
and 0 to 70 C. It sets its own spike-detection threshold so that the
detected spike rate meets a programmed target of 100 spikes/s, within a few
microwatts. The detection comparator fires a 1 ms, 40 mV one-shot on every
detection, a unity-feedback Gm-C filter with 1:20 output current division
averages the pulse train, and a rate comparator tells the search logic
whether the rate is above target. The logic moves the 6-bit threshold DAC
by binary search and then by single-code refinement steps.

## 1 Block diagram

```
                 vth                      vpulse              vrate
 vin ─►[detect_comparator]─det─►[pulse_former]─►[rate_filter]─►[rate_comparator]─rate_hi─►[rate_search]
              ▲                    ▲     ▲                           ▲                         │
              │                  vmid   vref                       vtref                  code[5:0]
              │                          vtarget ─►[rate_filter (replica)]─┘                   │
              └──────────────[threshold_dac]◄──────────────────────────────────────────────────┘
 ibias ─►[bias]─► ib_det  ib_pf  ib_ramp  ib_ota  ib_otr  ib_rc
```

The replica filter carries the same gate current and systematic offset as
the rate filter, so the rate comparator compares like with like
(doc/design_notes.rst, section 1.1).

## 2 Results

The table below gives every row of the specification, and the project's
own rows, with its figure. Each figure comes from the CI rehearsal of
commit 0c0134f on 2026-12-26 (a clean clone, an empty HOME, `.ci/run`),
which ran `signoff run` on both configurations. The transistor rows
simulate the drawn filter's extraction (capacitance only) for the rate
filter and its replica, and the other cells' schematics; model_agreement
compares the Verilog-A model, fitted from block runs at each corner, with
those transistors. Rows marked open stand in signoff/pending with their
reasons; doc/design_notes.rst, sections 2 and 3, gives their analysis.

| Row | Limit | typical | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|
| channel_rate_typical | 90 to 110 Hz | 95.34 | | | extracted filter | met |
| channel_rate | 80 to 120 Hz | 95.34 | 103.78 | 84.81 | extracted filter | met |
| supply_current | at most 6 uA | 2.386 | | | extracted filter | met |
| pulse_area_typical | 39.6 to 40.4 uVs | 40.22 | | | schematic, extracted filter as load | met |
| pulse_area | 34.4 to 45.5 uVs | 40.22 | 44.24 | 35.25 | schematic, extracted filter as load | met |
| pulse_area_samples (project) | 34.4 to 45.5 uVs, every one of 30 samples | 38.75 to 41.53 | | | schematic, extracted filter as load | met |
| filter_tau | 12 to 30 ms | 17.85 | 17.56 | 18.78 | extracted filter | met |
| filter_tau_samples (project) | 12 to 30 ms, every one of 30 samples | 15.38 to 21.68 | | | extracted filter | met |
| pair_centroid (project) | at most 0.1 um | 0.000 | | | drawn GDS | met |
| filter_stability | at least 60 deg | 86.07 | 86.25 | 84.94 | extracted filter | met |
| turn_buffer_stability (project) | at least 60 deg | 83.91 | 84.22 | 84.04 | extracted filter | met |
| reset_follower_stability (project) | at least 60 deg | 73.00 | 72.74 | 74.02 | schematic | met |
| startup | at most 500 ms | 179.0 | 241.6 | 197.4 | extracted filter | met |
| linearity | at most 4% | 0.396 | 0.500 | 0.210 | extracted filter | met |
| rate_offset | sigma at most 0.4 mV, judged at typical | 0.331 (30 samples) | | | extracted filter | met |
| rate_offset_corners (project) | sigma at most 0.4 mV, judged at slow_cold and fast_hot | | 0.335 (30 samples) | 0.361 (30 samples) | extracted filter | met |
| rate_path_offset_fast_hot (project) | sigma at most 0.4 mV, 1300 samples at fast_hot | | | 0.4026 (1300 samples; `signoff sim`, 2026-12-27) | schematic filter, DC bench | open |
| detect_offset | sigma at most 5 mV | 2.35 (30 samples) | | | schematic | met |
| dac_inl | at most 0.5 LSB | 0.043 (worst of 30) | | | schematic | met |
| dac_dnl | at most 0.5 LSB | 0.049 (worst of 30) | | | schematic | met |
| dac_monotonic | 0 reversals | 0 (30 samples) | | | schematic | met |
| model_agreement | at most 5% | 1.72 | 0.98 | 2.36 | model against extracted filter | met |
| last_step | at most 1 code | 0 | 2 | 0 | extracted filter; centre code from the ideal-block search | open |
| search_rate | 75 to 125 Hz | no search bench | | | | open |
| logic_bench | 0 failures | 0 | | | RTL, Icarus | met |
| logic_reset | 0 unknown outputs | 0 | | | RTL, Icarus | met |
| logic_slack | at least 0 ns | 0.133 (worst of setup and hold at the slow and fast Liberty corners, 5% derate) | | | routed logic | met |
| logic_route | 0 violations | 0 | | | routed logic | met |
| output_noise (stretch) | at most 100 uV | 31.45 | no value | 35.52 | extracted filter | gates nothing; slow_cold in signoff/pending |
| calibration (stretch) | 85 to 115 Hz | no search bench | | | | not run |

At slow_cold the last-step run from preset 26 ends at code 25, two codes
from the centre 27 that the ideal-block search gives; the last-step bench
does not run the model's search yet (doc/design_notes.rst, section 12.8).
The range crossings are tabled in doc/design_notes.rst, section 9.
The noise bench gives no value at slow_cold on this drawing (a stretch
row; it stands in signoff/pending). rate_path_offset_fast_hot stands in
signoff/pending as unmet with its best figure after three failed attempts
(doc/design_notes.rst, section 1.21).

The drawn rate filter (signoff/rate_filter.toml, same commit) has no DRC
error, matches its schematic in LVS and covers 90,731 um2 (706.6 um x
128.4 um), with tied poly stripes in place of end dummies and the
capacitors over the device rows; every matched group's gate centroids
coincide (pair_centroid 0.000 um). Its two planted layout faults are
caught: crossed pair gates by LVS, and two pair rows swapped by
pair_centroid. That run ends SIGNOFF PASS. In the channel configuration's
run of the same rehearsal its planted circuit fault (the tail mirror's
ratio doubled) was caught by filter_tau and its logic fault (a decision
taken on 32 of 64 samples) by logic_bench, and the run ended SIGNOFF OPEN (its failures, last_step at slow_cold and the
unbuilt search_rate, stand in signoff/pending).
Only SIGNOFF PASS is signed off.

That rehearsal took 77.0 minutes of wall time and 592.9 CPU minutes on
8 cores, as `.ci/run` prints them (CPU time of every process it waited
for), against a budget of 240 CPU minutes and 45 minutes; the miss stands
in signoff/pending. Spikes simulated on transistors set the time: the six
last-step runs (about 73 detected spikes each) took 37 to 48 CPU minutes each
and hold about half of it. The threshold DAC's 3-bit pass tree with its
binary string shift and the pulse former's set-reset latch halved the CPU
time of a channel deck against the former 6-bit tree and kit flip-flop
(doc/design_notes.rst, sections 1.20 and 6.9). The row
rate_path_offset_fast_hot, added after that rehearsal, draws 1300 DC
samples and adds about 81 CPU minutes (a `signoff sim` run of 2026-12-27);
no rehearsal of the present commit has timed it.

## 3 Commands

On a fresh machine, from the repository's root:

| Purpose | Command |
|---|---|
| Build everything and run the whole channel on transistors at the typical corner | `make channel` |
| Pass the tests (installs numpy and pytest first) | `make test` |

`.ci/run` installs what the project uses (make, patch and time from Debian,
numpy and pytest with pip), checks that the tools above are present,
builds the netlists
from the xschem cells, the drawn filter's GDS with Magic, the Verilator
library of the search logic, the recordings in tests/cases/ and the
Verilog-A model with OpenVAF (`make model`), runs
`make test`, runs `signoff run` on every configuration in signoff/ at
once (each one's output is printed whole when it ends), and prints
signoff/pending and its own wall time and CPU minutes. Longer runs
are make targets: `make crossings` (the shortest benches at the range
crossings, doc/design_notes.rst section 9), `make study` (the
ideal-block search study), `make layout-png` and `make logic-flow` (the
search logic through the kit's stock OpenROAD flow, doc/search_logic.rst
section 5).

## 4 Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with
d_cosim, xschem, Magic, KLayout (its Python module, for the layout plot
and the centroid check),
Verilator, Icarus Verilog, Yosys, OpenVAF, OpenROAD-flow-scripts under
`$FLOW_HOME` (default /opt/orfs/flow) with the OpenROAD, OpenSTA and Yosys
that it installs beside itself, GNU time, and `signoff`, the project's
sign-off tool. Only a last line of `SIGNOFF PASS` from signoff is
signed off; `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which holds every row, cell and fault not built or not met
yet.

## 5 Layout of the repository

| Folder | Content |
|---|---|
| cells/ | The six analog leaf cells, xschem schematics and symbols |
| layout/ | The rate filter core's Magic script and the layout plot's generator |
| spice/ | The channel, a SPICE subcircuit above the cells |
| logic/ | The search logic in SystemVerilog, its cosim wrapper and benches |
| flow/ | The search logic's OpenROAD flow script, settings and constraints |
| model/ | The Verilog-A model of the channel's blocks, one module a file |
| benches/ | ngspice benches, one for each transistor row; benches/model/ holds the model bench's block and channel decks |
| godrate/ | Recordings, measurements, search model and search study (Python) |
| tests/ | pytest cases, recordings written by the build (tests/cases/), faults planted by signoff |
| crossings/ | Configuration and table script of the range-crossing runs |
| mk/ | Makefile parts |
| signoff/ | Locked limits, the channel and drawn-filter configurations, the pending list |
| doc/ | Design notes, review record, search study and search logic timing |
