Trim DAC first cut
==================

The first trim DAC sank its unit currents out of trima and trimb with NMOS units. A replica
of the buffer's input pair, unbalanced by a fixed drop across a res_high_po resistor, sent
its difference current into a wide reference diode, and every unit mirrored a fortieth of the
reference. There was no splitter, so each bit's units were steered straight into trima or
trimb by a pair of minimum NMOS switches. The design is the grest_trimdac schematic at
401d49c, the only commit that holds it.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Part
     - Devices
     - Notes
   * - Units
     - 63 units, each four nfet_01v8 W=0.42 L=18 in series (MU0 to MU5)
     - L = 50 um has no model bin
   * - Reference
     - MREF0 to MREF3, four nfet_01v8 W=16.8 L=18 in series
     - 40 units wide, fed by MPREF and MPCOPY (pfet_01v8 W=2 L=2)
   * - Replica pair
     - MRA and MRB pfet_01v8_lvt W=26 L=1, tail MRTAIL pfet_01v8 W=4 L=1 (5 uA)
     - loads MRLOADA and MRLOADB nfet_01v8_lvt W=12 L=1.5
   * - Difference current
     - MRX nfet_01v8_lvt W=8 L=1.5, copied 1:1 by MCOPY (W=8 L=1.5)
     -
   * - Drop
     - MDROP pfet_01v8 W=2 L=1 (2.5 uA) into RDELTA res_high_po W=1 L=28.8
     - about 30 mV of imbalance, MLEVEL nfet_01v8_lvt W=2 L=2 below it
   * - Splitter
     - none
     -
   * - Steering
     - MSTEERA and MSTEERB nfet_01v8 W=0.42 L=0.15 for every bit
     -

Run
---

Neither trim_step nor trim_local_step existed while this DAC was in the design, and no run of
the trim bench on it was kept. The only step figures come from short block decks on the
schematic, which are not kept. They were written down at e89fe25 (Design notes, section Trim
DAC, entry "Reference built from a wide diode"). Their supply and temperature were not kept
either, so they cannot be placed at 0 or 85 C.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_step (mean step), mV
     - trim_local_step (largest step), mV
   * - tt, 0 and 85 C
     - not kept
     - not kept
   * - ss_cold, 0 and 85 C
     - not kept, 0.61 at ss in the block deck
     - not kept
   * - ff_hot, 0 and 85 C
     - not kept, 0.85 at ff in the block deck
     - not kept, at least 0.85 at ff

The largest step between neighbouring codes can never be smaller than the mean step or any
single step, so at ff it was at least 0.85 mV, above the row's 0.75 mV.

The drift of the step from 0 to 85 C was not kept for this design. A rise of 10 to 12% has
been quoted for the first cut, but every kept run that shows it was made on the rework's DAC
(see Trim DAC rework), and trim_drift was not kept either.

Why it was dropped
------------------

The threshold voltage depends on the device width, so a W = 16.8 um reference against
W = 0.42 um units made the step follow the process corner, from 0.61 mV at ss to 0.85 mV at ff.
The units also hung about 19 pF of gate on one node fed by 250 nA, so the DAC took tens of us
to come up after a supply ramp. In the hold bench the calibration then saw no trim at all,
with every code giving the same output, and the holds drifted as the DAC woke (Design notes,
Trim DAC, "Slow start-up of the first cut"). Both faults led to the rework.
