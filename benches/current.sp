* GREST supply current bench: a refresh every 10 us, bias input included
.include ../spice/grest_cell.spice
.include drivers.spice

.options reltol=1e-4 klu

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 10u

vdac dac 0 pwl(0 0.45 9u 0.45 9.005u 0.2 19u 0.2 19.005u 0.7)
rline dac vin 1k
cline vin 0 50f

xdut vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd vss grest_cell
cload vout 0 0.5p

* the drivers have their own supply, so vsupply carries the cell's current alone
vlogic vlogic 0 {vdd}
vsample sample_in 0 pulse(0 {vdd} 0.5u 2n 2n 500n 10u)
vlow low 0 0
vhigh high 0 {vdd}
xdrivers sample_in low low low high low low low low low
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vlogic vss grest_drivers

.tran 2n 30.5u 0 20n
.meas tran supply_avg avg i(vsupply) from=10.5u to=30.5u
.meas tran supply_ua param='-supply_avg * 1e6'
.end
