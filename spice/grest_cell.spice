* grest_cell: hold core with its trim DAC and calibration comparator
.include grest_core.spice

.subckt grest_cell vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd vss
xcore vin vhold vout sample ibias vbn vbp trima trimb vdd vss grest_core
xtrim d5 d4 d3 d2 d1 d0 enable trima trimb vbn vbp vdd vss grest_trimdac

* comparator sees vin on inp, so cmp is high while vout is below vin (swap low)
xcompare vin vout swap strobe enable cmp vbp vdd vss grest_comparator

* Routes between the drawn blocks (estimates): 0.08 fF/um of 0.3 um metal 2, over the
* lengths between the ports with comparator, core and DAC side by side, 2 um apart
cvinroute vin vss 8f
cvoutroute vout vss 18f
ctrimaroute trima vss 9f
ctrimbroute trimb vss 9f
cvbnroute vbn vss 10f
* vbp runs over the vdd rail, so a supply ripple leaves the PMOS sources' Vsg alone
cvbproute vbp vdd 24f
.ends grest_cell
