* GREST supply rejection bench: 20 mV ripple on vdd while 0.45 V is held
.include ../spice/grest_cell.spice
.include drivers.spice

.param fripple=1e6
.options reltol=1e-5 klu

* ripple starts 1.5 us into the hold
vsupply vdd 0 dc {vdd} sin({vdd} 20m {fripple} 3u)
vground vss 0 0
ibias vdd ibias 10u

vdac dac 0 0.45
rline dac vin 1k
cline vin 0 50f

xdut vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd vss grest_cell
cload vout 0 0.5p

* the drivers stay on a quiet supply, so only the cell sees the ripple
vlogic vlogic 0 {vdd}
vsample sample_in 0 pwl(0 0 0.5u 0 0.502u {vdd} 1.5u {vdd} 1.502u 0)
vlow low 0 0
vhigh high 0 {vdd}
xdrivers sample_in low low low high low low low low low
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vlogic vss grest_drivers

.tran 1n {4.1u + 8/fripple} 0 {0.02/fripple}
.control
save v(vdd) v(vout)
run
write psrr.raw
.endc
.end
