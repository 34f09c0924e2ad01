* GREST comparator bench: comparator in grest_cell: decisions in both swap states, delay, kickback and noise
.include ../spice/grest_cell.spice
.include drivers.spice
.options sparse

vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* line 30 mV above and below the held 0.45 V, so the decision is known despite the untrimmed offset
vline line 0 pwl(0 0.45 1.2u 0.45 1.21u 0.48 1.65u 0.48 1.66u 0.42 2.05u 0.42 2.06u 0.48 2.45u 0.48 2.46u 0.42)
rline line vin 1k
cline vin 0 30f
cload vout 0 0.5p

* controls through kit buffers, trim at code 32
vsample samplesrc 0 pulse(0 {vdd} 0.1u 0.1n 0.1n 0.8u 10u)
vstrobe strobesrc 0 pulse(0 {vdd} 1.5u 0.1n 0.1n 99.9n 400n)
venable enablesrc 0 pulse(0 {vdd} 0.3u 0.1n 0.1n 10u 20u)
vswap swapsrc 0 pulse(0 {vdd} 2.1u 0.1n 0.1n 10u 20u)
vhigh highsrc 0 {vdd}
vlow lowsrc 0 0
xdrivers samplesrc strobesrc swapsrc enablesrc highsrc lowsrc lowsrc lowsrc lowsrc lowsrc
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vdd 0 grest_drivers

xcell vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd 0 grest_cell
ccmp cmp 0 5f

* noise: the comparator alone with the line and buffer impedances, and its latch pair in integration bias
ibiasn vbpn 0 10u
xrefn vbpn vbpn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
vlinen linen 0 dc 0.45 ac 1
rlinen linen vinn 1k
clinen vinn 0 40f
vbufn bufn 0 0.45
rbufn bufn voutn 1k
cbufn voutn 0 0.51p
xnoise vinn voutn 0 0 vdd cmpn vbpn vdd 0 grest_comparator
vga ga 0 dc 0.3 ac 1
vgb gb 0 dc 0.3
xtail st0 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xpa xa ga st0 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1
xpb xb gb st0 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1
vxa xa 0 0.2
vxb xb 0 0.2
hxa oa 0 vxa 1k
hxb ob 0 vxb 1k

.control
save v(vdd) v(vin) v(vout) v(strobe) v(cmp) v(xcell.xcompare.la) v(xcell.xcompare.lb)
tran 0.5n 2.85u
let half = v(vdd)[0]/2
let sep = abs(v(xcell.xcompare.la) - v(xcell.xcompare.lb))
let lsum = v(xcell.xcompare.la) + v(xcell.xcompare.lb)
let diff = v(vin) - v(vout)

* four strobes: swap low at +30 and -30 mV, then swap high
compose expect values 1 0 0 1
let right = 0
let delay = vector(4)
let integration = vector(4)
let kvout = vector(4)
let kvin = vector(4)
let ksettled = vector(4)
let k = 0
while k lt 4
  let ts = 1.5e-6 + k*0.4e-6
  let tb = ts - 1e-9
  let te = ts + 120e-9
  let tr = ts + 99e-9
  meas tran tup when v(strobe)=half rise=1 from=$&tb
  meas tran tdec when sep=half rise=1 from=$&tb
  meas tran tlatch when lsum=0.4 rise=1 from=$&tb
  meas tran outv find v(cmp) at=$&tr
  meas tran vout0 find v(vout) at=$&tb
  meas tran vin0 find v(vin) at=$&tb
  meas tran diff0 find diff at=$&tb
  meas tran diffdec find diff at=tdec
  meas tran voutmax max v(vout) from=$&tb to=$&te
  meas tran voutmin min v(vout) from=$&tb to=$&te
  meas tran vinmax max v(vin) from=$&tb to=$&te
  meas tran vinmin min v(vin) from=$&tb to=$&te
  let delay[k] = (tdec - tup)*1e9
  let integration[k] = tlatch - tup
  let kvout[k] = max(abs(voutmax - vout0), abs(voutmin - vout0))*1e6
  let kvin[k] = max(abs(vinmax - vin0), abs(vinmin - vin0))*1e6
  let ksettled[k] = abs(diffdec - diff0)*1e6
  let hit = (outv gt half) eq expect[k]
  let right = right + hit
  let k = k + 1
end
let delay_ns = maximum(delay)
let kick_vout_uv = maximum(kvout)
let kick_vin_uv = maximum(kvin)
let kick_settled_uv = maximum(ksettled)
let t_int = minimum(integration)
print right delay_ns kick_vout_uv kick_vin_uv kick_settled_uv

* noise is an estimate from .noise, because devices are silent in transient
* preamplifier: strobe low, output noise 100 kHz to 10 GHz over its gain; slower noise is frozen over a calibration and cancelled by the swap
* latch pair: white density at its input over the window 1/(2 t_int), t_int from strobe until the latch engages, over the preamplifier gain
save all
op
let pcm = v(xnoise.pa)
set pcmv = "$&pcm"
noise v(xnoise.pa,xnoise.pb) vlinen dec 20 1e5 1e10
setplot noise1
let gain_preamp = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let preamp_uv = onoise_total/noise1.gain_preamp*1e6
alter vga dc = $pcmv
alter vgb dc = $pcmv
noise v(oa,ob) vga dec 10 1e6 1e9
setplot noise3
let latch_uv = inoise_spectrum[15]*sqrt(1/(2*tran1.t_int))/noise1.gain_preamp*1e6
let noise_preamp_uv_rms = noise2.preamp_uv
let noise_latch_uv_rms = latch_uv
let noise_uv_rms = sqrt(noise_preamp_uv_rms^2 + noise_latch_uv_rms^2)
print noise_preamp_uv_rms noise_latch_uv_rms noise_uv_rms
.endc
.end
