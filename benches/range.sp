* follower error and saturation margins at the ends of the range, trim at code 32
.include drivers.spice
* Each operating point goes straight to gmin stepping. The direct Newton attempt that
* comes first never converges on these circuits, and it cost a fifth to half of the run.
.options reltol=1e-6 vntol=1e-9 noopiter

vsup vdd 0 {vdd}
ibias vdd ibias 10u

* held input and buffer, wired as in grest_core
vline line 0 0.2
rline line vhold 1k
xhold vhold 0 grest_holdcap
xbuffer vhold out out ibias vbn vbp trima trimb vdd 0 grest_buffer
cload out 0 0.5p
xtrim d5 d4 d3 d2 d1 d0 enable trima trimb vbn vbp vdd 0 grest_trimdac

* code 32 through kit buffers
vlow low 0 0
vhigh high 0 {vdd}
xdrivers low low low low high low low low low low
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vdd 0 grest_drivers

.control
setplot const
let margin = vector(10)
let error = vector(2)
let end = 0
while end lt 2
  let level = 0.2 + 0.5 * end
  alter vline dc = $&level
  op
  let const.error[end] = v(out) - v(vhold)

  * Vds - Vdsat of each group, smaller of each pair taken as (a + b - |a - b|) / 2
  let tail = @m.xbuffer.xmtail.msky130_fd_pr__pfet_01v8[vds] - @m.xbuffer.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
  let pa1 = @m.xbuffer.xmina1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuffer.xmina1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let pa2 = @m.xbuffer.xmina2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuffer.xmina2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let pb1 = @m.xbuffer.xminb1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuffer.xminb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let pb2 = @m.xbuffer.xminb2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbuffer.xminb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let la = @m.xbuffer.xmloada.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuffer.xmloada.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let lb = @m.xbuffer.xmloadb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuffer.xmloadb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let drive = @m.xbuffer.xmdrive.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbuffer.xmdrive.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let source = @m.xbuffer.xmsource1.msky130_fd_pr__pfet_01v8[vds] - @m.xbuffer.xmsource1.msky130_fd_pr__pfet_01v8[vdsat]
  let const.margin[5 * end] = tail
  let const.margin[5 * end + 1] = (pa1 + pa2 - abs(pa1 - pa2) + pb1 + pb2 - abs(pb1 - pb2) - abs(pa1 + pa2 - abs(pa1 - pa2) - pb1 - pb2 + abs(pb1 - pb2))) / 4
  let const.margin[5 * end + 2] = (la + lb - abs(la - lb)) / 2
  let const.margin[5 * end + 3] = drive
  let const.margin[5 * end + 4] = source
  let end = end + 1
end
setplot const

let follower_error_low_mv = 1000 * error[0]
let follower_error_high_mv = 1000 * error[1]
let follower_error_span_mv = 1000 * abs(error[1] - error[0])
let margin_tail_mv = 1000 * (margin[0] + margin[5] - abs(margin[0] - margin[5])) / 2
let margin_pair_mv = 1000 * (margin[1] + margin[6] - abs(margin[1] - margin[6])) / 2
let margin_load_mv = 1000 * (margin[2] + margin[7] - abs(margin[2] - margin[7])) / 2
let margin_driver_mv = 1000 * (margin[3] + margin[8] - abs(margin[3] - margin[8])) / 2
let margin_source_mv = 1000 * (margin[4] + margin[9] - abs(margin[4] - margin[9])) / 2
print follower_error_low_mv follower_error_high_mv follower_error_span_mv
print margin_tail_mv margin_pair_mv margin_load_mv margin_driver_mv margin_source_mv
.endc
.end
