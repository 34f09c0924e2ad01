* GREST model block run: offset at 0.45 V against every trim code, cal low and high, and the hold node's capacitance
.include ../spice/grest_core.spice
.include drivers.spice
* Each operating point goes straight to gmin stepping. The direct Newton attempt that
* comes first never converges on these circuits, and it cost a fifth to half of the run.
.options reltol=1e-6 noopiter

vsup vdd 0 {vdd}
ibias vdd ibias 10u

* vhold driven from the bench through 1 kohm, switch held open
vline line 0 0.45
rline line vin 1k
vforce force 0 dc 0.45 ac 1
rforce force vhold 1k
xcore vin vhold vout sample ibias vbn vbp trima trimb vdd 0 grest_core
cload vout 0 0.5p
xtrim d5 d4 d3 d2 d1 d0 enable trima trimb vbn vbp vdd 0 grest_trimdac

* comparator with its preamplifier biased, both inputs at 0.45 V
vcmpp cmpp 0 0.45
vcmpn cmpn 0 0.45
xcompare cmpp cmpn low low cmpen cmp vbp vdd 0 grest_comparator
ccmp cmp 0 5f

* the code is one swept value, split into bits ahead of the kit buffers, so that each code
* starts from the last one's operating point
vcode code 0 32
bcode5 code5 0 v = {vdd} * (floor(v(code) / 32 + 0.01) - 2 * floor(v(code) / 64 + 0.01))
bcode4 code4 0 v = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
bcode3 code3 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
bcode2 code2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
bcode1 code1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bcode0 code0 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
vcal calin 0 0
vlow low 0 0
vhigh high 0 {vdd}
xdrivers low low low calin code5 code4 code3 code2 code1 code0
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vdd 0 grest_drivers
xenable low low low high low low low low low low
+ nc1 nc2 nc3 cmpen nc4 nc5 nc6 nc7 nc8 nc9 vdd 0 grest_drivers

.control
let cal_states = 2
setplot const
let supply = vector(1)
let preamp = vector(2)

* preamplifier offset and gain at code 32
op
let const.supply[0] = v(vdd)
let const.preamp[0] = v(xcompare.pa) - v(xcompare.pb)
alter vcmpp dc = 0.451
op
let const.preamp[1] = v(xcompare.pa) - v(xcompare.pb)
alter vcmpp dc = 0.45

* hold node capacitance from its pole behind 1 kohm
ac lin 1 100meg 100meg
let hold_pf = -imag(v(vhold)) / (2 * pi * 1e8 * 1e3 * mag(v(vhold))^2) * 1e12
print hold_pf

* codes 0 to 63, cal low, then cal high
dc vcode 0 63 1
let offset = v(vout) - v(vhold)
wrdata model_offset_low.txt offset
if cal_states gt 1
  alter vcal dc = $&const.supply
  dc vcode 0 63 1
  let offset = v(vout) - v(vhold)
  wrdata model_offset_high.txt offset
end

setplot const
let pair = vector(2)
setscale pair
wrdata model_preamp.txt preamp
.endc
.end
