* GREST hold bench: whole cell with its calibration logic, from power-up
.include ../spice/grest_cell.spice
.include drivers.spice

.options reltol=1e-4 klu

* supply ramp and bias
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
ibias vdd ibias 10u

* shared DAC through 1 kohm; five setpoints 11.2 us apart, the line moves away during each hold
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

* clock, reset and refresh requests; reset is released 9 us after the supply is up
* The clock runs for calibration and around each refresh only, on one 100 ns grid. Icarus
* can't step back in time, so the analog step that lands on a clock edge must never be
* rejected: the tick sources put a time point just before every edge, and so short a step
* always passes. During calibration the tick ramps over 100 ps, which saves about 15 time
* points an edge over a 1 ps ramp and finds the same code. The refresh windows keep the 1 ps
* ramp, because their steps set the held value (the 100 ps ramp moved the held error at
* ff_hot by 10 uV).
vrun run 0 pwl(0 0 9.5u 0 9.501u {vdd} 15.66u {vdd} 15.661u 0
+ 16.2u 0 16.201u {vdd} 17.26u {vdd} 17.261u 0
+ 27.4u 0 27.401u {vdd} 28.46u {vdd} 28.461u 0
+ 38.6u 0 38.601u {vdd} 39.66u {vdd} 39.661u 0
+ 49.8u 0 49.801u {vdd} 50.86u {vdd} 50.861u 0
+ 61u 0 61.001u {vdd} 62.06u {vdd} 62.061u 0)
vtick0 tick0 0 pulse(0 1 {9.551u - 100p} 100p 100p {50n - 100p} 100n 62)
vtick1 tick1 0 pulse(0 1 {16.251u - 1p} 1p 1p {50n - 1p} 100n 11)
vtick2 tick2 0 pulse(0 1 {27.451u - 1p} 1p 1p {50n - 1p} 100n 11)
vtick3 tick3 0 pulse(0 1 {38.651u - 1p} 1p 1p {50n - 1p} 100n 11)
vtick4 tick4 0 pulse(0 1 {49.851u - 1p} 1p 1p {50n - 1p} 100n 11)
vtick5 tick5 0 pulse(0 1 {61.051u - 1p} 1p 1p {50n - 1p} 100n 11)
rtick0 tick0 0 1k
rtick1 tick1 0 1k
rtick2 tick2 0 1k
rtick3 tick3 0 1k
rtick4 tick4 0 1k
rtick5 tick5 0 1k
vreset reset 0 pwl(0 0 10.02u 0 10.025u {vdd})
vrefresh refresh 0 pwl(0 0
+ 16.32u 0 16.325u {vdd} 16.52u {vdd} 16.525u 0
+ 27.52u 0 27.525u {vdd} 27.72u {vdd} 27.725u 0
+ 38.72u 0 38.725u {vdd} 38.92u {vdd} 38.925u 0
+ 49.92u 0 49.925u {vdd} 50.12u {vdd} 50.125u 0
+ 61.12u 0 61.125u {vdd} 61.32u {vdd} 61.325u 0)
ainputs [run reset refresh cmp] [drun dreset drefresh dcmp] toDigital
.model toDigital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.5n fall_delay=0.5n)
aclock [drun clk] clk clockgate
.model clockgate d_nand(rise_delay=50n fall_delay=50n)

* asynchronous inputs retimed on the falling edge
aclockn clk clkn invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aresync dreset clkn null null srst srstn retime
aresync2 drefresh clkn null null srefresh srefreshn retime
aresync3 dcmp clkn null null scmp scmpn retime
.model retime d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* calibration logic in Icarus
actrl [clk srst srefresh scmp] [dsample dstrobe dswap denable dd5 dd4 dd3 dd2 dd1 dd0 ddone] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/grest_ctrl_cosim.vvp"]
aoutputs [dsample dstrobe dswap denable dd5 dd4 dd3 dd2 dd1 dd0 ddone srst]
+ [sample_in strobe_in swap_in enable_in d5_in d4_in d3_in d2_in d1_in d0_in done rstn] toAnalog
.model toAnalog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
xdrivers sample_in strobe_in swap_in enable_in d5_in d4_in d3_in d2_in d1_in d0_in
+ sample strobe swap enable d5 d4 d3 d2 d1 d0 vdd vss grest_drivers

.control
save v(vdd) v(dac) v(vin) v(vout) v(sample) v(strobe) v(rstn) v(done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 10n 72u 0 50n
write hold.raw
.endc
.end
