Trim DAC rework
===============

The rework turned the units into single PMOS devices near 170 nA that source current from
vdd. Each bit's units go to side A or side B through PMOS switches, and each side's sum
passes a 1:4 splitter, so a quarter of it reaches trima or trimb and the rest goes to vss.
The reference is a diode of 20 units identical to the DAC's, fed by a 2:1 copy of the
replica's difference current. The replica pair and its drop stayed as in the first cut, with
a shorter resistor. The design is the grest_trimdac schematic of 74611c5, and its netlist
stayed the same, device for device, up to b5fca42.

The design notes and the design review call this DAC "the first cut", because it was the DAC
of the cell's first complete sign-off run. These records count the attempts by the DAC alone,
so it is the second attempt here.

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
     - near 170 nA, one mismatch draw each
   * - Reference
     - MREF, pfet_01v8 W=0.84 L=20 mult=20, diode on vunit
     - fed by MCOPY nfet_01v8_lvt W=16 L=1.5, a 2:1 copy of MRX
   * - Replica pair
     - MRA and MRB pfet_01v8_lvt W=26 L=1, tail MRTAIL pfet_01v8 W=4 L=1 (5 uA)
     - loads MRLOADA and MRLOADB nfet_01v8_lvt W=12 L=1.5
   * - Difference current
     - MRX nfet_01v8_lvt W=8 L=1.5
     -
   * - Drop
     - MDROP pfet_01v8 W=2 L=1 (2.5 uA) into RDELTA res_high_po W=1 L=22.4
     - about 25 mV of imbalance at tt, MLEVEL nfet_01v8_lvt W=2 L=2
   * - Splitter
     - per side four pfet_01v8_lvt W=2 L=4 with the gate at vss, one into trima or trimb
       (MSPLITA, MSPLITB) and three into vss (MDUMPA, MDUMPB)
     - own n-well on the sum node
   * - Steering
     - MSWA and MSWB pfet_01v8_lvt L=0.35, W=1 for bits 0 to 2, 2, 4 and 8 for bits 3 to 5
     - n-well on the bit node

Two earlier forms were dropped before 74611c5 (Design notes, Trim DAC, "Splitter in triode
at ff_hot" and "NMOS steering switches at ss_cold", schematic). A splitter of W=2 L=2 left
its output device about 40 mV of Vsd at ff_hot and 85 C and drove the step drift to 12% at
tt. NMOS lvt steering switches kept only about 0.7 V of Vgs at ss_cold, and the step fell to
0.26 mV with a six-step carry error.

Run
---

The row figures come from `signoff run signoff/grest.toml`, trim bench, with every cell as a
schematic. They entered the pending list at 74611c5 and the README's results at 65e128d, and
the CI run on 6f45572 gave the same figures. Only the range over tt, ss_cold and ff_hot at 0
and 85 C was recorded. The figures of each corner and temperature were not kept.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt, ss_cold, ff_hot at 0 and 85 C
   * - trim_step (mean step)
     - 0.71 to 0.75 mV
     - 0.693 to 0.797 mV, not kept for each corner
   * - trim_local_step (largest step)
     - 0.75 mV
     - 0.815 to 0.961 mV, not kept for each corner
   * - trim_step_drift
     - 1%
     - 10.3 to 12.1%
   * - trim_drift
     - 0.25 mV
     - 2.2 to 2.7 mV

The same run read trim_range_high at 21.4 mV (ff_hot, 0 C) against 22 mV and trim_carry at
-0.172 step (tt, 0 C, sample 4) against 0.15 step.

An operating-point sweep of the trim bench at code 32 and tt took the drift apart (block deck
on the schematic, not kept, Design notes, Trim DAC, "Step rose 10 to 12% from 0 to 85 C",
written at 96cdf34). The step at code 32 rose from 0.697 mV at 0 C to 0.767 mV at 85 C
(+10.0%). This is the step at one code, not the mean over codes 0 to 63.

.. list-table::
   :header-rows: 1

   * - Part of the rise from 0 to 85 C, tt, code 32
     - Change
   * - Drop across RDELTA (25.1 to 26.2 mV)
     - +4.1%
   * - Copy ratio of MCOPY to MRX
     - +3.4%
   * - Splitter share into trima
     - +2.0%
   * - Sum
     - +9.8%

The same split gave +10.8% at ss_cold and +9.7% at ff_hot.

Why it missed
-------------

The drop across RDELTA rises with the resistor's temperature coefficient. MCOPY's drain sits
on vunit, which moved from 0.52 to 0.63 V while MRX's drain fell from 0.47 to 0.41 V, so the
copy ratio grew. The splitter's output device drains into trima with only 0.26 to 0.19 V
across it while the dumps drain to vss, so its share grew too. Over the corners the step
looked nearly flat only because the copy ratio followed vdd (-4.7% at ss_cold, +4.9% at
ff_hot) and happened to cancel the resistor (+8% and -11%).

The largest step sat at the end codes, 15 to 20% above the mean. With one side empty its sum
node fell below trima, so that side's splitter ran in triode or even pulled current back out
of trima, while the dumps on vss stayed saturated.
