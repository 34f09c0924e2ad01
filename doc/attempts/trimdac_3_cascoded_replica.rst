Trim DAC with cascoded replica
==============================

The third DAC keeps the rework's PMOS units, unit reference and 1:4 splitters, and goes after
each cause of the rework's drift. Cascodes on vbn hold the drains of MRX and MCOPY near 0.2 V,
so the copy ratio no longer follows vunit. The dump devices of both sides drain into a diode
the size of the buffer's MLOADA, so every splitter device sees trima's drain voltage. The drop
resistor is twelve short segments, and the replica pair runs at W/L = 10 against the main
pair's 26. Two units in series (MCAL) add the quarter-step shift that lowers vout while cal is
high. The design is the grest_trimdac schematic of b5fca42.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Part
     - Devices
     - Notes
   * - Units
     - 63 units, each one pfet_01v8 W=0.84 L=20 (MU0 to MU5)
     - as in the rework
   * - Reference
     - MREF[19:0], 20 units pfet_01v8 W=0.84 L=20, diode on vunit
     - fed by MCOPY nfet_01v8_lvt W=16 L=1.5 under the cascode MCASC (W=4 L=1)
   * - Replica pair
     - MRA and MRB pfet_01v8_lvt W=20 L=2, tail MRTAIL pfet_01v8 W=4 L=1 (5 uA)
     - loads MRLOADA and MRLOADB nfet_01v8_lvt W=24 L=3
   * - Difference current
     - MRX nfet_01v8_lvt W=8 L=1.5 under the cascode MRXC (W=2 L=1)
     -
   * - Drop
     - MDROP pfet_01v8 W=2 L=1 into RDELTA[11:0], twelve res_high_po W=0.69 L=0.6 in series
     - MLEVEL nfet_01v8_lvt W=12 L=2 puts the replica gates at 0.50 V
   * - Splitter
     - per side four pfet_01v8_lvt W=2 L=4, one into trima or trimb and three into the dump
       diode MDUMPLOAD (nfet_01v8_lvt W=12 L=1.5)
     -
   * - Steering
     - as in the rework, with MCALB and MCALD (pfet_01v8_lvt W=1 L=0.35) for MCAL[1:0]
     -

When the DAC was drawn (d3ad7c2), the replica pair became four W=5 L=2 fingers a side and its
loads four W=6 L=3 fingers, because the kit's lvt models give the fingers other parameters than
the single devices. The step fell 2 to 3%, and MDROP at W = 2.08 um put it back, with
trim_range_high at 22.06 mV at ff_hot (trim bench, DAC extracted, Design notes, Trim DAC,
"Step fell 2 to 3% once drawn").

Run
---

The row figures come from `signoff run signoff/grest.toml`, trim bench, on the extracted core
with the DAC as a schematic. They entered the pending list at bc0475b, and the CI run on
08ad9a6, with the same DAC netlist, gave the same ranges. The drift figures below are from that
CI run, where only their range over the corners was recorded.

The drawn DAC was judged again in the CI run of 7eea5be, with every block extracted. Its
figures are in the second table below.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_step at 0 C, mV
     - trim_step at 85 C, mV
     - trim_local_step at 0 C, mV
     - trim_local_step at 85 C, mV
   * - tt
     - 0.788
     - 0.788
     - 0.811
     - 0.808
   * - ss_cold
     - 0.844
     - 0.847
     - 0.867
     - 0.872
   * - ff_hot
     - 0.713
     - 0.715
     - 0.732
     - 0.731

With the DAC drawn and extracted (CI run of 7eea5be, trim bench, every block extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_step at 0 C, mV
     - trim_step at 85 C, mV
     - trim_local_step at 0 C, mV
     - trim_local_step at 85 C, mV
   * - tt
     - 0.783
     - 0.780
     - 0.802
     - 0.798
   * - ss_cold
     - 0.833
     - 0.831
     - 0.852
     - 0.853
   * - ff_hot
     - 0.713
     - 0.713
     - 0.732
     - 0.727

trim_step must lie within 0.71 to 0.75 mV and trim_local_step must stay at or below 0.75 mV.
The largest step is about 1.03 times the mean, which is the input pair's own bow over the
range. The dump diode also cured the rework's high end steps, because a side's splitter no
longer runs in triode when that side is empty.

.. list-table::
   :header-rows: 1

   * - Drift row
     - Limit
     - CI run on 08ad9a6
     - Trim bench on the schematic, while designed
   * - trim_step_drift
     - 1%
     - 0.08 to 0.42%
     - -0.01 to +0.35%
   * - trim_drift
     - 0.25 mV
     - 0.053 to 0.150 mV
     - at most 0.124 mV

The schematic figures are from block runs of the trim bench over the three corners, which are
not kept (Design notes, Trim DAC, "Step rose 10 to 12% from 0 to 85 C"). Before MLEVEL was
widened, the step drifted 1.4% at ss_cold and afterwards 0.3% (Design notes, Trim DAC,
"Replica tail short of headroom at ss_cold"). In the CI run trim_range_low
and trim_range_high read 22.0 to 27.2 mV, trim_carry -0.142 to 0.049 step and trim_cal_shift
-0.243 to -0.241 step, all within their rows.

Why it missed
-------------

The step is set by the 10 uA bias input, a quarter of which MDROP passes through RDELTA, so
it follows the poly sheet resistance. With the cascodes in place nothing cancels that, and
the step is 7% above tt at ss_cold and 9% below at ff_hot. We centred it so that ff_hot keeps
its 22 mV range, which leaves tt at 0.788 mV, above the window as well. A bias current referred
to the same poly would narrow the spread, and a block run with the bias scaled as 1/R gave
0.752 to 0.801 mV (schematic, not kept). The bias comes from outside the cell, so this stays
open.

The crossed-corner run (`make crossed`, outside CI, extracted core with the DAC as a
schematic) widens the spread to 0.649 to 0.928 mV for the mean step and 0.775 to 0.959 mV for
the largest step, with low R and slow or low-supply devices lowest.
