# GREST

GREST is a self-calibrating analog setpoint hold for the controller chip of a MEMS
silicon-photonic crossbar optical circuit switch, on SKY130 with 1.8 V devices (1.62 to
1.98 V, 0 to 85 C). One shared setpoint DAC drives a line past 64 cell controllers. When the
array refreshes a cell, the cell samples the line through a bootstrapped switch onto a MIM
hold capacitor, holds it, and a two-stage Miller buffer drives the input of the cell's
high-voltage MEMS driver. At start-up the cell trims its own buffer offset with a 6-bit
current DAC, using a comparator that compares the buffered output with the input it sampled,
so the held error stays within 2 mV (a quarter of one step of a 64-level drive waveform) over
a 0.2 to 0.7 V setpoint.

```
 shared DAC ── 1 kohm ──► vin ──┬──────────────────────────────────────────────┐
                                │  grest_core                                   │
                                │  ┌─────────────────────────────────────────┐  │
                                └─►│ bootswitch ── vhold ──┬──► buffer (x1) ─┼──┼──► vout ── 0.5 pF
                        sample ───►│                    holdcap   ▲    ▲     │  │   (HV driver input)
                                   └──────────────────────────────┼────┼─────┘  │
                                                   trima, trimb ──┘    └── vbn, vbp
                         d5..d0 ───► trimdac ───────────────────────────────────│
         swap, strobe, enable ───► comparator ◄── vout and vin ◄────────────────┘
                                       └──► cmp
 clk, rst_n, refresh, cmp ───► grest_ctrl ───► sample, strobe, swap, enable, d5..d0, cal_done
```

## Results

Every figure below comes from simulation of the schematics in ngspice (no layout is drawn
yet), in one `signoff run signoff/grest.toml` (the CI run of `make ci`). Corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
| --- | --- | --- | --- | --- | --- |
| Held error, 0.2 to 0.7 V, after calibration | 2 mV | 0.94 | 0.58 | 1.00 | hold |
| Held error, worst of 6 mismatch seeds a corner | 2 mV | 0.91 (worst of all 18) | | | hold |
| Offset at 0.45 V after trim, worst of 6 seeds a corner | 1 mV | 0.69 (worst of all 18) | | | hold |
| Offset at 0.45 V before trim (reported) | none | 1.43 | 1.07 | 2.26 | hold |
| Calibration | 64 cycles | 55 | 55 | 55 | hold |
| Acquisition, 0.5 V step to 1 mV, 0.5 pF (worst of 0 and 85 C) | 500 ns | 158 | 185 | 132 | acquisition |
| Droop over 100 us at 85 C | 1 mV (stretch 0.2) | 0.18 | 0.22 | 0.15 | droop |
| Rejection of 20 mV at 1 MHz on vdd | 30 dB | 44.5 | 47.4 | 42.0 | psrr |
| Rejection at 10 MHz (stretch) | 30 dB | 38.7 | 38.2 | 37.7 | psrr |
| Buffer phase margin, 0.5 pF | 60 deg | 81.0 | 83.8 | 77.2 | stability |
| Supply current, refresh every 10 us | 100 uA | 78.3 | | | current |
| Comparator noise, .noise estimate | 0.1 mV rms | 0.069 | 0.056 | 0.098 | comparator |
| Comparator kick left at the decision | 100 uV | 2.3 | 8.8 | 1.7 | comparator |
| Longest time of any device above 1.98 V | 10 ns | | | 0.6 | stress |
| Mean trim step (worst of 0 and 85 C) | 0.71 to 0.75 mV | 0.69 to 0.80 over all corners | | | trim |
| Trim step change from 0 to 85 C | 1% | 10.3 to 12.1 over all corners | | | trim |

The trim rows are not met yet and stand in signoff/pending with their reasons, together with
the parts that are not built yet (the real-number model, the logic bench and flow, the layout
and the planted faults). One hold deck takes about 80 s at tt on one thread, and the whole CI
run about 10 minutes on 8 cores.

## Getting started

    make sim-typ     # hold bench at tt: power-up, calibration, five setpoints held 10 us
    make test        # measurement unit tests

`make ci` is the test command: it builds the netlists and the logic, runs the unit tests and
then `signoff run` on each configuration in signoff/. `.ci/run` installs what CI needs and
calls it.

The project needs these tools on the PATH: xschem, ngspice (with XSPICE and the Icarus
shim for d_cosim), Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the
sign-off command, which judges every row of signoff/grest.toml. Only a run whose last line
is `SIGNOFF PASS` is signed off. Until every part is built the run ends `SIGNOFF OPEN`, and
signoff/pending lists what is open and why.

## Cells and ports

| Cell | Source | Ports |
| --- | --- | --- |
| grest_bootswitch | xschem/grest_bootswitch.sch | vin vhold sample vdd vss |
| grest_holdcap | xschem/grest_holdcap.sch | top vss |
| grest_buffer | xschem/grest_buffer.sch | inp inn out ibias vbn vbp trima trimb vdd vss |
| grest_comparator | xschem/grest_comparator.sch | inp inn swap strobe enable out vbp vdd vss |
| grest_trimdac | xschem/grest_trimdac.sch | d5 d4 d3 d2 d1 d0 trima trimb vbn vbp vdd vss |
| grest_core | spice/grest_core.spice | vin vhold vout sample ibias vbn vbp trima trimb vdd vss |
| grest_cell | spice/grest_cell.spice | vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd vss |
| grest_ctrl | rtl/grest_ctrl.sv | clk rst_n refresh cmp, sample strobe swap enable trim[5:0] cal_done |

The leaf schematics are the sources and are edited in xschem. `make netlists` writes their
SPICE netlists into build/xschem/. ibias takes 10 uA from the supply. Every logic pin is driven
from a sky130_fd_sc_hd__buf_2 in the benches.

## Calibration

After rst_n rises, grest_ctrl holds the trim at code 32, enables the comparator and samples
the mid-scale line for five cycles of the 10 MHz clock. Two SAR searches then decide bits 5
to 0, four cycles a bit: the trial code is set and the line is sampled again in the first
cycle, the buffer settles for two cycles and the comparator strobes in the fourth. A bit is
kept while vout is still below vin. The second search runs with the comparator inputs
swapped, so its offset cancels, and the final code is (A + B + 1) >> 1. cal_done rises 55
cycles after reset. Each later refresh request opens a five-cycle sample window, and a
request made during calibration waits until it ends.

Each cell must leave reset on its own. Cells that leave a common reset together load the
shared 1 kohm line with all their hold capacitors at once, and the mid-scale sample misses
several mV, which the search would trim in. The array sequencer (later work) must release
one cell's reset at a time and keep the line at mid-scale until that cell's cal_done rises.

## Documents

- doc/design_review.rst: the review of the plan, each finding with its fix and the run that
  covers it.
- doc/design_notes.rst: the design failures met while the cells were built, with cause and fix.
