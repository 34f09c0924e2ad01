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

The figures below come from ngspice in two runs of the same configuration,
signoff/grest.toml. The extracted columns are the CI run of commit 2f8f6cd (`bash .ci/run` on
a clean clone with an empty HOME, eight cores), where every analog block (grest_core with the
switch, hold capacitor and buffer, grest_comparator and grest_trimdac) is simulated as
extracted from its layout. Only the routes of grest_cell between the blocks and the kit buffers on the logic
pins are estimates. The schematic columns are `signoff sim --schematic` of the same benches on
the same commit. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C)
and ff_hot (1.98 V, 85 C, low R and C). A mismatch sample draws other values in the flat
extracted netlist than in the schematic, so the sample figures of the two columns are two
sets of draws. The model column is the real-number model on the hold deck's own sequence at
tt, from the model bench of the same CI run, with its tables taken from block runs on the
extracted blocks.

The hold bench reaches each setpoint by a step of at most 0.25 V from the value held before
it: 0.2 V after the 0.45 V calibration, then 0.325, 0.45, 0.575 and 0.7 V. Its rows give the
held error over the range for such steps. A setpoint reached by a full-scale step holds further
off by the previous-value part of the held-error budget (0.24 mV for a 0.5 V step, design
review, Held-error budget), which the bench does not measure.

| Figure | Limit | tt sch | tt ext | tt model | ss_cold sch | ss_cold ext | ff_hot sch | ff_hot ext | Bench |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Held error, 0.2 to 0.7 V, after calibration | 2 mV | 0.63 | 0.34 | 0.383 | 0.24 | 0.72 | 0.13 | 0.62 | hold |
| Held error, worst of 6 mismatch samples | 2 mV | 0.43 | 0.79 |  | 0.39 | 0.62 | 0.44 | 0.86 | hold |
| Offset at 0.45 V after trim, worst of 6 samples | 1 mV | 0.29 | 0.46 |  | 0.27 | 0.41 | 0.38 | 0.58 | hold |
| Offset at 0.45 V before trim, worst of 6 samples (reported) | none | 7.96 | 4.77 |  | 7.81 | 4.59 | 8.60 | 5.53 | hold |
| Calibration | 64 cycles | 55 | 55 |  | 55 | 55 | 55 | 55 | hold |
| Acquisition, 0.5 V step to 1 mV, 0.5 pF (worst of 0 and 85 C) | 500 ns | 157 | 165 |  | 185 | 193 | 132 | 139 | acquisition |
| Droop over 100 us at 85 C | 1 mV (stretch 0.2) | 0.135 | 0.144 |  | 0.151 | 0.165 | 0.127 | 0.131 | droop |
| Rejection of 20 mV at 1 MHz on vdd | 30 dB | 44.4 | 44.5 |  | 47.4 | 47.5 | 41.8 | 42.1 | psrr |
| Rejection at 10 MHz (stretch) | 30 dB | 38.8 | 33.1 |  | 37.3 | 32.7 | 37.9 | 32.0 | psrr |
| Buffer phase margin, 0.5 pF | 60 deg | 80.9 | 80.4 |  | 83.7 | 83.2 | 77.3 | 76.8 | stability |
| Supply current, refresh every 10 us | 100 uA | 79.3 | 79.2 |  |  |  |  |  | current |

The project's own rows, from the same CI run (every block extracted):

| Figure | Limit | Result | Bench |
| --- | --- | --- | --- |
| Held error at 85 C after calibrating at 0 C, tt, 6 samples | 2 mV | 0.45 to 1.47 | warmup |
| Held error at 0 C after calibrating at 85 C, tt, 6 samples | 2 mV | 0.37 to 0.97 | warmup |
| Mean trim step, every corner at 0 and 85 C | 0.71 to 0.75 mV | 0.713 to 0.833 (missed, out of reach) | trim |
| Largest step between neighbouring codes | 0.75 mV | 0.727 to 0.853 (missed, out of reach) | trim |
| Trim range below and above code 32 | 22 mV | 22.1 to 26.7 | trim |
| Error of the step from code 31 to 32, tt, 6 samples | 0.15 step | -0.153 to 0.028 (missed) | trim |
| Quarter-step shift while cal is high | -0.3 to -0.2 step | -0.243 to -0.242 | trim |
| Change of any correction within 22 mV from 0 to 85 C | 0.25 mV | 0.016 to 0.134 | trim |
| Change of the mean step from 0 to 85 C | 1% | -0.46 to -0.03 | trim |
| Comparator noise, .noise estimate | 90 uV rms | 44.5 to 72.0 | comparator |
| Comparator kick left at the decision | 100 uV | 1.1 to 13.9 | comparator |
| Longest time of any device above 1.98 V, ff_hot | 10 ns | 2.16 | stress |

The drawn core (signoff/grest_core.toml) has no DRC error, matches its schematic in LVS,
covers 13,792 um2 (115 by 120 um) and acquires a 0.5 V step in 133 to 193 ns on its own.
Its extracted coupling from vin to vhold is 0.147 fF. The device margins of the buffer
(signoff/grest_leaves.toml, schematics) are at least 95.7 mV, and the follower error changes by
at most 0.071 mV over the range.

The real-number model, the calibration logic and its flow, from the same CI run:

| Figure | Limit | Result | Bench |
| --- | --- | --- | --- |
| Worst held error, model against the hold deck at tt, at the transistors' code | 0.3 mV | 0.040 | model |
| Trim code of the hold deck and of the model's own search | reported | 34 and 34 | model |
| 64-level transfer, worst held error (model) | 2 mV | 0.369 | model |
| Held error, worst of 1,000 model parts with mismatch, comparator noise and kT/C | 2 mV | 1.16 (median 0.57) | model_draws |
| Array at 85 C, held error over rounds with eight back-to-back recalibrations, worst of 1,024 parts | 2 mV | 1.05 (median 0.33) | model_draws |
| Array at 85 C, longest refresh interval | 71 us | 70.7 | model_draws |
| Array at 85 C, parts calibrated at 0 C, then each recalibrated at 85 C, worst of 1,024 | 2 mV | 1.13 (median 0.28) | model_draws |
| Held error at 85 C of parts calibrated at 0 C, worst of 1,000 | 2 mV | 1.59 | model_draws |
| Logic testbench failures (Icarus, around the model) | 0 | 0 | logic |
| Output bits of grest_ctrl unknown after reset | 0 | 0 | logic |
| Routed grest_ctrl on sky130hd: violations | 0 | 0 | flow |
| Setup and hold slack, slow and fast corners, 5% derate | 0 ns | 73.2 and 0.105 | flow |

The model's parts draw a buffer offset (3.5 mV sigma), a comparator offset (2.1 mV), a scale
of the whole trim DAC (11.9% sigma, set by its replica) and a residual for each bit, from ten
mismatch runs of the block deck, and a comparator noise (53 uV rms, .noise estimate at tt) and
kT/C (43 uV rms on the extracted 2.21 pF) at every strobe and sample.

Two trim rows are not met after three recorded attempts (doc/attempts/), because the step
follows the poly resistor's corner. They print as unmet and out of reach, and stand in
signoff/pending with their figures. trim_carry misses by 0.003 step in one of its twelve
mismatch runs and stands there too, with its cause. The array's transistor bench and its
flow run outside CI, and signoff/pending says why (array_in_ci, array_flow_in_ci).

One hold deck at tt takes 103 s of CPU on one thread of an idle machine (median of two runs).
The whole CI run took 89 minutes (176 CPU-minutes) confined to two cores, within its 90-minute
budget, and 25 min 23 s (178 CPU-minutes) on eight cores, 23 s over its 25 minutes after three
recorded attempts. With the array's logic bench and the model of the array in, CI on a clean
clone of 2f8f6cd took 21 min 03 s (150 CPU-minutes) on eight cores of an idle machine, within
the 30 minutes that the array allows. CI confined to two cores has not been timed with the
array in. The design notes keep the attempts and a table of what each bench costs (CI cost).

Outside CI, `make crossed` runs the shortest bench of each block at ten crossings of supply,
temperature and process (signoff/crossed/). The whole cell meets every locked row at all of
them, with a held error of at most 1.31 mV. The crossings take fs hot at 1.98 V only: fs at
85 C and 1.62 V, which they leave out, misses the specification's 2 mV held error at 0.2 V,
whether the cell is calibrated there or at 0 C. That is the follower-span mechanism (the input
pair's small drain-source voltage at a 0.2 V input), which at fs and 85 C grows as the supply
falls. The specification's corners take NMOS and PMOS at the same speed (typical, slow or
fast), so no binding row fails there. The trim DAC's step, range and drift and the buffer's
follower span miss their project budgets at some crossings, and those rows stand in
signoff/pending with their causes (doc/design_notes.rst, crossed corners).

## Where each part is judged

| Part of the specification | Configuration | Bench and rows |
| --- | --- | --- |
| Held error after trim, every corner and seed, extracted core | signoff/grest.toml | hold: function_typical, function_corners, held_error |
| Offset at 0.45 V after trim, offset before trim reported | signoff/grest.toml | hold: offset_trimmed, offset_before_trim |
| Acquisition, 0.5 V step to 1 mV, 0.5 pF, extracted | signoff/grest.toml, signoff/grest_core.toml | acquisition, core_acquisition |
| Droop at 85 C, and its stretch row | signoff/grest.toml | droop: droop, droop_stretch |
| Rejection at 1 MHz, and 10 MHz as a stretch row | signoff/grest.toml | psrr: rejection_1mhz, rejection_10mhz |
| Calibration within 64 cycles, transistors with logic | signoff/grest.toml | hold: calibration_cycles |
| Supply current at typical | signoff/grest.toml | current: supply_current |
| Buffer stability, every bias derived from the 10 uA input (power-up in every hold run) | signoff/grest.toml | stability, hold |
| Drawn core: DRC, LVS, common-centroid pair | signoff/grest_core.toml | layout checks, fault_layout_pair |
| Drawn comparator: DRC, LVS, residual offset after the swap at 0 and 85 C, six mismatch samples at tt and every corner without | signoff/grest_comparator.toml | layout checks, comparator_offset: residual_offset, swapped_offset, residual_offset_corners, swapped_offset_corners |
| Drawn trim DAC: DRC, LVS, monotonic at 0 and 85 C, every corner and six mismatch samples at tt | signoff/grest_trimdac.toml | layout checks, trimdac_monotonic: monotonic, monotonic_mismatch, fault_dac_unit |
| Model agreement, 64-level transfer, many draws, cold to hot | signoff/grest.toml | model: model_agreement, model_transfer; model_draws: model_held_error, model_cold_hot |
| Array on the model: the sequencer with 64 models over 1,024 parts at 85 C, refresh interval, recalibration hot | signoff/grest.toml | model_draws: model_array_round, model_array_interval, model_recal_hot |
| Logic testbench and reset test | signoff/grest.toml | logic: logic_bench, logic_reset |
| Stock OpenROAD flow, slow and fast, 5% derate | signoff/grest.toml | flow: flow_violations, flow_setup_slack, flow_hold_slack |
| Array logic testbench and reset test | signoff/grest.toml | array_logic: array_logic_bench, array_logic_reset, fault_sequencer_overlap |
| Array logic through the stock flow, outside CI (make array-flow) | signoff/array/grest_array_flow.toml | array_flow: array_flow_violations, array_flow_setup_slack, array_flow_hold_slack |
| Three cells on one line on transistors, every block extracted, outside CI (make array) | signoff/array/grest_array.toml | array: array_held_error, array_move, array_cal_cycles |
| Planted faults (two in circuits, one in the layout, two in the logic, one in the drawn DAC) | signoff/grest.toml, signoff/grest_core.toml, signoff/grest_trimdac.toml | fault_miller, fault_switch_on, fault_switch_on_model, fault_layout_pair, fault_logic_search_b, fault_sequencer_overlap, fault_dac_unit |
| Design review cases | all three | doc/design_review.rst names the row or run of each |

## Getting started

    make sim-typ          # hold bench at tt: power-up, calibration, five setpoints held 10 us
    make corners          # every bench at the three corners, with mismatch samples
    make layout extract   # the three analog blocks drawn by Magic, then extracted
    make cal              # calibration at the three corners
    make model            # both model benches at tt: block runs, the model in Icarus, agreement, draws
    make datasheet        # doc/datasheet.rst from the last sign-off run and a schematic run
    make crossed          # crossed corners, outside CI
    make array            # three cells on one line at tt, ss_cold and ff_hot, outside CI
    make array-flow       # the array logic through the OpenROAD flow, outside CI
    make test             # measurement unit tests

`make ci` is the test command: it builds the netlists and the logic, runs the unit tests and
then `signoff run` on each configuration in signoff/. `.ci/run` installs what CI needs and
calls it.

The project needs these tools on the PATH: xschem, Magic with the SKY130 technology, ngspice
(with XSPICE and the Icarus shim for d_cosim), Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with the packages of requirements.txt (numpy,
pytest, spicelib, whose RawRead reads the ngspice raw files, and matplotlib for the
datasheet's plots), and `signoff`, the sign-off command, which judges every row of the configurations in
signoff/. `make layout-png` also needs KLayout's Python module. Only a run whose last line
is `SIGNOFF PASS` is signed off. Until every part is built the run ends `SIGNOFF OPEN`, and
signoff/pending lists what is open and why.

## Cells and ports

| Cell | Source | Ports |
| --- | --- | --- |
| grest_bootswitch | xschem/grest_bootswitch.sch | vin vhold sample vdd vss |
| grest_holdcap | xschem/grest_holdcap.sch | top vss |
| grest_buffer | xschem/grest_buffer.sch | inp inn out ibias vbn vbp trima trimb vdd vss |
| grest_comparator | xschem/grest_comparator.sch, layout/grest_comparator.tcl | inp inn swap strobe enable out vbp vdd vss |
| grest_trimdac | xschem/grest_trimdac.sch, layout/grest_trimdac.tcl | d5 d4 d3 d2 d1 d0 cal trima trimb vbn vbp vdd vss |
| grest_core | spice/grest_core.spice, layout/grest_core.tcl | vin vhold vout sample ibias vbn vbp trima trimb vdd vss |
| grest_cell | spice/grest_cell.spice | vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd vss |
| grest_ctrl | rtl/grest_ctrl.sv | clk rst_n refresh cmp, sample strobe swap enable trim[5:0] cal_done |
| grest_sequencer | rtl/grest_sequencer.sv | clk rst_n wr_en wr_cell[5:0] wr_code[7:0] recal recal_cell[5:0] cal_done[63:0] sample[63:0], cell_rst_n[63:0] refresh[63:0] dac_code[7:0] ready |
| grest_array | rtl/grest_array.sv | clk rst_n wr_en wr_cell[5:0] wr_code[7:0] recal recal_cell[5:0] cmp[63:0], sample[63:0] strobe[63:0] swap[63:0] enable[63:0] trim[63:0][5:0] dac_code[7:0] ready |

The leaf schematics are the sources and are edited in xschem. `make netlists` writes their
SPICE netlists into build/xschem/, and `make lvs` joins the core's three leaves with
spice/grest_core.spice into its LVS netlist. Three short Magic scripts draw the analog
blocks with the kit's device generators and the drawing procedures of layout/procs.tcl
(`make layout` writes build/layout/CELL.gds):

| Block | Matching drawn |
| --- | --- |
| grest_core | input pair as a 2x2 common centroid with dummies in its own n-well, mirror load interdigitated, vhold kept away from vin and the clocked nets |
| grest_comparator | preamplifier pair as a 2x2 common centroid with dummies in its own n-well, swap gates, StrongARM and latch mirrored about one axis with both outputs wired alike |
| grest_trimdac | 85 units (63 binary, 20 reference, 2 quarter-step) in one array, each bit's units placed symmetrically about its centre inside a ring of dummies, replica pair and loads as 2x2 common centroids, drop resistor as one snake of equal segments with dummy ends |

Every bench of signoff/grest.toml simulates the three blocks as extracted, and grest_cell
adds route estimates between them (0.08 fF/um over the port-to-port lengths with the three
blocks side by side). ibias takes 10 uA from the supply. Every logic pin is driven from a
sky130_fd_sc_hd__buf_2 in the benches.

## Calibration

After rst_n rises, grest_ctrl holds the trim at code 32, enables the comparator and samples
the mid-scale line for five cycles of the 10 MHz clock. Two SAR searches then decide bits 5
to 0, four cycles a bit: the trial code is set and the line is sampled again in the first
cycle, the buffer settles for two cycles and the comparator strobes in the fourth. A bit is
kept while vout is still below vin. The second search runs with the comparator inputs
swapped, so its offset cancels, and the final code is (A + B + 1) >> 1. cal_done rises 55
cycles after reset. While enable is high the trim DAC lowers vout by a quarter step (its
input cal), so each search truncates a quarter step higher and the rounded average lands
within 0.75 step of the ideal code rather than a whole step low. Each later refresh request opens a five-cycle sample window, and a
request made during calibration waits until it ends.

Each cell must leave reset on its own. Cells that leave a common reset together load the
shared 1 kohm line with all their hold capacitors at once, and the mid-scale sample misses
several mV, which the search would trim in. The array sequencer therefore releases one
cell's reset at a time and keeps the line at mid-scale until that cell's cal_done rises.

## Array

grest_array is the logic of the 64-cell array: one grest_sequencer and a grest_ctrl for each
cell. With the 64 grest_cell it drives and the shared setpoint DAC, which is outside the IP, it
makes the array that the switch's controller places. The sequencer drives the DAC's code, each
cell's reset and each cell's refresh request, and a host writes setpoints and asks for
recalibrations at any time.

| Port | Direction | Meaning |
| --- | --- | --- |
| clk | in | 10 MHz clock of the sequencer and every grest_ctrl |
| rst_n | in | array reset, active low; every cell is held in reset with it |
| wr_en, wr_cell[5:0], wr_code[7:0] | in | setpoint write: the code for one cell, taken at the next clock edge |
| recal, recal_cell[5:0] | in | recalibration request for one cell, taken at the next clock edge |
| cmp[63:0] | in | each cell's comparator decision |
| sample, strobe, swap, enable [63:0], trim[63:0][5:0] | out | each cell's control, as grest_ctrl drives one cell |
| dac_code[7:0] | out | code of the shared DAC, 0.2 V + dac_code x 0.5 V / 252 |
| ready | out | high once every cell has finished its start-up calibration |

grest_sequencer has the same host ports, takes cal_done[63:0] and sample[63:0] from the
cells' logic, and drives cell_rst_n[63:0], refresh[63:0], dac_code and ready. Its parameter
CELLS sets the number of cells (64 in the product, 3 in the transistor bench).

A setpoint of drive level n (0 to 63) is code 4n, so the 64 levels fall on exact codes and
mid-scale (0.45 V) is code 126. A written code above 252 (0.7 V) is stored as 252. Every
setpoint is code 126 after reset, and a write takes effect at the cell's next slot.

| Phase | What the sequencer does | Cycles of 10 MHz |
| --- | --- | --- |
| Start-up | every cell held in reset; then for each cell in turn: dac_code = 126, release its reset, wait for its cal_done | 64 x 56 = 3,584 |
| Round | for each cell in turn: dac_code = its setpoint, one cycle for the line, a refresh pulse, wait for its sample to rise and fall, one guard cycle | 64 x 10 = 640 (64 us) |
| Recalibration | at a slot boundary, if a whole round of slots has run since the last one: dac_code = 126, the cell's reset low for one cycle, wait for its cal_done, then one slot of that cell at its setpoint, then the round goes on | 57 + 10 |

The sequencer never counts grest_ctrl's sample window. It waits for the cell's sample, and
dac_code only moves while every sample is low. Only one cell ever calibrates at a time, so
the line carries one hold capacitor's charge at mid-scale. Requests wait in a queue and a
cell that is already queued is not queued twice. One request is served a round, so no cell
waits longer than one round, one recalibration and one slot (70.7 us) for its refresh, and
recalibrating all 64 cells in the background takes 64 rounds (4.5 ms).

A recalibrating cell is out of service for 67 cycles (6.7 us) from its reset to the end of
its own slot. In that time its output moves by as much as the distance of its setpoint from
0.45 V plus the trim range, up to 272 mV, so the host must not use that channel. Note that
the sequencer waits on each cell's sample without a time limit, so a cell whose logic never
samples stops the rounds.

Three cells run on transistors in the array bench: every block extracted, their logic and the
sequencer (CELLS = 3) in one d_cosim instance, the DAC a source with 5 ns edges behind
1 kohm, and a line that also carries the other 61 cells' input capacitance (91.8 fF each, from
the extracted blocks) and 366 ohm and 735 fF of wire over the array's height. The cells start
up in turn, then two rounds run with cell 0 at 0.2 V and cells 1 and 2 trading 0.7 and
0.325 V, and cell 1 is recalibrated in the second round. The held error is read at the end of
the second round, and the move is the largest change of a held cell's output while another
cell samples or calibrates.

| Figure | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| Held error, worst of three cells | at most 2 mV | 0.234 mV | 0.479 mV | 0.554 mV |
| Largest move of a held cell | at most 2 mV | 0.657 mV | 0.638 mV | 0.713 mV |
| Calibration, each cell | at most 64 cycles | 55 | 55 | 55 |

These come from `signoff sim` of the array bench at each corner on commit da9dc6f, every block
extracted (the same deck that `make array` runs through signoff/array/grest_array.toml). The
deck takes 866 s of CPU at tt on one thread of a quiet machine and 939 s with three other
simulations running. In a CI run with every core taken it ran past its 30-minute time-out, so
it runs outside CI, and signoff/pending says so (array_in_ci).

The model carries the whole array: grest_sequencer with 64 models in Icarus, at the 85 C
parameters of the model_draws bench, over 16 arrays (1,024 parts). In rounds with eight
back-to-back recalibration requests, the worst held error is 1.05 mV (median part 0.33 mV,
99th percentile 0.83 mV) and the longest refresh interval 70.7 us. Parts calibrated at 0 C and
held at 85 C lose up to 1.42 mV over a round, and after each cell is recalibrated at 85 C (one
a round, 64 rounds) the worst is 1.13 mV (median 0.28 mV). These figures come from the model,
in the model_draws bench of the CI run of 2f8f6cd.

## Documents

- doc/design_review.rst: the review of the plan, each finding with its fix and the run that
  covers it.
- doc/attempts/: the records of the three trim DAC designs, which the two unmet trim rows
  name as out of reach.
- doc/design_notes.rst: the design failures met while the cells were built and drawn, with
  cause and fix.
- doc/datasheet.rst: pins, operating conditions, results with schematic, extracted and
  model columns, and the main curves, generated by `make datasheet` from doc/datasheet.rst.in
  (now from the CI run of 2f8f6cd and a schematic run of the same commit).
- doc/grest_core_layout.png, doc/grest_comparator_layout.png and doc/grest_trimdac_layout.png:
  the drawn blocks (`make layout-png`).

## Model, logic and flow

| Part | Source |
| --- | --- |
| Real-number model of the hold cell | model/grest_model.sv |
| Model on the hold deck's sequence, and on many parts | model/grest_hold_tb.sv, model/grest_draws_tb.sv |
| Model benches, model (agreement and transfer, block runs at the run temperature) and model_draws (mismatch runs and 1,000 parts, block runs at 0 C, the run temperature and 85 C), each with its own block runs | grest/model_bench.py, benches/model_offset.sp, benches/model_hold.sp |
| Logic testbench and reset test | logic/grest_ctrl_tb.sv, logic/grest_ctrl_reset_tb.sv, grest/logic.py |
| OpenROAD flow of grest_ctrl and of grest_array | flow/run_flow.sh, flow/grest_ctrl.mk, flow/grest_ctrl.sdc, flow/grest_array.mk, flow/grest_array.sdc |
| Array logic testbench and reset test | logic/grest_array_tb.sv, logic/grest_array_reset_tb.sv, grest/logic.py |
| Array on the model, many arrays of 64 parts | model/grest_rounds_tb.sv, grest/model_bench.py |
| Three cells on transistors, their logic in one d_cosim instance | benches/array.sp, rtl/grest_array_cosim.sv, grest/array.py |
