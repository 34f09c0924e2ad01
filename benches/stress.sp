* GREST device stress: 0.5 V line steps both ways as sample rises
.include ../spice/grest_cell.spice
.include drivers.spice

* gear keeps the trapezoidal ringing on fast logic edges from reading as overstress
.options reltol=1e-4 method=gear klu

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 10u

* shared DAC through 1 kohm, 5 ns edges that start with sample
vdac dac 0 pwl(0 0.2 1u 0.2 1.005u 0.7 2u 0.7 2.005u 0.2)
rline dac vin 1k
cline vin 0 50f

xdut vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd vss grest_cell
cload vout 0 0.5p

* first window charges vhold to 0.2 V, the next two take the steps
vsample sample_in 0 pwl(0 0 0.5u 0 0.502u {vdd} 0.9u {vdd} 0.902u 0
+ 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0
+ 2u 0 2.002u {vdd} 2.5u {vdd} 2.502u 0)
vlow low 0 0
vhigh high 0 {vdd}
xdrivers sample_in low low low high low low low low low
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vdd vss grest_drivers

.control
* Device-internal nodes (names with #) are left out, which cuts the raw file to a fifth.
* The kit buffers' internal node goes with them, so grest.stress needs --under xdut.
save nointernals
tran 0.2n 2.8u
write stress.raw
meas tran vhold_high find v(xdut.vhold) at=1.49u
meas tran vhold_low find v(xdut.vhold) at=2.49u
.endc
.end
