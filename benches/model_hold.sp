* GREST model block run: eleven holds at code 32, the line stepping to the far end of the range 2.5 us after each fall
.include ../spice/grest_cell.spice
.include drivers.spice

.options reltol=1e-4 klu

vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
ibias vdd ibias 10u

* each setpoint follows another, so the fit sees steps of both signs into every setpoint
vdac dac 0 pwl(0 0 1u 0.45 3.7u 0.45 3.705u 0.45
+ 7u 0.45 7.005u 0.2 9.7u 0.2 9.705u 0.2
+ 13u 0.2 13.005u 0.7 15.7u 0.7 15.705u 0.7
+ 19u 0.7 19.005u 0.2 21.7u 0.2 21.705u 0.325
+ 25u 0.325 25.005u 0.7 27.7u 0.7 27.705u 0.575
+ 31u 0.575 31.005u 0.2 33.7u 0.2 33.705u 0.2
+ 37u 0.2 37.005u 0.7 39.7u 0.7 39.705u 0.45
+ 43u 0.45 43.005u 0.7 45.7u 0.7 45.705u 0.7
+ 49u 0.7 49.005u 0.2 51.7u 0.2 51.705u 0.575
+ 55u 0.575 55.005u 0.2 57.7u 0.2 57.705u 0.325
+ 61u 0.325 61.005u 0.7 63.7u 0.7 63.705u 0.45
+ 67u 0.45 67.005u 0.2)
rline dac vin 1k
cline vin 0 50f

xdut vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd vss grest_cell
cload vout 0 0.5p

* 500 ns sample windows every 6 us, trim at code 32, comparator off
vsample sample_in 0 pwl(0 0 4u 0 4.001u {vdd} 4.5u {vdd}
+ 4.501u 0 10u 0 10.001u {vdd} 10.5u {vdd}
+ 10.501u 0 16u 0 16.001u {vdd} 16.5u {vdd}
+ 16.501u 0 22u 0 22.001u {vdd} 22.5u {vdd}
+ 22.501u 0 28u 0 28.001u {vdd} 28.5u {vdd}
+ 28.501u 0 34u 0 34.001u {vdd} 34.5u {vdd}
+ 34.501u 0 40u 0 40.001u {vdd} 40.5u {vdd}
+ 40.501u 0 46u 0 46.001u {vdd} 46.5u {vdd}
+ 46.501u 0 52u 0 52.001u {vdd} 52.5u {vdd}
+ 52.501u 0 58u 0 58.001u {vdd} 58.5u {vdd}
+ 58.501u 0 64u 0 64.001u {vdd} 64.5u {vdd}
+ 64.501u 0)
vlow low 0 0
vhigh high 0 {vdd}
xdrivers sample_in low low low high low low low low low
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vdd vss grest_drivers

.control
save v(vdd) v(dac) v(vout) v(sample)
tran 10n 70u 0 50n
write model_hold.raw
.endc
.end
