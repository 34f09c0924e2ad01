* grest_core acquisition: 0.5 V line steps both ways as sample rises, no trim current
.include ../spice/grest_core.spice

.options reltol=1e-4 klu

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 10u

* shared DAC through 1 kohm, 5 ns edges
vdac dac 0 pwl(0 0.2 1u 0.2 1.005u 0.7 5u 0.7 5.005u 0.2)
rline dac vin 1k
cline vin 0 50f

xcore vin vhold vout sample ibias vbn vbp trima trimb vdd vss grest_core
cload vout 0 0.5p

* sample through a kit buffer; the first window charges the boost capacitor
vsample sample_in 0 pwl(0 0 0.5u 0 0.502u {vdd} 0.9u {vdd} 0.902u 0
+ 1u 0 1.002u {vdd} 3u {vdd} 3.002u 0
+ 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0)
xsample sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_2

.control
save v(vdd) v(vin) v(vout) v(sample)
tran 1n 7.1u
write core_acquisition.raw
.endc
.end
