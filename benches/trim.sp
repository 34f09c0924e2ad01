* trim DAC codes 0 to 63 through grest_core at 0.45 V, with a cold-calibrated part read hot
.include ../spice/grest_core.spice
.include drivers.spice
* Each operating point goes straight to gmin stepping. The direct Newton attempt that
* comes first never converges on these circuits, and it cost a fifth to half of the run.
.options reltol=1e-6 noopiter

vsup vdd 0 {vdd}
ibias vdd ibias 10u

* vhold driven from the bench, switch held open
vline line 0 0.45
rline line vin 1k
vforce force 0 0.45
rforce force vhold 1k
xcore vin vhold vout sample ibias vbn vbp trima trimb vdd 0 grest_core
cload vout 0 0.5p
xtrim d5 d4 d3 d2 d1 d0 enable trima trimb vbn vbp vdd 0 grest_trimdac

* code and cal pins through kit buffers, cal on the enable driver as in grest_cell
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vcal calin 0 0
vlow low 0 0
xdrivers low low low calin code5 code4 code3 code2 code1 code0
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vdd 0 grest_drivers
.csparam mismatch = {MC_MM_SWITCH}

.control
* loop vectors live in the constants plot, so every op can reach them
setplot const
let supply = vector(1)
let offset = vector(128)
let passes = 1
let shifted = 0
let level = 0
let code = 0
let index = 0
let pass = 0

* The mismatch runs judge the carry alone, which needs codes 0, 31, 32 and 63. Every op
* starts afresh, so those codes read as they do in a whole sweep.
if mismatch eq 0
  let codes = vector(64)
else
  compose codes values 0 31 32 63
end

op
let const.supply[0] = v(vdd)

* pass 0 at the run temperature; the 0 C run without mismatch adds a pass at 85 C for the
* drift rows, which take no samples
if $temp lt 1
  if mismatch eq 0
    let passes = 2
  end
end
while pass lt passes
  if pass eq 1
    option temp=85
  end
  let index = 0
  while index lt length(codes)
    let code = codes[index]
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
    op
    let const.offset[64 * pass + code] = v(vout) - v(vhold)
    let index = index + 1
  end

  * quarter-step shift at code 32, run temperature
  if pass eq 0 and mismatch eq 0
    alter vcode5 dc = $&supply
    alter vcode4 dc = 0
    alter vcode3 dc = 0
    alter vcode2 dc = 0
    alter vcode1 dc = 0
    alter vcode0 dc = 0
    alter vcal dc = $&supply
    op
    let const.shifted = v(vout) - v(vhold)
    alter vcal dc = 0
  end
  let pass = pass + 1
end
setplot const

* figures at the run temperature
let run = offset[0,63]
let step_mv = 1000 * (run[63] - run[0]) / 63
let carry_error_step = 1000 * (run[32] - run[31]) / step_mv - 1
if mismatch eq 0
  let local = run[1,63] - run[0,62]
  let step_min_mv = 1000 * vecmin(local)
  let step_max_mv = 1000 * vecmax(local)
  let offset_mid_mv = 1000 * run[32]
  let range_low_mv = 1000 * (run[32] - run[0])
  let range_high_mv = 1000 * (run[63] - run[32])
  let cal_shift_step = 1000 * (shifted - run[32]) / step_mv
  print step_mv step_min_mv step_max_mv offset_mid_mv range_low_mv range_high_mv carry_error_step cal_shift_step
else
  print step_mv carry_error_step
end

* drift of a part calibrated at 0 C and used at 85 C
if passes eq 2
  let cold = offset[0,63]
  let hot = offset[64,127]
  let cold_correction = cold - cold[32]
  let hot_correction = hot - hot[32]
  let inside = abs(cold_correction) le 0.022
  let drift_mv = 1000 * vecmax(abs(hot_correction - cold_correction) * inside)
  let step_cold_mv = 1000 * (cold[63] - cold[0]) / 63
  let step_hot_mv = 1000 * (hot[63] - hot[0]) / 63
  let step_drift_pct = 100 * (step_hot_mv / step_cold_mv - 1)
  print drift_mv step_cold_mv step_hot_mv step_drift_pct
end
.endc
.end
