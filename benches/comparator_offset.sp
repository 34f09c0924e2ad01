* GREST comparator alone: trip point in both swap states by bisection, residual after the swap
vsupply vdd 0 {vdd}

* vbp from a kit PMOS diode at 10 uA, sized as the buffer's MBP
ibias vbp 0 10u
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

* inp sees the line (1 kohm from the setpoint source, line and route capacitance),
* inn the buffer output (its output resistance and the 0.5 pF load)
vline line 0 dc 0.45
rline line inp 1k
cline inp 0 40f
vbuffer buffer 0 dc 0.45
rbuffer buffer inn 1k
cload inn 0 0.51p

* controls through kit buffers; one strobe a run, enable high throughout
vswap swapsrc 0 dc 0
venable enablesrc 0 dc {vdd}
vstrobe strobesrc 0 pulse(0 {vdd} 10n 0.1n 0.1n 40n 100n)
xswap swapsrc 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2
xenable enablesrc 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xstrobe strobesrc 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xdut inp inn swap strobe enable out vbp vdd 0 grest_comparator
cout out 0 5f

.control
save v(out) v(vdd)

* loop vectors live in the constants plot, so every run can reach them
setplot const
let supply = 0
let trip = vector(2)
let bad = 0
let state = 0
let step = 0
let low = 0
let high = 0
let x = 0
let level = 0
let decided = 0
let above = 0
op
let supply = v(vdd)
setplot const

* x = v(inp) - v(inn) about 0.45 V. With swap low, out is high when x is above the trip point,
* and with swap high when it is below. Steps 0 and 1 check the bracket, then 16 halvings of
* 50 mV leave 0.8 uV.
while state lt 2
  let level = supply * state
  alter vswap dc = level
  let low = -25e-3
  let high = 25e-3
  let step = 0
  while step lt 18
    if step eq 0
      let x = low
    else
      if step eq 1
        let x = high
      else
        let x = (low + high) / 2
      end
    end
    let level = 0.45 + x / 2
    alter vline dc = level
    let level = 0.45 - x / 2
    alter vbuffer dc = level

    * Keep the step at 0.1 ns. At 1 ns the two swap states part by 0.1 mV on integration error alone.
    tran 0.1n 50n
    let decided = v(out)[length(v(out)) - 1] gt supply / 2
    let above = decided eq (state eq 0)
    set run = $curplot
    setplot const
    destroy $run
    if step eq 0 and above
      let bad = 1
    end
    if step eq 1 and not above
      let bad = 1
    end
    if step gt 1
      if above
        let high = x
      else
        let low = x
      end
    end
    let step = step + 1
  end
  let const.trip[state] = (low + high) / 2
  let state = state + 1
end

* a trip point outside the bracket leaves no figure
if bad
  echo Error: trip point not bracketed within +/-25 mV in one of the swap states
else
  let residual_mv = 1000 * (trip[0] + trip[1]) / 2
  let offset_mv = 1000 * (trip[0] - trip[1]) / 2
  print residual_mv
  print offset_mv
end
.endc
.end
