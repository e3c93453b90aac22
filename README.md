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

RESULTS_TABLE

## 3 Commands

On a fresh machine, from the repository's root:

| Purpose | Command |
|---|---|
| Run the whole channel on transistors at the typical corner | `make channel` |
| Pass the tests | `python3 -m pytest -q tests` |

`.ci/run` installs what the project uses (make and patch from Debian,
numpy and pytest with pip), builds the netlists from the xschem cells, the
Verilator library of the search logic and the recordings, runs the tests,
runs `signoff run` on every configuration in signoff/ and prints
signoff/pending.

## 4 Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with
d_cosim, xschem, Verilator, Icarus Verilog, Yosys and `signoff`, the
project's sign-off tool. Only a last line of `SIGNOFF PASS` from signoff is
signed off; `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which holds every row, cell and fault not built or not met
yet.

## 5 Layout of the repository

| Folder | Content |
|---|---|
| cells/ | The six analog leaf cells, xschem schematics and symbols |
| spice/ | The channel, a SPICE subcircuit above the cells |
| logic/ | The search logic in SystemVerilog, its cosim wrapper and benches |
| benches/ | ngspice benches, one for each transistor row |
| godrate/ | Recordings, measurements, search model and search study (Python) |
| tests/ | pytest cases; faults planted by signoff |
| signoff/ | Locked limits, the configuration and the pending list |
| doc/ | Design notes, review record and search study |
