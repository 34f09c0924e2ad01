* grest_trimdac alone: differential output current over codes 0 to 63
.include drivers.spice
* Each operating point goes straight to gmin stepping. The direct Newton attempt that
* comes first never converges on these circuits, and it cost a fifth to half of the run.
.options noopiter

vsup vdd 0 {vdd}

* Bias and mirror levels are the corner's parameters, from an operating point of the trim
* bench's circuit (grest_core and this DAC extracted, vhold at 0.45 V, code 32) at 0 and 85 C.
* Both outputs sit at trima, the Vgs of the buffer's diode-connected load, and the control
* section interpolates every level to the run temperature.
vbp vbp 0 {vdd - vbp_sg_cold}
vbn vbn 0 {vbn_cold}
vtrima trima 0 {mirror_cold}
vtrimb trimb 0 {mirror_cold}

* the same levels for the control section
.csparam supply = {vdd}
.csparam vbp_sg_cold = {vbp_sg_cold}
.csparam vbp_sg_hot = {vbp_sg_hot}
.csparam vbn_cold = {vbn_cold}
.csparam vbn_hot = {vbn_hot}
.csparam mirror_cold = {mirror_cold}
.csparam mirror_hot = {mirror_hot}

xdac d5 d4 d3 d2 d1 d0 enable trima trimb vbn vbp vdd 0 grest_trimdac

* code and cal pins through kit buffers, cal on the enable driver as in grest_cell
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vlow low 0 0
xdrivers low low low low code5 code4 code3 code2 code1 code0
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vdd 0 grest_drivers

.control
setplot const
let current = vector(64)
let failed = 0
let found = 0
let level = 0
let code = 0
let share = $temp / 85

* levels at the run temperature
let level = supply - (vbp_sg_cold + share * (vbp_sg_hot - vbp_sg_cold))
alter vbp dc = $&level
let level = vbn_cold + share * (vbn_hot - vbn_cold)
alter vbn dc = $&level
let level = mirror_cold + share * (mirror_hot - mirror_cold)
alter vtrima dc = $&level
alter vtrimb dc = $&level

* One op a code. A failed op leaves the constants plot current, where v(vdd) is missing,
* so found stays zero and the code counts as failed.
while code lt 64
  let level = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vcode5 dc = $&level
  let level = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vcode4 dc = $&level
  let level = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vcode3 dc = $&level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vcode2 dc = $&level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vcode1 dc = $&level
  let level = supply * (code - 2 * floor(code / 2))
  alter vcode0 dc = $&level
  let const.found = 0
  setplot const
  op
  let const.found = v(vdd)
  let const.current[code] = i(vtrima) - i(vtrimb)
  setplot const
  if found lt 1
    let failed = failed + 1
  end
  let code = code + 1
end

* figures, printed only when every code solved
if failed eq 0
  let steps = current[1,63] - current[0,62]
  let step_mean_na = 1e9 * (current[63] - current[0]) / 63
  let step_min_na = 1e9 * vecmin(steps)
  let step_min_ratio = step_min_na / step_mean_na
  let current_mid_na = 1e9 * current[32]
  print step_min_ratio step_mean_na step_min_na current_mid_na
else
  echo operating point failed at $&failed codes
end
.endc
.end
