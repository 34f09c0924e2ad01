* GREST array bench: three cells and their array logic on one shared line
.include ../spice/grest_cell.spice
.include drivers.spice

.options reltol=1e-4 klu

* supply and bias
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
ibias0 vdd ibias0 10u
ibias1 vdd ibias1 10u
ibias2 vdd ibias2 10u

* shared DAC, 0.2 V + code x 0.5 V / 252 with 5 ns edges, behind 1 kohm
adaccode [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [code7 code6 code5 code4 code3 code2 code1 code0] codebits
.model codebits dac_bridge(out_low=0 out_high=1 t_rise=5n t_fall=5n)
bdac dac 0 v = 0.2 + 0.5 / 252 * (128 * v(code7) + 64 * v(code6) + 32 * v(code5) + 16 * v(code4) +
+ 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0))
rdac dac line0 1k

* Each code bit carries a load, because the B source on bare bridge outputs took four times the
* Newton iterations of every time point.
rcode7 code7 0 1k
rcode6 code6 0 1k
rcode5 code5 0 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

* The line runs the array's height, and the three cells sit at its far end. Each of the other
* 61 cells loads it with 91.8 fF at 0.45 V (90 to 96 fF over 0.2 to 0.7 V). That is the
* imaginary part of the admittance at 1 MHz into vin of one grest_cell in hold at tt, with its
* blocks as extracted in a signoff run folder's cells.spice. The comparator input takes 75 fF
* of it, the core 8.6 fF and the cell's vin route 8 fF.
* The cells tile at a pitch of 121.77 um, because grest_core, the tallest of the three blocks
* side by side, is 119.77 um high and the rows are 2 um apart. Over 64 rows (7,793 um) a 1 um
* metal 3 wire has 366 ohm at 0.047 ohm/sq, and 735 fF at 12.37 aF/um2 and 40.99 aF/um an edge
* over field, the kit's Magic extraction values.
.param cother = {61 * 91.8f}
.param cwire = 735f
.param rwire = 366
cline0 line0 0 {(cother + cwire) / 8}
rline1 line0 line1 {rwire / 4}
cline1 line1 0 {(cother + cwire) / 4}
rline2 line1 line2 {rwire / 4}
cline2 line2 0 {(cother + cwire) / 4}
rline3 line2 line3 {rwire / 4}
cline3 line3 0 {(cother + cwire) / 4}
rline4 line3 vin {rwire / 4}
cline4 vin 0 {(cother + cwire) / 8}

* three cells
xcell0 vin vout0 sample0 strobe0 swap0 enable0 trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ cmp0 ibias0 vdd vss grest_cell
xcell1 vin vout1 sample1 strobe1 swap1 enable1 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ cmp1 ibias1 vdd vss grest_cell
xcell2 vin vout2 sample2 strobe2 swap2 enable2 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ cmp2 ibias2 vdd vss grest_cell
cload0 vout0 0 0.5p
cload1 vout1 0 0.5p
cload2 vout2 0 0.5p

* Clock, sequencer reset and host inputs. The clock runs from 9.5 us to the end, with rising
* edge n at 9.601 us + n x 100 ns. The sequencer releases cell 0 at edge 5 and each further cell
* 56 cycles later. The rounds start at edge 174 with ten-cycle slots, and cell 1 recalibrates
* from edge 224.
* Icarus can't step back in time, so the analog step that lands on a clock edge must never be
* rejected: the tick sources put a time point just before every edge. The ticks ramp over
* 500 ps in calibration and 100 ps in the rounds, which moves no figure by more than 0.01 mV
* against the hold bench's 100 ps and 1 ps.
vrun run 0 pwl(0 0 9.5u 0 9.501u {vdd})
vtick0 tick0 0 pulse(0 1 {9.551u - 500p} 500p 500p {50n - 500p} 100n 174)
vtick1 tick1 0 pulse(0 1 {26.951u - 100p} 100p 100p {50n - 100p} 100n 50)
vtick2 tick2 0 pulse(0 1 {31.951u - 500p} 500p 500p {50n - 500p} 100n 57)
vtick3 tick3 0 pulse(0 1 {37.651u - 100p} 100p 100p {50n - 100p} 100n 25)
rtick0 tick0 0 1k
rtick1 tick1 0 1k
rtick2 tick2 0 1k
rtick3 tick3 0 1k
vreset reset 0 pwl(0 0 10.02u 0 10.025u {vdd})

* Host writes at edges 5 to 7 (cell 0 code 0, cell 1 code 252, cell 2 code 63) and at edges
* 195 and 196 (cell 1 code 63, cell 2 code 252), and a recalibration request for cell 1 at
* edge 215. Code bits 7 and 6, 5 to 2, and 1 and 0 switch together for these codes.
vwrite write 0 pwl(0 0 10.02u 0 10.025u {vdd} 10.32u {vdd} 10.325u 0
+ 29.02u 0 29.025u {vdd} 29.22u {vdd} 29.225u 0)
vcell0 cell0 0 pwl(0 0 10.12u 0 10.125u {vdd} 10.22u {vdd} 10.225u 0
+ 29.02u 0 29.025u {vdd} 29.12u {vdd} 29.125u 0)
vcell1 cell1 0 pwl(0 0 10.22u 0 10.225u {vdd} 10.32u {vdd} 10.325u 0
+ 29.12u 0 29.125u {vdd} 29.22u {vdd} 29.225u 0)
vupper upper 0 pwl(0 0 10.12u 0 10.125u {vdd} 10.22u {vdd} 10.225u 0
+ 29.12u 0 29.125u {vdd} 29.22u {vdd} 29.225u 0)
vmiddle middle 0 pwl(0 0 10.12u 0 10.125u {vdd} 10.32u {vdd} 10.325u 0
+ 29.02u 0 29.025u {vdd} 29.22u {vdd} 29.225u 0)
vlower lower 0 pwl(0 0 10.22u 0 10.225u {vdd} 10.32u {vdd} 10.325u 0
+ 29.02u 0 29.025u {vdd} 29.12u {vdd} 29.125u 0)
vrecal recal 0 pwl(0 0 31.02u 0 31.025u {vdd} 31.12u {vdd} 31.125u 0)
vlow low 0 0
vhigh high 0 {vdd}

ainputs [run reset write cell1 cell0 upper middle lower recal cmp2 cmp1 cmp0 low high]
+ [drun dreset dwrite dcell1 dcell0 dupper dmiddle dlower drecal dcmp2 dcmp1 dcmp0 dlow dhigh] toDigital
.model toDigital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.5n fall_delay=0.5n)
aclock [drun clk] clk clockgate
.model clockgate d_nand(rise_delay=50n fall_delay=50n)

* asynchronous inputs retimed on the falling edge
aclockn clk clkn invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aresync0 dreset clkn null null srst srstn retime
aresync1 dwrite clkn null null swrite swriten retime
aresync2 dcell1 clkn null null scell1 scell1n retime
aresync3 dcell0 clkn null null scell0 scell0n retime
aresync4 dupper clkn null null supper suppern retime
aresync5 dmiddle clkn null null smiddle smiddlen retime
aresync6 dlower clkn null null slower slowern retime
aresync7 drecal clkn null null srecal srecaln retime
aresync8 dcmp2 clkn null null scmp2 scmp2n retime
aresync9 dcmp1 clkn null null scmp1 scmp1n retime
aresync10 dcmp0 clkn null null scmp0 scmp0n retime
.model retime d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* array logic in Icarus
aarray [clk srst swrite dlow dlow dlow dlow scell1 scell0 supper supper smiddle smiddle smiddle smiddle
+ slower slower srecal dlow dlow dlow dlow dlow dhigh scmp2 scmp1 scmp0]
+ [dsample2 dsample1 dsample0 dstrobe2 dstrobe1 dstrobe0 dswap2 dswap1 dswap0 denable2 denable1 denable0
+ dtrim2_5 dtrim2_4 dtrim2_3 dtrim2_2 dtrim2_1 dtrim2_0 dtrim1_5 dtrim1_4 dtrim1_3 dtrim1_2 dtrim1_1 dtrim1_0
+ dtrim0_5 dtrim0_4 dtrim0_3 dtrim0_2 dtrim0_1 dtrim0_0
+ dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dready drstn2 drstn1 drstn0 ddone2 ddone1 ddone0] array
.model array d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/grest_array_cosim.vvp"]
aoutputs [dsample0 dstrobe0 dswap0 denable0 dtrim0_5 dtrim0_4 dtrim0_3 dtrim0_2 dtrim0_1 dtrim0_0
+ dsample1 dstrobe1 dswap1 denable1 dtrim1_5 dtrim1_4 dtrim1_3 dtrim1_2 dtrim1_1 dtrim1_0
+ dsample2 dstrobe2 dswap2 denable2 dtrim2_5 dtrim2_4 dtrim2_3 dtrim2_2 dtrim2_1 dtrim2_0
+ drstn0 drstn1 drstn2 ddone0 ddone1 ddone2]
+ [sample0_in strobe0_in swap0_in enable0_in trim0_5_in trim0_4_in trim0_3_in trim0_2_in trim0_1_in trim0_0_in
+ sample1_in strobe1_in swap1_in enable1_in trim1_5_in trim1_4_in trim1_3_in trim1_2_in trim1_1_in trim1_0_in
+ sample2_in strobe2_in swap2_in enable2_in trim2_5_in trim2_4_in trim2_3_in trim2_2_in trim2_1_in trim2_0_in
+ rstn0 rstn1 rstn2 done0 done1 done2] toAnalog
.model toAnalog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
xdrivers0 sample0_in strobe0_in swap0_in enable0_in trim0_5_in trim0_4_in trim0_3_in trim0_2_in trim0_1_in trim0_0_in
+ sample0 strobe0 swap0 enable0 trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 vdd vss grest_drivers
xdrivers1 sample1_in strobe1_in swap1_in enable1_in trim1_5_in trim1_4_in trim1_3_in trim1_2_in trim1_1_in trim1_0_in
+ sample1 strobe1 swap1 enable1 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 vdd vss grest_drivers
xdrivers2 sample2_in strobe2_in swap2_in enable2_in trim2_5_in trim2_4_in trim2_3_in trim2_2_in trim2_1_in trim2_0_in
+ sample2 strobe2 swap2 enable2 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 vdd vss grest_drivers

* the run ends as round 3 opens its first refresh window, at edge 304
.control
* XSPICE cuts trtol to 1 for the whole deck. SPICE's own 7 takes the bench from 22 to 14 minutes
* and moves the held errors by at most 0.013 mV. At 20 two cells calibrate to other codes.
set xtrtol=7
save v(vdd) v(dac) v(vout0) v(vout1) v(vout2) v(sample0) v(sample1) v(sample2)
save v(rstn0) v(rstn1) v(rstn2) v(done0) v(done1) v(done2)
tran 10n 40.02u 0 50n
write array.raw
.endc
.end
