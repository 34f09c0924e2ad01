* phase margin of the buffer loop in grest_core with 0.5 pF
.include ../spice/grest_core.spice
.include drivers.spice

vsup vdd 0 {vdd}
ibias vdd ibias 10u

* vhold driven from the bench, switch held open
vline line 0 0.45
rline line vin 1k
vforce force 0 dc 0.45 ac 1
rforce force vhold 1k
xcore vin vhold vout sample ibias vbn vbp trima trimb vdd 0 grest_core
cload vout 0 0.5p
xtrim d5 d4 d3 d2 d1 d0 enable trima trimb vbn vbp vdd 0 grest_trimdac

* routes of grest_cell on the first-stage nodes and the output
ctrimaroute trima 0 9f
ctrimbroute trimb 0 9f
cvoutroute vout 0 18f

* sample low and code 32 through kit buffers
vlow low 0 0
vhigh high 0 {vdd}
xdrivers low low low low high low low low low low
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vdd 0 grest_drivers

.control
ac dec 40 10 1g

* the follower gives H = A / (1 + A), so A = H / (1 - H)
let closed = v(vout) / v(vhold)
let loop = closed / (1 - closed)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / pi
meas ac unity_gain_hz when loop_db = 0
meas ac loop_phase find loop_deg at = unity_gain_hz
meas ac dc_gain_db find loop_db at = 10
* cph unwraps from 10 Hz, so a loop that gains phase (a right-half-plane pole) would read past
* 180 deg; the margin is taken into -180 to 180 deg
let margin_unwrapped = 180 + loop_phase
let phase_margin_deg = margin_unwrapped - 360 * floor((margin_unwrapped + 180) / 360)
let unity_gain_mhz = unity_gain_hz / 1e6
print phase_margin_deg unity_gain_mhz dc_gain_db
.endc
.end
