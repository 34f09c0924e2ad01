Design review
=============

The plan was broken on paper before the first cell was drawn: concrete cases were worked
through it (headroom at the worst corner, leakage, stability, the logic's sequence, noise and
the CPU time of the longest run), and each fault that could be shown with its failing case
was fixed in the plan. A second reading of the plan and the specification added the cases
C1 to C5, and a reading of the plan for the drawn core, the model and the logic added R12 to
R16. A reading of the plan for the drawn comparator and trim DAC, the array and its
recalibration mode added R17 to R22. The table keeps the result. Rows, benches and figures
named here are in signoff/grest.toml (the whole cell, with every analog block extracted from
its layout), signoff/grest_core.toml, signoff/grest_comparator.toml and
signoff/grest_trimdac.toml (each drawn block alone) and signoff/grest_leaves.toml (device
margins on the schematics), and anything not built yet stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 input pair needs 1.98 V to follow 0.7 V at ss_cold, and a standard NMOS
       load leaves an lvt pair 0.06 V at ff_hot with a 0.2 V input.
     - serious
     - pfet_01v8_lvt pair in weak inversion, nfet_01v8_lvt load and driver. The first cut also
       moved the pair's n-well from the common source to vdd (through a filter), because the
       lvt pair's Vsg at ff_hot is 0.18 V in the model, not the 0.3 V the plan assumed.
     - range bench (rows follower_span and margin_*) at every corner, hold bench at ss_cold
       and ff_hot.
   * - R2
     - A trim unit that is a fixed fraction of the bias gives 0.68 mV steps at 0 C and
       0.90 mV at 85 C, because the pair's gm falls as 1/T.
     - serious
     - Unit current from a replica of the input pair, unbalanced by a fixed drop across a
       res_high_po, so it follows the pair's gm.
     - trim bench at 0 and 85 C (rows trim_step, trim_local_step, trim_range_*).
   * - R3
     - The strobe's kickback lands on vout (0.5 pF behind the buffer) and on vin (tens of fF
       behind 1 kohm), which recover at different rates, so the error keeps its sign in both
       searches and is trimmed in.
     - serious
     - Preamplifier inside the swap, biased only while enable is high.
     - comparator bench (row comparator_kick), hold bench offset_mv.
   * - R4
     - Comparator noise and frozen kT/C were missing from the held-error budget and take the
       four-sigma stack to 2.3 mV on silicon.
     - serious
     - Comparator noise at most 0.1 mV rms as a .noise estimate, both terms in the budget, and
       drawn in the model's many-draw calibration.
     - comparator bench (row comparator_noise), and the model bench, which draws both terms in
       1,000 parts (row model_held_error, 1.08 mV at worst in the CI run).
   * - R5
     - At ff_hot the boosted gate reaches 2.68 V and Vgd exceeds vdd for a few ns at the
       start of a 0.2 to 0.7 V acquisition.
     - serious
     - The claim that no device exceeds vdd is withdrawn. Every MOS device's largest
       drain-gate-source voltage and its time above 1.98 V is measured, and more than 10 ns
       in a sample is a design failure. Gate and drain to bulk are reported apart (the
       boosted gate sits 2.5 to 2.7 V above the substrate for the whole sample while its
       oxide sees only Vgs).
     - stress bench at ff_hot (row stress, figures stress_bulk_*).
   * - R6
     - A low-Vt switch leaks only 0.6 mV in 100 us, and a bypassed nulling resistor need not
       drop the phase margin below 60 degrees, so neither planted fault could fail its row.
     - serious
     - Faults that fail by a wide margin: the Miller capacitor on the diode side of the
       mirror, and the hold-phase pull-down cascode wired so that the switch stays on.
       Each patches the schematic and the Magic script alike.
     - faults check of signoff/grest.toml: fault_miller fails stability (-44 deg at every
       corner), fault_switch_on fails function_typical (about 555 mV). Aimed at
       function_corners in the CI run of 7eea5be, it read 553 to 559 mV at the three corners.
   * - R7
     - In .op the boost capacitor holds no charge, so a stability bench through the switch
       would take its phase margin at an accidental bias.
     - serious
     - vhold is a port of grest_core, driven from the bench at 0.45 V with the AC on it, and
       the loop gain is H/(1-H).
     - stability bench at every corner.
   * - R8
     - A 5 us hold hides the droop of a 64 us array round.
     - moderate
     - The hold bench reads the error at the end of a 10 us hold, and the model reports the
       error after a 64 us round at 85 C.
     - hold bench, and the model bench (row model_array_round, 1.05 mV at worst over 1,000
       parts in the CI run).
   * - R9
     - Near a code boundary a small model error changes the model's own code, which moves
       the worst held error by up to 0.75 mV.
     - moderate
     - The model is compared at the transistors' code, and its own search is reported apart.
     - model bench (row model_agreement, with model_code and code_distance printed apart;
       both chose code 34 in the CI run).
   * - R10
     - 25 to 45 nA units mirrored 1:200 from the bias mismatch by a few percent, which at the
       31 to 32 carry gives a residual up to 1.35 mV at four sigma.
     - moderate
     - Units sized so that the carry stays within 0.15 step at four sigma.
     - trim bench with 6 mismatch samples (row trim_carry).
   * - R11
     - 21 hold decks of 2 to 4 minutes each make CI about an hour on two cores.
     - moderate
     - A 90 s budget for one hold deck at tt, a digital clock into the logic, only the
       needed nodes saved. With every block drawn the budget became 120 s for the deck and
       25 and 90 minutes for CI on eight and two cores, with KLU in the transient benches and
       a cost table for every bench.
     - CI log, the cost table and the three attempts on CI time in the design notes (CI
       cost).
   * - C1
     - A part that needs 20 mV of correction is calibrated at 0 C and then used at 85 C. With
       0.71 mV steps cold and 0.75 mV hot the same code corrects 1.1 mV more, which added
       to the budget gives 2.9 mV. Calibration runs only after reset.
     - serious
     - The step of one part may change by at most 1% from 0 to 85 C, and the drift is
       budgeted.
     - trim bench, one run at 0 and 85 C (rows trim_drift and trim_step_drift).
   * - C2
     - With a fixed tail the local step grows as cosh squared of Vos/2nVT toward the ends of
       the range, and a replica unbalanced by a current through res_high_po follows the
       resistor corner, so no sizing keeps every step within 0.71 to 0.75 mV.
     - serious
     - A quarter step lowers the output during both searches (input cal of the trim DAC),
       which cuts the worst residual to 0.75 step. The steps still follow the poly corner,
       and trim_step and trim_local_step stay open after three recorded attempts.
     - trim bench (rows trim_cal_shift, trim_step, trim_local_step), hold bench offset_mv.
   * - C3
     - A few fF between the vin route and vhold in the layout move vhold by about 1 mV when
       the shared line moves for another cell, and no row judges held error, droop or
       rejection on the extracted core.
     - serious
     - grest_core is drawn with vhold shielded, and every bench of signoff/grest.toml that
       holds the core simulates the extracted netlist.
     - every row of signoff/grest.toml; extracted vin to vhold 0.147 fF.
   * - C4
     - 64 cells that leave a common reset together load the 1 kohm line with 128 pF, so the
       mid-scale sample misses 9 mV, which every search trims in as offset.
     - serious
     - Each cell gets its own reset, released in turn by the array sequencer while the line
       stays at mid-scale until that cell's cal_done rises.
     - not built yet (the refresh array is later work); rule kept in signoff/pending.
   * - C5
     - A new trial code moves the pair's common source and well by about 10 mV, which couples
       about 0.4 mV onto the floating vhold, and the search trims it in although later
       refreshes never see it.
     - serious
     - Every trial raises sample again in its first cycle with the new code already set,
       then waits two cycles and strobes. The slot and the total stay the same.
     - grest_ctrl and the hold bench (offset_mv).
   * - R12
     - The droop bench reads its start after the line has moved, so a switch stuck on reads
       as no droop and the stuck-switch fault can't fail the droop row.
     - serious
     - The fault's first entry fails function_corners, where the held output follows the
       line. Its model entry fails model_transfer, whose hold parameters come from a block run
       that starts at sample fall (296 mV against 2 mV at tt in the CI run).
     - faults check of signoff/grest.toml (fault_switch_on, fault_switch_on_model).
   * - R13
     - With grest_core listed in place of its leaves, the range and trim benches, which
       instantiate grest_buffer and read device probes, no longer run.
     - serious
     - The trim bench instantiates grest_core with vhold driven from the bench and reads net
       voltages. The device-margin rows move to signoff/grest_leaves.toml, of kind models,
       which lists the leaves as schematics.
     - trim rows of signoff/grest.toml, range rows of signoff/grest_leaves.toml.
   * - R14
     - The offset row is read after the line drops 0.25 V, and each fF from vin to vhold
       adds 0.125 mV, which takes the worst case over 1 mV.
     - serious
     - The drawn core keeps vin away from vhold (the switch's strips on local interconnect,
       a grounded metal 3 line between them). The coupling must stay under 0.3 fF.
     - offset_trimmed and held_error on the extracted core; 0.147 fF extracted.
   * - R15
     - The model has no term for the line moving during a hold, nor for the settling after
       sample falls, which the first cut shows.
     - serious
     - The model carries k_line (v_line - v_sampled) and a first-order tail, fitted from a
       block run on the same netlist. The tail's cause is in doc/design_notes.rst (held error
       moved with the setpoint).
     - model bench (row model_agreement, 0.029 mV in the CI run).
   * - R16
     - The silicon held-error stack leaves out layout coupling and the drift of a part
       calibrated cold and used hot, and no row sees the latter.
     - serious
     - Coupling capped at 0.3 fF, drift taken into the budget below, and two rows hold the
       whole cell to 2 mV after calibrating at 0 C and holding at 85 C, and the reverse.
     - warmup bench (rows warmup_cold_hot, warmup_hot_cold), trim_drift, and the model bench
       (row model_cold_hot, 1.48 mV at worst over 1,000 parts in the CI run).
   * - R17
     - The array sequencer's slot is shorter than grest_ctrl's sample window, so a slot that
       counts seven cycles moves the line while the cell still samples.
     - serious
     - Ten-cycle slot, and the sequencer waits for the cell's sample to rise and fall.
     - array_logic bench (row array_logic_bench), which checks that dac_code never changes
       while any sample is high, and the array bench on transistors (rows array_held_error
       and array_move).
   * - R18
     - A recalibrated cell holds mid-scale until its next slot, up to a whole round.
     - serious
     - The cell gets its own slot at its setpoint as soon as its cal_done rises.
     - array_logic bench (row array_logic_bench), which checks that every cell holds its
       setpoint within one slot of its cal_done, and the array bench, where cell 1 is
       recalibrated in the second round.
   * - R19
     - Recalibrating the whole array back to back stretches a cell's refresh interval to
       about 430 us.
     - serious
     - At most one recalibration a round, the rest queued (71 us at most).
     - array_logic bench (back-to-back requests, longest refresh interval) and the model
       bench (row model_array_interval, the sequencer with 64 models over 1,024 parts).
   * - R20
     - Four right decisions at +/-0.5 mV fail good comparators (3 mV offset sigma) and pass a
       0.4 mV shift that keeps its sign across the swap.
     - serious
     - The drawn comparator's row finds the trip point in each swap state and holds half
       their sum within 0.1 mV at 0 and 85 C over mismatch samples, with half their
       difference reported.
     - signoff/grest_comparator.toml (rows residual_offset and swapped_offset, extracted).
   * - R21
     - The array bench with three cells cannot run in 10 minutes.
     - moderate
     - A 15-minute budget, tt in CI, the other corners from a make target.
     - array bench (rows array_held_error, array_move, array_cal_cycles) at tt, ss_cold and
       ff_hot by `make array`, whose figures and run time the design notes keep. It runs
       outside CI, because in a CI run with every core taken it ran past its 30-minute time-out.
   * - R22
     - An 8-bit DAC code spread evenly over 0.2 to 0.7 V misses the 64 drive levels.
     - moderate
     - One LSB of 0.5 V / 252, so level n is code 4n and mid-scale is code 126.
     - array_logic bench and the array bench, both of which drive the line from dac_code.

Review of the first cut
-----------------------

The first cut's waveforms were read at each corner, and four repairs came out of it. F5
corrects the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Both searches truncate, so their rounded average lands a whole step low: -0.79 mV at
       tt with code 33 where code 34 gives almost zero, negative at every corner.
     - serious
     - The quarter-step shift while enable is high (trim DAC input cal).
     - trim bench (row trim_cal_shift), hold bench offset_mv at every corner and sample.
   * - F2
     - The held error moved with the setpoint by 0.6 mV at tt, more than the follower span.
     - moderate
     - Split into a setpoint part (0.14 mV), a previous-value part from the buffer's well
       filter (0.9 mV/V of step, now 0.47 mV/V with a 7.3 pF filter at the same 0.8 us) and
       the line's coupling (all of it the 0.3 fF estimate, now 0.147 fF extracted). Written
       down in doc/design_notes.rst.
     - hold bench on the extracted core (per-setpoint errors), psrr bench.
   * - F3
     - The schematics were written by a script from tables, and the trim DAC came out as 536
       symbols, so no designer could edit them.
     - moderate
     - The .sch files are the sources, the switch and buffer drawn as circuits, the DAC's
       units as instance arrays. The netlists were shown unchanged device for device.
     - make netlists, LVS of grest_core.
   * - F4
     - The trim step rose 10 to 12% from 0 to 85 C, more than the resistor's 4% accounts for.
     - serious
     - Split into the drop, the copy ratio and the splitter share, each fixed at its cause
       (third recorded attempt). The step's process spread remains.
     - trim bench (rows trim_drift, trim_step_drift, trim_step, trim_local_step).
   * - F5
     - Documents gave small-step held errors as the range's, and 1.31 mV as fs parts' bound.
     - moderate
     - Steps are at most 0.25 V; fs at 85 C, 1.62 V misses 2 mV at 0.2 V.
     - README, datasheet, design notes.

Held-error budget
-----------------

The budget adds worst cases. Figures are from the CI run of `signoff run signoff/grest.toml`
on the extracted core, with the trim DAC and comparator as schematics, unless a line says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Term
     - mV
     - Source
   * - Trim residual, 0.75 step with the quarter-step shift at the largest local step
       (0.872 mV)
     - 0.65
     - trim bench, ss_cold at 85 C
   * - DAC step error at the landing code, 0.142 step at the carry
     - 0.12
     - trim bench, tt at 0 C, sample 3
   * - Error change from mid-scale to either end: setpoint part 0.09, previous-value part
       0.24 for a 0.5 V step
     - 0.33
     - held-error anatomy deck (doc/design_notes.rst)
   * - Line coupling, 0.147 fF for a 0.5 V move
     - 0.04
     - extraction of grest_core
   * - Comparator residual after the preamplifier
     - 0.10
     - plan figure, comparator_kick row at most 0.008
   * - Droop in the bench's 10 us hold
     - 0.02
     - droop bench
   * - Simulation total
     - 1.26
     - hold bench worst 0.72 (function_corners) and 0.68 (held_error, 18 samples)
   * - Comparator noise (0.098 mV rms at ff_hot, halved in power by the two searches) and
       frozen kT/C (64 uV rms), at four sigma
     - 0.38
     - comparator bench .noise estimate, kT/C on 1.77 pF
   * - Droop over a 64 us array round at 85 C (0.165 mV per 100 us)
     - 0.11
     - droop bench, ss_cold
   * - Drift of a part calibrated at 0 C and used at 85 C, the correction of any code within
       22 mV
     - 0.15
     - trim bench (trim_drift), ss_cold
   * - Silicon total
     - 1.90
     -

The warm-up rows measure the drift term together with every simulated term on the whole
cell: the worst held error after calibrating at 0 C and holding at 85 C is 1.10 mV, and after
calibrating at 85 C and holding at 0 C 0.96 mV (warmup bench, tt, six samples). Adding the
two noise terms and the array round to the first gives 1.59 mV on silicon. The buffer's own
offset moves with temperature too, which the trim bench does not see and the warm-up bench
does, so the measured rows are the better estimate and the budget line is the bound on the
DAC alone.
