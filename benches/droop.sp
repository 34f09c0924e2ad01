* GREST droop bench: 100 us holds at 0.7 V and 0.2 V with the line at the other end
.include ../spice/grest_cell.spice
.include drivers.spice

.options reltol=1e-5 chgtol=1e-17 klu

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 10u

vdac dac 0 pwl(0 0.7 1.6u 0.7 1.605u 0.2 104.1u 0.2 104.105u 0.7)
rline dac vin 1k
cline vin 0 50f

xdut vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd vss grest_cell
cload vout 0 0.5p

vsample sample_in 0 pwl(0 0 0.5u 0 0.502u {vdd} 1.5u {vdd} 1.502u 0
+ 103u 0 103.002u {vdd} 104u {vdd} 104.002u 0)
vlow low 0 0
vhigh high 0 {vdd}
xdrivers sample_in low low low high low low low low low
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vdd vss grest_drivers

.tran 5n 205.1u 0 50n
.meas tran high_start find v(vout) at=2.5u
.meas tran high_end find v(vout) at=102.5u
.meas tran low_start find v(vout) at=105u
.meas tran low_end find v(vout) at=205u
.meas tran droop_high_mv param='(high_end - high_start) * 1000'
.meas tran droop_low_mv param='(low_end - low_start) * 1000'
.meas tran droop_mv param='max(abs(droop_high_mv), abs(droop_low_mv))'
.end
