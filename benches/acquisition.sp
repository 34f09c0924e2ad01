* GREST acquisition bench: 0.5 V line steps both ways as sample rises
.include ../spice/grest_cell.spice
.include drivers.spice

.options reltol=1e-4 klu

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 10u

* shared DAC through 1 kohm, 5 ns edges
vdac dac 0 pwl(0 0.2 1u 0.2 1.005u 0.7 5u 0.7 5.005u 0.2)
rline dac vin 1k
cline vin 0 50f

xdut vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd vss grest_cell
cload vout 0 0.5p

* boost capacitor charges first, then 0.2 V is acquired; long windows show the final value
vsample sample_in 0 pwl(0 0 0.5u 0 0.502u {vdd} 0.9u {vdd} 0.902u 0
+ 1u 0 1.002u {vdd} 3u {vdd} 3.002u 0
+ 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0)
vlow low 0 0
vhigh high 0 {vdd}
xdrivers sample_in low low low high low low low low low
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vdd vss grest_drivers

.control
save v(vdd) v(vin) v(vout) v(sample)
tran 1n 7.1u
write acquisition.raw
.endc
.end
