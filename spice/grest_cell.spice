* grest_cell: hold core with its trim DAC and calibration comparator
.include grest_core.spice

.subckt grest_cell vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd vss
xcore vin vhold vout sample ibias vbn vbp trima trimb vdd vss grest_core
xtrim d5 d4 d3 d2 d1 d0 enable trima trimb vbn vbp vdd vss grest_trimdac

* comparator sees vin on inp, so cmp is high while vout is below vin (swap low)
xcompare vin vout swap strobe enable cmp vbp vdd vss grest_comparator

* comparator input routes to vin and vout (estimate)
cvinroute vin vss 10f
cvoutroute vout vss 10f
.ends grest_cell
