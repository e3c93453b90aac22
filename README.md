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

The table below gives every row of the specification with its figure.
Each figure comes from the CI run (`.ci/run`, which runs `signoff run` on
signoff/godrate.toml and signoff/rate_filter.toml) on a clean clone on
2026-12-24, and every figure is from the schematic: no layout is extracted
yet and no model exists. Rows marked open stand in signoff/pending with
their reasons.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| channel_rate_typical | 90 to 110 Hz | 92.5 | | | met |
| channel_rate | 80 to 120 Hz | 92.5 | 101.4 | 137.8 | open |
| supply_current | at most 6 uA | 1.686 | | | met |
| pulse_area_typical | 39.6 to 40.4 uVs | 39.98 | | | met |
| pulse_area | 34.4 to 45.5 uVs | 39.98 | 46.23 | 62.7 | open |
| filter_tau | 12 to 30 ms | 20.8 | 28.8 | 13.8 | met (schematic; the drawn filter's row is open) |
| filter_stability | at least 60 deg | 92.6 | 91.4 | 97.7 | met |
| startup | at most 500 ms | 195 | 274 | 119 | met |
| rate_offset | sigma at most 0.4 mV | 30.5 (30 samples) | | | open |
| detect_offset | sigma at most 5 mV | 2.35 (30 samples) | | | met |
| dac_inl | at most 0.5 LSB | 0.051 (worst of 30) | | | met |
| dac_dnl | at most 0.5 LSB | 0.014 (worst of 30) | | | met |
| dac_monotonic | 0 reversals | 0 (30 samples) | | | met |
| linearity | at most 4% | 0.034 | 0.178 | 0.020 | met on the schematic filter; the extracted filter is open |
| last_step | at most 1 code | 0 | 0 | 2 | open (centre code from the ideal-block search) |
| search_rate | 75 to 125 Hz | no model | | | open |
| model_agreement | at most 5% | no model | | | open |
| logic_bench | 0 failures | 0 | | | met |
| logic_reset | 0 unknown outputs | 0 | | | met |
| logic_slack, logic_route | slack at least 0, 0 violations | no flow | | | open |
| output_noise (stretch) | at most 100 uV | 53.6 | 50.9 | 71.6 | met |
| calibration (stretch) | 85 to 115 Hz | no model | | | not run |

Each detected spike costs the whole channel about 3000 time steps at the
tight solver tolerances (35 CPU seconds at typical, about 3800 CPU seconds
per simulated second at 100/s), measured in hand runs of a shortened
channel deck. With the configuration's present tolerances (chgtol 1e-15,
abstol 1e-14) it costs about half as much: the channel bench, 0.15 s quiet
and 0.35 s at 100/s, took 8.0 CPU minutes at typical against 22, with the
same rate and supply current. Each last-step run, 1.39 s of the whole
channel with 0.78 s of spikes, took 872 to 1107 CPU seconds in the CI run.
The CI run took 28 minutes of wall time and 164 CPU minutes on 8 cores;
the six last-step runs are its longest jobs. doc/design_notes.rst,
section 1.10, says where the time steps go.

## 3 Commands

On a fresh machine, from the repository's root:

| Purpose | Command |
|---|---|
| Build everything and run the whole channel on transistors at the typical corner | `make channel` |
| Pass the tests (installs numpy and pytest first) | `make test` |

`.ci/run` installs what the project uses (make and patch from Debian,
numpy and pytest with pip), checks that the tools above are present,
builds the netlists
from the xschem cells, the drawn filter's GDS with Magic, the Verilator
library of the search logic and the recordings in tests/cases/, runs
`make test`, runs `signoff run` on every configuration in signoff/ and
prints signoff/pending. Longer runs are make targets: `make crossings` (the
shortest benches at the range crossings, doc/design_notes.rst section 9),
`make study` (the ideal-block search study) and `make layout-png`.

## 4 Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with
d_cosim, xschem, Magic, KLayout (its Python module, for the layout plot),
Verilator, Icarus Verilog, Yosys and `signoff`, the project's sign-off
tool. Only a last line of `SIGNOFF PASS` from signoff is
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
| benches/ | ngspice benches, one for each transistor row |
| godrate/ | Recordings, measurements, search model and search study (Python) |
| tests/ | pytest cases, recordings written by the build (tests/cases/), faults planted by signoff |
| crossings/ | Configuration and table script of the range-crossing runs |
| mk/ | Makefile parts |
| signoff/ | Locked limits, the channel and drawn-filter configurations, the pending list |
| doc/ | Design notes, review record, search study and search logic timing |
