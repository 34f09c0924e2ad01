* GREST warm-up bench: five setpoints held with a trim code found at another temperature
.include ../spice/grest_cell.spice
.include drivers.spice

.options reltol=1e-4 klu
.param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0

* the analog instances stand in the hold bench's order, so a mismatch seed draws the same part
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
ibias vdd ibias 10u

vdac dac 0 pwl(0 0 1u 0.45
+ 16u 0.45 16.005u 0.2 18.5u 0.2 18.505u 0.7
+ 27.2u 0.7 27.205u 0.325 29.7u 0.325 29.705u 0.7
+ 38.4u 0.7 38.405u 0.45 40.9u 0.45 40.905u 0.2
+ 49.6u 0.2 49.605u 0.575 52.1u 0.575 52.105u 0.2
+ 60.8u 0.2 60.805u 0.7 63.3u 0.7 63.305u 0.2)
rline dac vin 1k
cline vin 0 50f

xdut vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd vss grest_cell
cload vout 0 0.5p

* the last calibration trial samples 0.45 V, then the refresh windows where the logic opens them
vsample sample_in 0 pwl(0 0
+ 14.7u 0 14.701u {vdd} 15.2u {vdd} 15.201u 0
+ 16.5u 0 16.501u {vdd} 17u {vdd} 17.001u 0
+ 27.7u 0 27.701u {vdd} 28.2u {vdd} 28.201u 0
+ 38.9u 0 38.901u {vdd} 39.4u {vdd} 39.401u 0
+ 50.1u 0 50.101u {vdd} 50.6u {vdd} 50.601u 0
+ 61.3u 0 61.301u {vdd} 61.8u {vdd} 61.801u 0)
vlow low 0 0
vd5 d5_in 0 {bit5 * vdd}
vd4 d4_in 0 {bit4 * vdd}
vd3 d3_in 0 {bit3 * vdd}
vd2 d2_in 0 {bit2 * vdd}
vd1 d1_in 0 {bit1 * vdd}
vd0 d0_in 0 {bit0 * vdd}
xdrivers sample_in low low low d5_in d4_in d3_in d2_in d1_in d0_in
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vdd vss grest_drivers

.control
save v(vdd) v(dac) v(vin) v(vout) v(sample)
tran 10n 72u 0 50n
write warmup_hold.raw
.endc
.end
