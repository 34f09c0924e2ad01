Design notes
============

Each entry is a failure met while the cells were built and drawn, with its cause and the fix
that went into the design or the benches. Every figure comes from a schematic simulation in
ngspice unless it says that it comes from the extracted core.
Figures of a single block were taken with short block decks while the cell was designed,
which are not kept in the project. Figures of the whole cell name their bench in
signoff/grest.toml, and those called final come from the CI run of `signoff run`.

Bootstrapped switch
-------------------

Pedestal moved 0.9 mV across the range
   The main switch stayed on while its gate was being pulled down, so the boost capacitor
   drained and its bottom plate dragged the line while the switch still conducted. The gate is
   now released first (pgate to vdd), and the cascoded gate pull-down and the bottom-plate
   discharge follow a few inverter delays later. The pedestal now changes by less than
   0.07 mV from 0.45 V to either end of the range.

Leaky pgate pull-up
   A pull-up from the boosted top plate, gated by sample, conducted in sample with a Vsg of
   vin, which drained the boost and raised the on-resistance at 0.7 V to 650 ohm at tt.
   Pulling pgate up from vdd keeps its Vsg at zero while sampling.

Crowbar at the rising edge of sample
   The delayed pull-down fought the boost for a few ns, drained about 50 mV of boost and
   kicked the bottom plate 0.2 V below ground. A stacked NMOS driven one stage after sample
   now releases the pull-down and the bottom plate at once.

Idle leakage of 169 nA at ff_hot
   pfet_01v8 devices at L = 0.15 um leaked, mostly the boost transfer device. Moving it, the
   pgate pull-up and the inverter PMOS to L = 0.35 um brought the idle current to 0.13 nA.

Comparator
----------

Latch load depended on the decision
   The StrongARM outputs drove NOR SR-latch gates directly, so the load on each side depended
   on the stored state. That gave a systematic offset above 0.6 mV at the preamplifier output
   and the same wrong decision every time. Equal inverters now buffer both outputs into a NAND
   latch.

Kickback through the input pair's drains
   The latch's common-mode kick on the preamplifier outputs (90 to 185 mV) reached vin and
   vout through the pair's gate-drain capacitance, 0.6 mV after settling. A cascode with its
   gate at vss isolates the pair's drains.

Kickback through the wells
   With the cascode well, and later the pair's own well, on the pair's common source, the kick
   still coupled through the well to the gates (about 40 uV settled, 65 uV at ff_hot). Both
   wells now sit on vdd. The body effect raised the cascode, which also gave the pair about
   0.1 V more headroom. The settled kick is now a few uV.

Latch noise too high
   The first latch had an lvt pair at large overdrive and a fast tail, which gave up to 86 uV
   rms of input noise at ff_hot. A standard-Vt pair, a 2 um tail, 75 fF on the integrating
   nodes and 530 fF on the preamplifier outputs bring the estimate under 100 uV.

Noise estimate at the balance point
   A .noise analysis with strobe held high gave nonsense, because the latch is regenerative
   there. The estimate now adds the preamplifier's output noise, referred to its input, and the
   white noise of the latch pair biased in its integration phase over 1/(2 t_int).

Noise margin at the low-R corner
   At ff_hot the preamplifier's gain was only 4.2, because its res_high_po loads are lowest
   there, so the latch's share of the .noise estimate (69 uV) was as large as the
   preamplifier's (70 uV), and the total was 98.4 uV. The loads are now 100 um long (about
   80 kohm at tt), which lifts the gain to 5.5 at ff_hot and moves the preamplifier's pole to
   48 to 71 ns. The comparator bench gives 52.6, 44.5 and 72.0 uV at tt, ss_cold and ff_hot
   with the comparator extracted, against the project's 90 uV.

Benches and logic
-----------------

Icarus time reversal in the hold bench
   When ngspice rejected an analog step that ended on a clock edge, it stepped back in time
   after Icarus had already processed the edge. The shim stopped with a time reversal and the
   logic lost its output events, so calibration ended with a wrong code. The logic's inputs
   now change only on exact clock edges (the asynchronous inputs are retimed in XSPICE
   flip-flops on the falling edge), and a tick source puts an analog time point 1 ps before
   every edge, so the step that lands on an edge is 1 ps long and is never rejected.

Tick cost
   A free-running clock with its ticks took 1,360 time points every 2 us of idle hold and
   4.3 minutes a run. The bench now runs the clock for calibration and around each refresh
   only, on one 100 ns grid, with ticks limited to those windows (pulse sources with a count).

Hold deck over its 90 s budget
   On the extracted core with the third trim DAC, one hold deck at tt takes 102 to 104 s on
   one thread under signoff, against 74 s on the extracted core with the first-cut DAC and a
   budget of 90 s. The time points did not grow (12,200 in both), so the cost is per point:
   the DAC now has twenty separate reference units, a twelve-segment drop resistor and two
   cascodes, and the extracted core adds 162 capacitors. Calibration holds 62% of the points
   and the idle stretches about 5%. Starting the clock 0.3 us later and stopping each refresh
   clock two cycles earlier took 4% of the points away with no measurable gain in time, so
   the bench was left as it was. The deck stays over budget, and CI still fits in 30 minutes
   on 8 cores.

Hold deck at 195 s with every block extracted
   Once the comparator and the trim DAC were drawn, one hold deck at tt took 195 s on one
   thread, and 57% of its 12,204 time points fell in the 6.5 us of calibration. Two causes
   were found. The Sparse solver spent 14% of the deck in factoring the larger extracted
   matrix, and every clock edge in calibration cost about 15 time points only to grow the
   step back from the 0.1 ps that the 1 ps tick ramp leaves behind. The transient benches
   now use KLU, which gives the same held errors to the last printed digit (0.620049 mV at
   ff_hot with either solver) and cuts the deck by 15 to 22%. The calibration tick ramps over
   100 ps, and calibration lands on the same code at every corner. The refresh-window ticks
   stay at 1 ps, because a 100 ps ramp there moved the held error at ff_hot from 0.620 to
   0.630 mV, which is only the integration error of another time grid but more than the
   0.01 mV that a cheaper bench may move a figure.

Operating points ended in gmin stepping
   Under the HSPICE compatibility mode that signoff sets for the kit, ngspice solves every
   point of a DC sweep as a fresh operating point, and the trim, model offset, monotonic and
   range benches step codes through 64 of them. The direct Newton attempt from the junction
   guess never converges on the buffer's unity-gain loop (nor on the DAC alone, with its
   replica loop), even with 1,000 iterations or nodesets on the loop's nets, so each point
   spent 100 iterations before dynamic gmin stepping found it. Those decks now set noopiter,
   which goes straight to gmin stepping. The answers agree with the old ones to 8 digits or
   better (offset tables identical, trim figures to 10 digits), and the runs take 19 to 51%
   less time (model offset deck 185 to 149 s, trim run at 85 C 89 to 72 s, DAC-alone
   monotonic run 34 to 17 s). KLU made these decks slower, so they keep Sparse.

Trim mismatch runs swept every code
   The trim bench's twelve mismatch runs judge only trim_carry, which reads codes 0, 31, 32
   and 63, but each run solved all 64 codes and the quarter-step shift. The mismatch runs
   now solve those four codes, about 10 s a run in place of about 70 s, and give the same
   carry errors to the last printed digit. Every operating point starts afresh, so a code
   reads the same whether its neighbours were solved or not.

Warm-up bench lost its logic in another folder
   The warm-up bench writes its own decks from the hold bench, and named the logic's
   co-simulation file by its absolute path. ngspice lowercases that path in the .model card,
   so in a clone whose path had capitals the calibration deck ran without logic and the bench
   stopped with "calibration did not finish". The file is now linked into the run folder and
   named there, as signoff does for plain decks. The bench also writes the deck's includes
   out and drops its own copy of grest_core, which the extracted netlist supplies.

Refresh request lost during a window
   grest_ctrl cleared its request flag on every cycle of a sample window, and the clear took
   priority over a new rising edge of refresh, so a request that arrived during a window was
   dropped. The logic bench's case of requests at cycles 100 and 104 after reset got one
   window instead of two. The flag is now cleared only as its window opens, and a new edge
   always sets it, so the second request gets the window that follows (cycle 108).

Model parameter file read without checks
   The model's loader stopped silently at a comment line and left every table at zero, and it
   accepted a file with a parameter missing or with a table of the wrong length. The loader
   now skips comment lines, and stops on an unknown name, a repeated name, a wrong count or a
   parameter that never appears.

Offset tables by one operating point a code
   The first model bench swept the trim codes with one .op each, and every .op began with
   gmin stepping, so a sweep of 128 codes took 72 s on one thread. The code is now one swept
   source split into bits by behavioural sources ahead of the kit buffers, and a DC sweep
   carries each code on from the last. That took a sweep of both cal states to 53 s, and the
   mismatch runs leave the cal-high sweep out.

Offset table of one row
   The first offset deck kept its tables in the constants plot and wrote them with wrdata,
   which writes as many rows as the plot's scale has points, here one. The model bench then
   stopped on a table of the wrong shape, as it should. The sweeps now write from the DC plot,
   whose scale is the code, and the preamplifier pair is written against a scale of its own.

Comparator bench title
   The model bench writes its block runs from the project's benches, and stopped at the
   comparator bench, whose title line did not start with an asterisk. The title line now
   starts like every other bench's.

Flow results moved with the run folder
   Yosys records the source paths relative to the folder it runs in, and those names changed
   the synthesised netlist, so the same RTL gave 73.15 ns and 0.114 ns of setup and hold slack
   in one folder and 73.90 ns and 0.094 ns in another. flow/run_flow.sh now copies the RTL into
   the work folder first, and every folder gives the same database.

OpenROAD stopped in the fanout count
   The OpenROAD build on this machine crashes with signal 11 when it counts fanout violations
   after slack has been computed. The flow's report runs report_check_types first, which
   avoids it. The flow's own `make run` pipes OpenROAD through tee and hides its exit status,
   so the script reads four marker lines that the report prints last and fails without them.

Trapezoidal ringing in the stress bench
   The trapezoidal method rang on fast logic edges and showed logic nodes at 2.2 V, which read
   as overstress. The stress bench uses Gear integration.

Array bench hung in the co-simulation
   The first array deck gave its logic one 45-bit output vector, and ngspice stopped advancing
   at the first clock edge. The Icarus shim keeps each port of the module in one 32-bit word,
   so the bits above 31 never arrived. grest_array_cosim.sv now has two output ports (the
   cells' 30 control bits, and dac_code, ready, the resets and cal_done in 15 bits), which the
   deck lists one after the other as one vector.

Array bench at 22 minutes
   With the hold bench's settings the three-cell deck took 1,332 s of CPU at tt and 29,995
   time points, against a 15-minute budget. The DAC's B source on bare bridge outputs took
   about 13 Newton iterations a point, and a 1 kohm load on each code bit brings that to 3.4.
   The deck then sets xtrtol to 7 (ngspice's default truncation error factor, where the hold
   bench keeps 1) and ramps the clock ticks over 500 ps in calibration and 100 ps in the
   rounds, which gives 18,144 points and 866 s on a quiet machine, with every held error within
   0.013 mV of the reference run at tt. Larger factors were tried and rejected: xtrtol 20 let
   two cells calibrate to other codes, xtrtol 70 moved the held errors by about 0.15 mV, and
   reltol 1e-3 changed the codes. About 8.7 ms of each Newton iteration is device evaluation
   (three cells of 364 MOSFETs, 240 of them in the trim DAC, and 30 kit buffers), and four
   calibrations make most of the points. Under load the deck takes 939 s, just over its budget.

Model
-----

The real-number model (model/grest_model.sv) takes every table and constant from block runs
that its bench makes on the extracted core at the corner. Figures below come from `signoff sim
signoff/grest.toml model --corner tt`, extracted core, with the model in Icarus.

Independent bit draws broke the DAC
   The first many-draw run drew an error for each trim bit on its own, with the spread of the
   least-squares bit weights over ten mismatch runs of the offset deck. Bit 5 then had a sigma
   of 2.78 mV, about 3.7 steps, so a part's carry from code 31 to 32 could fall several steps
   and the median part's worst held error came out at 1.39 mV, with 11.3 mV at the worst of
   1,000. The spread is not a bit error. The replica that sets the step moves every bit
   together, and the mismatch runs show a common scale of 11.2% sigma with residuals of only
   6 to 26 uV a bit. The model now draws a scale for the whole DAC and a small residual for
   each bit, and the same 1,000 parts give a median of 0.56 mV and a worst of 1.08 mV.

Hold parameters fitted from one block run
   The line's coupling, the settling tail and the dependence on the value held before are
   fitted together from eleven holds at code 32, each setpoint reached once from below and
   once from above, with the line stepped to the far end 2.5 us after each fall. At tt the
   fit leaves 2.0 uV rms, with a coupling of 65 ppm of the line's move, a tail of
   -0.56 mV per volt of step with an 880 ns time constant and a standing term of 0.43 mV per
   volt. The model then agrees with the hold deck within 0.029 mV on the worst held error
   (0.378 against 0.349 mV), at the code that both searches chose (34).

Droop window took in the next setpoint
   The hold block run's droop window ran to 5.4 us after each fall, but the line moves to the
   next setpoint at 5.2 us. With the comparator drawn, vin and vout couple by about 5 fF inside
   it (2.9 fF between the two input wires, the rest through the swap nodes), so that move kicks
   vout by up to 0.4 mV for about 50 ns, and the droop slopes read up to 180 uV/us. The fit
   then put the tail at 2.4 us and the line's coupling at 611 ppm, and the model missed the
   hold deck by 0.47 mV at tt. The window now ends at 5.1 us, and each droop is taken with
   what is left of the tail removed, in three rounds with the tail fit. On the same block run
   the fit gives a coupling of 81 ppm, a tail of -0.56 mV/V at 880 ns and 3.0 uV rms, as with
   the comparator's schematic. A unit test puts a kick at every move and holds the fit to its
   known droop and coupling.

Array run of the model at 22 s an array
   The first run of grest_sequencer with 64 models took 22 s of CPU for each array of 64 parts
   in Icarus, and the recalibration run is six times as long, which would have made the two
   array runs of the model_draws bench about 15 CPU-minutes. One update of a model's output
   cost 65 us, because every call worked out the code's offset (six bit weights) and both
   setpoint tables again, and all 64 models update at every move of the line. The model now
   keeps the held value's static terms until the held input, the code, cal, the temperature
   set or the part changes, and the array bench turns off the model's 1 us refresh grid,
   because it reads every output through update() at its probes. An update then costs 17 us,
   and the two runs take 7.7 and 29 s an array (1.6 minutes for 1,024 parts of each on six
   threads). The model's other runs (many draws, cold to hot, the 64-level transfer and the
   hold deck's sequence) print the same output to the last digit before and after.

Buffer
------

Input pair could not follow 0.2 V at ff_hot
   With its n-well on the common source, the lvt pair's Vsg at ff_hot is only 0.18 V, so a
   0.2 V input put the common source at 0.38 V, below the lvt mirror's 0.43 V gate level, and
   the pair left saturation. The pair's n-well now sits at vdd. The body effect lifts Vsg to
   0.42 V at ff_hot, while at ss_cold with a 0.7 V input the common source is close to vdd and
   the tail keeps 96 mV of margin. This departs from the plan, which tied the well to the
   common source.

Supply rejection lost through the pair's well
   With the well at vdd, the hold bench's supply rejection fell to 29.3 dB at 1 MHz (tt). The
   pair's gate-to-well capacitance, about 130 fF in weak inversion, couples vdd onto the
   floating 2 pF hold node, while the buffer itself rejects 64 dB with vhold held. The well is
   now fed from vdd through 200 kohm (res_high_po) with a 4 pF gate capacitor to vss, a pole
   near 200 kHz. With the gate capacitor of the next entry the psrr bench gave 44.7 dB at tt
   and 45.8 dB at ss_cold, and with the final MIM it gives 44.5, 47.4 and 42.0 dB at tt,
   ss_cold and ff_hot.

Well filter capacitor over 1.98 V
   The first well filter used a 4 pF nfet_01v8 gate capacitor. The stress bench then found it
   above 1.98 V for 1.5 us at ff_hot, because the well sits at vdd (1.98 V) and the input step
   kicks it about 16 mV higher through the pair's gate-to-well capacitance. The filter
   capacitor is now a 4 pF MIM, and the longest time any device spends above 1.98 V is 0.6 ns
   (stress bench, ff_hot).

Low first-stage gain at L = 0.5 um
   The pair's output conductance (about 2.4 uS a device) left the first stage at 24 dB and
   the loop at 62 to 69 dB. The pair now has L = 1 um, which gives 75 to 78 dB of loop gain
   and a follower error that moves by less than 0.09 mV over 0.2 to 0.7 V. This is longer
   than the plan's 0.35 to 0.5 um.

Systematic offset from the driver's current density
   With the driver at another current density than the mirror, trimb sat 30 mV away from
   trima, and through the pair's output conductance that gave 2 to 3 mV of offset that moved
   with the input. The driver now runs at the mirror's current density.

Held error moved with the setpoint
   The first cut's hold bench read -0.33 mV at 0.2 V and -0.94 mV at 0.7 V at tt. A short
   grest_cell deck with the trim forced to code 33 (the tt landing) takes it apart. It samples
   a previous value, holds it for 7 us, samples the new setpoint in one 500 ns refresh window
   and reads vout 0.2, 0.5, 1, 3 and 10 us after sample falls. Three parts show up.

   The setpoint part is what is left with the pair's n-well tied hard to vdd: -0.607, -0.657
   and -0.748 mV at 0.2, 0.45 and 0.7 V, whatever came before. It is the follower's finite
   gain and common-mode rejection (the range bench's 0.08 mV) plus the change of the switch
   pedestal. It is in place 0.2 us after sample falls and stays, and we leave it alone.

   The previous-value part comes from the well filter. A sampled step from 0.2 to 0.7 V kicks
   the well 12.3 mV up through the pair's gate-to-well capacitance. The 200 kohm, 4 pF filter
   (0.8 us) has taken back less than half of it when the 500 ns window closes, and the rest
   reaches the floating vhold through the same capacitance while the well recovers. The error
   then runs from -0.84 mV at 0.2 us to -1.20 mV at 10 us, 0.45 mV past the stiff-well value,
   and the reverse step gives +0.41 mV. That is about 0.9 mV for each volt of step, with the
   sign of the new value less the previous one, and it settles in about 3 us.

   The line part is the move of the line during the hold. A 0.25 V move shifts vout by
   0.036 mV (0.144 mV/V), and without the schematic's 0.3 fF estimate from vin to vhold the
   same move gives less than 0.002 mV. All of it was the estimate, and the drawn core has
   0.15 fF instead.

   The filter's time constant can't shrink, because the rejection at 1 MHz needs its pole, so
   at a fixed time constant the previous-value part only falls with the ratio of the pair's
   gate-to-well capacitance to the filter capacitor. The filter is now 7.3 pF (four 30 um MIM
   units) with 110 kohm, still 0.8 us. The same deck gives -0.25 mV for the step from 0.2 to
   0.7 V and +0.22 mV for the reverse, with a kick of 6.8 mV, and the psrr bench still reads
   44.3 dB at 1 MHz and 38.7 dB at 10 MHz at tt. With this filter and the core's wire-load
   estimates removed, the hold bench at tt (schematic, first-cut DAC) spans -0.33 to
   -0.66 mV in place of -0.33 to -0.94 mV.

Layout
------

vin faced vhold inside the switch
   The first drawing of grest_core extracted 0.34 fF from vin to vhold, over the 0.3 fF that
   the held-error budget allows. Nearly all of it was the main switch's own source and drain
   strips, each covered in metal 1 and facing the other across the gate. The strips of Mmain
   now stay on local interconnect, vin is contacted at the bottom of the source and vhold at
   the top of the drain, and vhold leaves sideways past a grounded metal 3 line into the hold
   capacitor's metal 4 bar. The extracted coupling is 0.153 fF, and 0.147 fF once the core was
   compacted.

Snake resistor came out short
   Magic extracts every turn of the res_high_po snake a fraction of a um short, and by a
   different amount for different segment lengths. The well-filter resistor drawn in 8 turns
   extracted as 108.5 um against 110 um, outside the 1% that LVS allows, and in 7 turns its
   far end landed on a local-interconnect stub below the minimum area. The script lengthens
   the straight parts by 0.248 um a turn, which holds in 10 and 12 turns, and the resistor is
   drawn in 10.

Comparator kick through strobeb
   The first drawing of grest_comparator left 530 uV of kick at the decision (comparator
   bench, against 100 uV). strobeb ran past the preamplifier's tail and bias nodes, and the
   enb tracks lay beside it, so each strobe reached vbp, which the comparator shares with the
   buffer. strobeb now runs on metal 4 along the block's left edge and up the axis, with the
   strobe inverter outermost, and the kick is 1 to 14 uV.

Comparator offset from one coupling
   strobeb ran along la's gate track only, which gave la 0.18 fF more coupling to it than lb
   and a systematic offset of -0.75 mV at ff_hot. strobeb now runs between la and lb in both
   latch rows, with vdd tracks outside them. The offset without mismatch is 0.03 to 0.26 mV,
   and la and lb carry 13.58 and 13.37 fF. A long pb riser also put 0.5 fF onto cn until
   grounded lines were drawn beside cp and cn.

Snake loss depends on the segment
   The core's correction of 0.248 um a turn left the comparator's 100 um loads, drawn in
   10.3 um segments, at 99.21 um, because the loss there is 0.332 um a turn. Each script now
   carries the figure for its own segment length.

n-tap reach in the unit array
   With taps on its ring only, the middle of the trim DAC's 31-column unit array lay more
   than 15 um from an n-tap, which Magic flags (LU.3). Every row of units now has an n-tap
   strip at both ends.

Rows stacked without a gap
   Rows of the trim DAC stacked at the 0.5 um track pitch put the last source-track via of
   one row against the first gate-track via of the next and shorted rdiode to vdd. The rows
   are now 0.5 um apart, and the DAC's two columns became one, which also took its area from
   14,636 to 11,638 um2.

Step fell 2 to 3% once drawn
   The replica pair is drawn as a 2x2 centroid in 5 um fingers and its loads in 6 um
   fingers, and the kit's lvt models give those fingers other parameters than the single
   W = 20 and 24 um devices of the schematic. On the DAC alone at ff_hot and 0 C, splitting
   the pair moved the step by -2.4% and splitting the loads by -0.85%, and trim_range_high fell
   to 21.55 mV. The schematic now draws the fingers, and MDROP at W = 2.08 um puts the step
   back, with trim_range_high at 22.06 mV at ff_hot (trim bench, DAC extracted).

vbp route to ground cost 3 dB at 10 MHz
   With every block extracted, grest_cell's route estimates took over the wiring between the
   blocks. The first estimate put the 24 fF of the vbp route (core to DAC and comparator) to
   vss, and the psrr bench at tt fell from 33.1 to 30.2 dB at 10 MHz, because a bias gate held
   to ground lets the supply ripple through the Vsg of every PMOS source on vbp. The vbp route
   runs over the vdd rail instead, and its estimate is to vdd.

Trim DAC
--------

Unit length beyond the model bins
   An L = 50 um unit has no model bin, so the first cut built each unit from four
   L = 18 um devices in series.

Reference built from a wide diode
   A single W = 16.8 um reference diode against W = 0.42 um units gave steps of 0.61 mV at ss
   and 0.85 mV at ff, because Vt depends on width. The reference is now built from units
   identical to the DAC's.

Slow start-up of the first cut
   The first cut's units hung about 19 pF of gate on one node fed by 250 nA, so after a supply
   ramp the DAC took tens of us to come up. In the hold bench calibration then saw no trim at
   all (every code gave the same output) and the holds drifted as the DAC woke. The rework
   uses PMOS units near 170 nA (pfet_01v8 0.84/20, one device each) whose summed side currents
   pass a 1:4 splitter into the mirror, and a reference made of the same units. The step now
   settles within 0.01% by 6 us after a 1 us supply ramp, the cell has 102 MOS devices in
   place of 323, and the trim bench runs in 47 s in place of 5 minutes. The hold bench releases
   reset 9 us after the supply is up.

Splitter in triode at ff_hot
   The first splitter (pfet_01v8_lvt W=2 L=2, gate at vss) left its output device about 40 mV
   of Vsd at ff_hot and 85 C, which pushed it into triode and the step drift to 12% at tt.
   With L = 4 um the sum nodes sit well above trima at every corner.

NMOS steering switches at ss_cold
   With 0.85 to 0.94 V on the sum nodes, lvt NMOS steering switches kept only about 0.7 V of
   Vgs after body effect at ss_cold. The bit-5 node rose to 1.41 V, its units went into
   triode, and the step fell to 0.26 mV with a six-step carry error. PMOS lvt switches with
   their n-well on the bit node have the splitter's Vsg and conduct at every corner.

Step rose 10 to 12% from 0 to 85 C
   The first cut blamed the resistor's temperature coefficient alone, which explains less than
   half. An operating-point sweep of the trim bench at code 32 and tt splits the step's rise
   from 0.697 mV at 0 C to 0.767 mV at 85 C (+10.0%) into four factors. The replica current
   through MRX falls 8.7% while the main pair's 1/gm rises 14.0%, which leaves +4.1% from the
   drop across RDELTA (25.1 to 26.2 mV, the body's tc1). The copy ratio of MCOPY to MRX rises
   3.4%, because MCOPY's drain sits on vunit (0.52 to 0.63 V) while MRX's falls (0.47 to
   0.41 V). The splitter's share into trima rises 2.0%, because its output device drains into
   trima with 0.26 to 0.19 V across it while the dump devices drain to vss. Together they give
   +9.8%, and ss_cold and ff_hot split the same way (+10.8% and +9.7%).

   The third design attacks each factor. Cascodes on vbn hold the drains of MRX and MCOPY near
   0.2 V, so the copy ratio stays within 0.02%. The dump devices of both sides drain into a
   diode the size of MLOADA, so every splitter device sees trima's drain voltage and the share
   moves by -0.3%. RDELTA is twelve short W = 0.69 um segments, about half of each a contact
   head that carries no temperature coefficient in the kit model, so the drop rises 2.2%. The
   replica pair runs at W/L = 10 against the main pair's 26, so its gm falls a little faster
   and takes up the rest. The trim bench now gives a step drift of -0.01 to +0.35% and a
   correction drift of at most 0.124 mV over the three corners (schematic, trim bench).

End codes stepped 15 to 20% above the mean
   With one side empty, its sum node fell below trima, so that side's splitter ran in triode or
   even pulled current back out of trima, while the dumps on vss stayed saturated. The dump
   diode of the previous entry cures this too. The largest local step is now 1.03 times the
   mean, which is the input pair's own bow over the range.

Replica tail short of headroom at ss_cold
   With the replica gates at 0.62 V, MRTAIL kept only 0.29 V at 0 C, and the step drifted 1.4%
   at ss_cold. A wider MLEVEL (W = 12 um) puts the gates at 0.50 V, and the drift at ss_cold
   falls to 0.3%.

Step follows the poly sheet resistance (open)
   The step is set by the 10 uA bias input times RDELTA, so it follows the res_high_po corner.
   The first cut looked nearly flat across corners only because its copy ratio followed vdd
   (-4.7% at ss_cold, +4.9% at ff_hot) and happened to cancel the resistor (+8% and -11%).
   With the cascodes in place the step is 7% above tt at ss_cold and 9% below at ff_hot, and
   it is centred so that ff_hot keeps its 22 mV range. Rows trim_step and trim_local_step stay
   unmet after three recorded attempts. A bias current referred to the same poly would narrow
   the spread (a trial with the bias scaled as 1/R gave 0.752 to 0.801 mV), but the bias comes
   from outside the cell.

Carry error of the drawn DAC (open)
   With the DAC extracted, trim_carry reads -0.153 step at tt, 0 C and sample 2, against
   -0.15 (trim bench, signoff/grest.toml with every block extracted). The schematic's sample
   set reads -0.137 at worst, and the two are different draws. The step from code 31 to 32
   trades bit 5's 32 units for the 31 units of bits 0 to 4, so its spread is sqrt(63) times a
   unit's. An operating point of 200 separate units at tt gives 0.85% a unit (pfet_01v8
   0.84/20 at 170 nA), which is 0.067 step for the carry, so the row's 0.15 step sits at 2.2
   sigma and not at the four sigma the plan sized for. In strong inversion at a fixed current
   the spread falls only with the channel length, and L = 20 um is the kit's longest bin. Two
   units in series halve it (0.46% in the same run) but need 0.16 V more Vsg, and at ss_cold,
   where vunit sits at 0.30 V, that turns off the cascode below the reference. Two in series
   at twice the width keep the overdrive but take four times the area and four times the gate
   capacitance on vunit, and twice the unit current takes 14 uA of the 100 uA budget. The row
   stays open in signoff/pending.

Quarter-step shift for calibration
   Both searches keep a bit while vout is below vin, so each truncates, and the rounded average
   of two truncations landed a whole step low: the first cut's trimmed offset at 0.45 V was
   -0.79 mV at tt with code 33 where code 34 gives almost zero, and negative at every corner.
   Two units in series (MCAL[1:0]) give half a unit's current, which the side-B splitter turns
   into a quarter step that lowers vout while cal (tied to enable in grest_cell) is high. While
   cal is low the same current goes to the dump node, so it never starts or stops and needs no
   settling. The trim bench reads the shift as -0.242 step at every corner (-0.250 to -0.234
   over six mismatch samples). Over the 18 mismatch samples of the hold bench (six a corner)
   the trimmed offset at 0.45 V was -0.691 to +0.030 mV with a mean of -0.384 mV before the
   shift (first cut, schematic). With the shift it is -0.477 to +0.445 mV with a mean of
   -0.123 mV on the schematic, and -0.482 to +0.263 mV with a mean of -0.072 mV on the
   extracted core. Without mismatch it went from -0.792, -0.458 and -0.853 mV at tt, ss_cold
   and ff_hot to -0.522, -0.162 and -0.039 mV (schematic) and -0.126, -0.535 and -0.380 mV
   (extracted).

Phase margin read past 180 deg
   The stability bench took the margin as 180 deg plus the unwrapped loop phase at unity gain.
   With the Miller capacitor on the diode side of the mirror (the planted fault fault_miller)
   the loop has a right-half-plane pole near 1 to 2 kHz, its phase rises from 0 to +136 deg at
   crossover, and the bench printed a margin of 316 deg, which passed, for a follower that
   oscillates rail to rail. The margin is now taken into -180 to 180 deg, which leaves the
   clean figures as they were and gives -44 deg for the fault.

Warm-up drift
-------------

The warm-up bench's worst part (tt, mismatch sample 4) calibrates to code 27 at 0 C and then
holds 0.7 V, its worst setpoint, 1.10 mV low at 85 C. We split it with two short decks run
under `signoff sim` at tt, samples 1 to 4, on the extracted core with the trim DAC and
comparator as schematics (before either was drawn). They are not kept. The decks keep
grest_cell's instance order, and ngspice printed the same threshold, capacitance and
resistance draws for every device as in the warm-up bench's own decks, so they see the same
part. One deck takes operating points with the trim forced and vhold driven, at 0 and 85 C.
The other repeats the last calibration sample and one hold at 0.45 V and 0.7 V with the code
forced, and finds the comparator's trip point in each swap state.

=================================================  =====  =====  ======
Part of the error at 0.7 V, sample 4 (mV)           0 C    85 C   change
=================================================  =====  =====  ======
Buffer at code 32, with the DAC's mean current       3.83   3.61   -0.22
DAC output at code 32                                0.24  -0.20   -0.44
DAC correction, code 27 less code 32                -3.51  -3.56   -0.04
Switch pedestal and tail at 0.45 V                  -0.78  -0.69   +0.09
Change from 0.45 to 0.7 V                           -0.35  -0.27   +0.08
Held error at 0.7 V                                 -0.57  -1.10   -0.53
=================================================  =====  =====  ======

The parts add up to the warm-up bench's figure within 0.4 uV. The comparator's residual is
0.2 uV at 0 C and 1.9 uV at 85 C, and it only matters through the code found at 0 C. Half of
the 1.10 mV is there already at 0 C: code 27 leaves -0.33 mV in the calibration state, where
code 28 would leave +0.34 mV, and the hold's pedestal is 0.06 mV more negative than at the
calibration strobe.

The drift itself is mostly the DAC's zero point. The step follows the pair's gm (0.704 to
0.713 mV), so the correction at code 27 moves only 0.04 mV, but the DAC's own output at
code 32, from which every correction is counted, moves 0.44 mV. At code 32 side A carries
one unit more than side B, and trimb sits 30 to 34 mV below trima, so side B's splitter
passes more than its share. As the splitters lose about 60 mV of headroom from 0 to 85 C,
side B's extra share grows from 15 to 46 nA and outweighs side A's extra unit, and the net
current at code 32 turns from +21 to -15 nA. The trim bench's drift row counts corrections
from code 32, so it can't see this. The buffer's own part moves only -0.01 to -0.22 mV over
samples 1 to 4, whatever the sign of their offsets, so it is not the drift of the pair's
random offset. Samples 1 to 4 split the same way (DAC zero point -0.35 to -0.50 mV). The
array's recalibration mode takes the drift back, and no row changes.

Crossed corners
---------------

The locked corners put slow devices with low supply and cold, and fast devices with high
supply and hot. signoff/crossed/ runs the shortest bench of each block at ten more
combinations within 1.62 to 1.98 V and 0 to 85 C (`make crossed`, outside CI): slow and hot,
slow and cold at high supply, fast at low supply both hot and cold, slow devices with low R
and C, fast devices with high R and C, and sf and fs at both ends. Figures come from one run
of both configurations, extracted core with the DAC and comparator as schematics, and device
margins on the schematic leaves. The whole cell calibrates in 55 cycles and meets every
locked row at every crossing, with a held error of at most 1.31 mV (fs_hot_high). Note that
in this kit sf gives fast NMOS and slow PMOS. The crossings take fs hot at 1.98 V only, and
fs at 85 C and 1.62 V, which they leave out, misses the specification's 2 mV held error at
0.2 V (next paragraph).

Follower span with a fast PMOS and a slow NMOS (open)
   At fs_hot_high with a 0.2 V input, the pair's Vsg is 0.48 V and the load's Vgs 0.51 V,
   which leaves the pair 0.17 V of drain-source voltage. Its output conductance rises to
   2.97 uS against 0.70 uS at 0.7 V, and with trimb 32 to 37 mV below trima (the driver runs
   at five times the loads' current density) the follower error spans -3.41 to -2.44 mV
   before trim. The span after trim is 0.96 mV against the 0.1 mV budget, and the hold bench
   reads -1.31 mV at 0.2 V. ff_hot_low (0.24 mV) and fs_cold_low (0.13 mV) miss the same
   way. At fs and 85 C the mechanism grows as the supply falls, and at 1.62 V, which the
   crossings leave out, the cell misses the 2 mV held error at 0.2 V, whether it is
   calibrated there or at 0 C. No binding row fails, because the specification's corners take
   NMOS and PMOS at the same speed. Three sizings were tried on the schematic (a 75 um driver,
   a 2 um pair with a 100 um driver, and doubled load, driver and dump widths); none kept
   every corner within 0.1 mV, and the best left 0.18 mV. The first stage needs more headroom
   at the low end, with trimb at trima, and stays listed in signoff/pending.

Trim range at low R (open)
   The step is the 10 uA input times the segmented drop resistor, so low R with slow devices
   or a low supply gives steps of 0.65 to 0.69 mV and ranges of 20.1 to 21.8 mV against 22.
   This is the cause behind the open trim_step row, and a bias referred to the same poly
   would fix both.

Trim drift with a fast PMOS at 1.62 V (open)
   At ff_cold_low and fs_cold_low the replica's current falls 11.2% from 0 to 85 C while the
   pair's 1/gm rises 13.8 to 14.5%, and the splitters run in triode, so side B takes 0.258 to
   0.278 of the current instead of 0.25. The correction drifts by 0.31 and 0.41 mV against the
   0.25 mV budget. The same devices at 1.98 V drift by 0.11 mV. Splitters held in saturation
   and a replica ratio tuned at this crossing are the fix, and it stays listed.

Array
-----

The array bench runs three grest_cell, every block extracted, with grest_array set to three
cells in one d_cosim instance. The line carries the other 61 cells' input capacitance
(91.8 fF each at 0.45 V, the imaginary part of the admittance at 1 MHz into vin of one
extracted cell in hold, 90 to 96 fF over the range, 75 fF of it the comparator's input stage
behind its swap gates) and the wire over 64 rows at a pitch of 121.77 um (366 ohm and 735 fF
of 1 um metal 3), in four sections with the three cells at the far end. The figures below are
`signoff sim` of the array bench at each corner on commit da9dc6f (the deck that `make array`
runs through signoff/array/grest_array.toml).

======== ================================ ============ ============ =========
Corner   Held error, cells 0, 1, 2 (mV)   Worst (mV)   Move (mV)    Cycles
======== ================================ ============ ============ =========
tt       +0.234, +0.224, -0.165           0.234        0.657        55
ss_cold  -0.110, -0.135, -0.479           0.479        0.638        55
ff_hot   -0.247, -0.139, -0.554           0.554        0.713        55
======== ================================ ============ ============ =========

The move is a kick of about 0.64 mV lasting about 10 ns on a held output when the line steps
by 0.5 V, and what remains once it has settled is 0.15 mV or less. The likely path is the
2.9 fF between the comparator's two input wires in the extracted comparator. The deck takes
18,144 time points at tt (18,072 at ss_cold and 17,822 at ff_hot), and 866 s of CPU on one
thread of a quiet machine, 939 s with other simulations running.

The array's logic (grest_sequencer with 64 grest_ctrl, about 21,000 nets) goes through the
stock flow in about 32 minutes on two threads, 23 of them in detailed routing, so it runs by
`make array-flow` outside CI (signoff/pending, array_flow_in_ci). In that run synthesis gave
18,425 cells (184,000 um2), placed at 37% of a 720 um square core (192,551 um2 of cells), and
detailed routing ended with an empty violation report. No whole run with its timing report has
been made yet, so the slack rows have no figure.

Array bench past its time-out in CI
   In the CI run of da9dc6f (six cores, with an OpenROAD run on two of them) the array deck
   had not finished after its 30-minute time-out, and grest.toml failed on its three rows.
   With every core taken and a model bench running six threads, the load was about 16 on six
   cores, and the deck, which takes 866 s alone, ran more than twice as long. The bench and
   its rows moved to signoff/array/grest_array.toml, which `make array` runs at the three
   corners, and signoff/pending says that CI does not run them (array_in_ci).

CI cost
-------

CI runs every configuration in signoff/ whole, and may run on a machine with two cores, where
a run must end within 120 minutes. The budget is 25 minutes on eight cores and 90 minutes on
two (110 once the array's bench and flow are in). The table gives what each bench, fault and
configuration costs on commit dde85c7, with the array logic and the new model_draws figure
taken on the final code (each under signoff while two or three other simulations ran). The
array bench (866 s at tt alone) and the array flow (about 60 CPU-minutes) run outside CI: its runs in one CI run, the CPU time (user plus
system) of one run at tt on one thread, and their product. Each bench was run alone with
`signoff sim -j 1 CONFIG BENCH --corner tt` under /usr/bin/time, up to six benches side by side on
cores 2 to 7 while a CI run held cores 0 and 1, so every core was busy and the figures are
higher than on a quiet machine. The hold deck at tt took 146 s here, 125 s with three runs
side by side, and 103 s alone on an idle machine (median of two whole-process runs). signoff's own set-up of about 10 s a call (the three extractions) is
taken off. A command bench counts every simulation that it starts.

.. list-table::
   :header-rows: 1
   :widths: 20 36 10 12 12

   * - Configuration
     - Bench, fault or check
     - Runs in CI
     - CPU s a run
     - CPU min in CI
   * - grest
     - hold (3 corners and 18 mismatch samples)
     - 21
     - 146
     - 51.1
   * - grest
     - warmup (a sample is two calibration decks and two hold decks)
     - 6
     - 257
     - 25.7
   * - grest
     - model_draws (18 block runs, two model runs of 1,000 parts, the array runs of 1,024 parts in two modes)
     - 1
     - 1,952
     - 32.5
   * - grest
     - array_logic, and fault_sequencer_overlap (the same bench)
     - 2
     - 40
     - 1.3
   * - grest
     - model (5 block runs and the hold deck, model runs)
     - 1
     - 475
     - 7.9
   * - grest
     - trim at 0 C without mismatch (two passes)
     - 3
     - 120
     - 6.0
   * - grest
     - trim at 85 C without mismatch
     - 3
     - 62
     - 3.1
   * - grest
     - trim with mismatch (four codes)
     - 12
     - 10
     - 2.0
   * - grest
     - acquisition
     - 6
     - 68
     - 6.8
   * - grest
     - droop
     - 3
     - 69
     - 3.5
   * - grest
     - psrr
     - 6
     - 22
     - 2.2
   * - grest
     - stability
     - 3
     - 3
     - 0.2
   * - grest
     - comparator
     - 3
     - 86
     - 4.3
   * - grest
     - current
     - 1
     - 24
     - 0.4
   * - grest
     - stress
     - 1
     - 126
     - 2.1
   * - grest
     - logic
     - 1
     - 7
     - 0.1
   * - grest
     - flow (OpenROAD, both its threads counted)
     - 1
     - 366
     - 6.1
   * - grest
     - fault_switch_on (hold at tt)
     - 1
     - 146
     - 2.4
   * - grest
     - fault_switch_on_model (model)
     - 1
     - 475
     - 7.9
   * - grest
     - fault_miller (stability) and fault_logic_search_b (logic)
     - 4
     - 3 and 7
     - 0.3
   * - grest_comparator
     - comparator_offset (12 with mismatch, 6 at the corners)
     - 18
     - 27
     - 8.1
   * - grest_trimdac
     - trimdac_monotonic (6 at the corners, 12 with mismatch)
     - 18
     - 26
     - 7.8
   * - grest_trimdac
     - fault_dac_unit (monotonic)
     - 6
     - 26
     - 2.6
   * - grest_core
     - core_acquisition
     - 6
     - 7
     - 0.7
   * - grest_leaves
     - range
     - 3
     - 4
     - 0.2
   * - all
     - DRC, LVS and extraction of the drawn blocks, fault builds, netlists, unit tests
     - 
     - 
     - about 5
   * - 
     - Total
     - 
     - 
     - about 190

The hold deck alone at tt, pinned to one core while the others were busy, takes 136.6 s of
CPU (median of three whole-process runs) against 166.1 s for the deck of 7eea5be, a ratio
of 0.814.

Three attempts were made on CI time, each measured on a clean clone with an empty HOME.

1. 2239cf5 and 7eea5be: the longest benches first, the configurations side by side, longer
   largest steps in the droop and current holds, the trim drift pass in runs without
   mismatch only, and the model bench in two parts. On a clean clone of 7eea5be CI took
   39 min 48 s and 281 CPU-minutes on eight cores, and 134 min 57 s confined to two. Our own
   run of 7eea5be, on a machine that also ran other simulations, took 44 min 10 s and
   274 CPU-minutes, and its figures are the reference for the attempts below.
2. 7871e0d: KLU in the transient benches, the model agreement bench at the run temperature
   alone (5 simulations in place of 9, also in its fault), fault_switch_on aimed at
   function_typical (one hold deck in place of three) and the short configurations on one
   job each. CI took 33 min 50 s and 238 CPU-minutes on eight cores. Its 100 ps clock ticks
   in the refresh windows moved function_corners at ff_hot by 0.0103 mV, so they went.
3. dde85c7: operating points straight to gmin stepping, the trim bench's mismatch runs at
   the carry's four codes, and the 100 ps ticks kept in calibration only. CI took 89 min 1 s
   and 176 CPU-minutes confined to two cores (for its first 40 minutes cores 2 to 7 ran the
   cost table's benches), and 25 min 23 s and 178 CPU-minutes on eight cores (a clean clone
   of 9cdf38f, the same code with its documents). The two-core run is within its 90 minutes,
   and the eight-core run is 23 s over its 25 minutes. Its spec check took 21 min 38 s and its
   faults 3 min 16 s. In the last two minutes of the spec check its simulations kept about six
   cores and then one busy, while the last warm-up samples (four decks in a row each) and the
   last trim runs ran out.

Tried and left out: .options bypass=1 (the held error at tt moved from 0.342 to 0.440 mV),
KLU in the operating-point benches (slower), no tick sources at all (Icarus stopped with a
time reversal), and more Newton iterations, nodesets or other gmin factors for the operating
points (no gain). The figures of attempt 3's CI run were compared with those of the CI run of
7eea5be row by row, and all 214 that both runs have lie within 0.01 mV or 1%, most of them
to the last printed digit. In attempt 2 one moved further, as said above.
