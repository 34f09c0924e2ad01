v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {six-bit trim DAC} -400 -680 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=d5}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=d4}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=d3}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=d2}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=d1}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=d0}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=cal}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=trima}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=trimb}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=vbn}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vbp}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p13 lab=vss}
T {replica offset} -400 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MDROP
W=2.08
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l1 lab=ghigh}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {a quarter of the bias mirror by width,
4% more to centre the step on the
drawn replica fingers, through RDELTA} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 0 0 0 {name=RDELTA[11:0] W=0.69 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 lab=ghigh,rd[10:0]}
C {devices/lab_pin.sym} 540 30 0 0 {name=l6 lab=rd[10:0],glow}
C {devices/lab_pin.sym} 520 0 0 0 {name=l7 lab=vss}
T {12 segments in series at the kit's
0.69 um width and near its 0.5 um
minimum length, about 31 mV at tt. The
drop sets the step. Half of each
segment is contact head, which the kit
models without a temperature
coefficient, so the drop rises 2% from
0 to 85 C where one long body rose 4.4%} 600 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 0 0 0 {name=MLEVEL
W=12
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l8 lab=glow}
C {devices/lab_pin.sym} 960 0 0 0 {name=l9 lab=glow}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l11 lab=vss}
T {puts the replica gates near 0.5 V, by
the buffer's 0.45 V mid-scale input, so
the replica tail keeps its headroom at
ss_cold as the main tail does} 1040 -20 0 0 0.2 0.2 {}
T {replica pair} -400 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=MRTAIL
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=l12 lab=rtail}
C {devices/lab_pin.sym} 80 260 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 120 230 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 120 260 0 1 {name=l15 lab=vdd}
T {half bias unit, 5 uA} 160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 260 0 0 {name=MRA[3:0]
W=5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 560 290 0 1 {name=l16 lab=rdiode}
C {devices/lab_pin.sym} 520 260 0 0 {name=l17 lab=ghigh}
C {devices/lab_pin.sym} 560 230 0 1 {name=l18 lab=rtail}
C {devices/lab_pin.sym} 560 260 0 1 {name=l19 lab=vdd}
T {W/L 10 against 26 in the main pair at
the same current, so its gm falls a
little faster with temperature and
cancels the drop's remaining rise.
40 um2, for a 2.4 mV pair sigma. Four
fingers a side, as drawn in the 2x2
common centroid} 600 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 260 0 0 {name=MRB[3:0]
W=5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 1 {name=l20 lab=rx}
C {devices/lab_pin.sym} 960 260 0 0 {name=l21 lab=glow}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l22 lab=rtail}
C {devices/lab_pin.sym} 1000 260 0 1 {name=l23 lab=vdd}
T {lower gate, takes the extra current} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 260 0 0 {name=MRLOADA[3:0]
W=6
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1440 230 0 1 {name=l24 lab=rdiode}
C {devices/lab_pin.sym} 1400 260 0 0 {name=l25 lab=rdiode}
C {devices/lab_pin.sym} 1440 290 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1440 260 0 1 {name=l27 lab=vss}
T {W/L of the buffer's MLOADA at four
times its area, for matching, in four
fingers as drawn} 1480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 260 0 0 {name=MRLOADB[3:0]
W=6
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1880 230 0 1 {name=l28 lab=rx}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l29 lab=rdiode}
C {devices/lab_pin.sym} 1880 290 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1880 260 0 1 {name=l31 lab=vss}
T {mirror output, as MRLOADA} 1920 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 260 0 0 {name=MRX
W=8
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l32 lab=rxd}
C {devices/lab_pin.sym} 2280 260 0 0 {name=l33 lab=rx}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2320 260 0 1 {name=l35 lab=vss}
T {sinks the difference current, about
1.3 uA at tt. Gate on rx, drain behind
MRXC} 2360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 260 0 0 {name=MRXC
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2760 230 0 1 {name=l36 lab=rx}
C {devices/lab_pin.sym} 2720 260 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 2760 290 0 1 {name=l38 lab=rxd}
C {devices/lab_pin.sym} 2760 260 0 1 {name=l39 lab=vss}
T {MCASC's density at half its current,
so rxd sits at copyd, about 0.2 V} 2800 240 0 0 0.2 0.2 {}
T {unit reference} -400 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 520 0 0 {name=MCOPY
W=16
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l40 lab=copyd}
C {devices/lab_pin.sym} 80 520 0 0 {name=l41 lab=rx}
C {devices/lab_pin.sym} 120 550 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 120 520 0 1 {name=l43 lab=vss}
T {2:1 copy of MRX, a larger reference
current charges vunit sooner} 160 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 520 0 0 {name=MCASC
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 560 490 0 1 {name=l44 lab=vunit}
C {devices/lab_pin.sym} 520 520 0 0 {name=l45 lab=vbn}
C {devices/lab_pin.sym} 560 550 0 1 {name=l46 lab=copyd}
C {devices/lab_pin.sym} 560 520 0 1 {name=l47 lab=vss}
T {Cascode at vbn. With MCOPY's drain on
vunit, which follows vdd and rises
with temperature, the copy ratio rose
3.4% from 0 to 85 C. Small enough to
keep 0.1 V across it at ss_cold} 600 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 520 0 0 {name=MREF[19:0]
W=0.84
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 550 0 1 {name=l48 lab=vunit}
C {devices/lab_pin.sym} 960 520 0 0 {name=l49 lab=vunit}
C {devices/lab_pin.sym} 1000 490 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l51 lab=vdd}
T {20 units of the DAC's geometry, so the
ratio holds over temperature. Separate
devices, so their mismatch averages} 1040 500 0 0 0.2 0.2 {}
T {splitters} -400 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 780 0 0 {name=MSPLITA
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 810 0 1 {name=l52 lab=trima}
C {devices/lab_pin.sym} 80 780 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 120 750 0 1 {name=l54 lab=suma}
C {devices/lab_pin.sym} 120 780 0 1 {name=l55 lab=suma}
T {one of 4 equal devices passes a quarter
of side A to trima. Own n-well on suma} 160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 780 0 0 {name=MDUMPA
W=2
L=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 560 810 0 1 {name=l56 lab=dump}
C {devices/lab_pin.sym} 520 780 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 560 750 0 1 {name=l58 lab=suma}
C {devices/lab_pin.sym} 560 780 0 1 {name=l59 lab=suma}
T {the rest to the dump node. Shared gate
and source, so a mismatch here scales
side A alone} 600 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 780 0 0 {name=MSPLITB
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1000 810 0 1 {name=l60 lab=trimb}
C {devices/lab_pin.sym} 960 780 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1000 750 0 1 {name=l62 lab=sumb}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l63 lab=sumb}
T {as MSPLITA for side B} 1040 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 780 0 0 {name=MDUMPB
W=2
L=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1440 810 0 1 {name=l64 lab=dump}
C {devices/lab_pin.sym} 1400 780 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1440 750 0 1 {name=l66 lab=sumb}
C {devices/lab_pin.sym} 1440 780 0 1 {name=l67 lab=sumb}
T {as MDUMPA} 1480 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 780 0 0 {name=MDUMPLOAD
W=12
L=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1880 750 0 1 {name=l68 lab=dump}
C {devices/lab_pin.sym} 1840 780 0 0 {name=l69 lab=dump}
C {devices/lab_pin.sym} 1880 810 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1880 780 0 1 {name=l71 lab=vss}
T {The dumps of both sides carry about
what the buffer's MLOADA carries, so a
diode of its size holds the dump node
at trima's level and all four devices
of a splitter see one drain voltage.
With the dumps on vss the share rose
2% from 0 to 85 C, and the end codes
stepped 15 to 20% above the mean} 1920 760 0 0 0.2 0.2 {}
T {bit 0 steering} -400 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=MINVP0
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l160 lab=d0n}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l161 lab=d0}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l163 lab=vdd}
T {local complement} 160 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1040 0 0 {name=MINVN0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 1010 0 1 {name=l164 lab=d0n}
C {devices/lab_pin.sym} 520 1040 0 0 {name=l165 lab=d0}
C {devices/lab_pin.sym} 560 1070 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 560 1040 0 1 {name=l167 lab=vss}
T {minimum, drives one switch gate} 600 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1040 0 0 {name=MSWA0
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l168 lab=suma}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l169 lab=d0n}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l170 lab=bit0}
C {devices/lab_pin.sym} 1000 1040 0 1 {name=l171 lab=bit0}
T {a high bit sends the units to side A and
raises vout. Same Vsg as the splitter,
far wider, so it conducts at every
corner. n-well on the bit node} 1040 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1040 0 0 {name=MSWB0
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1440 1070 0 1 {name=l172 lab=sumb}
C {devices/lab_pin.sym} 1400 1040 0 0 {name=l173 lab=d0}
C {devices/lab_pin.sym} 1440 1010 0 1 {name=l174 lab=bit0}
C {devices/lab_pin.sym} 1440 1040 0 1 {name=l175 lab=bit0}
T {as MSWA0, sized to the bit current} 1480 1020 0 0 0.2 0.2 {}
T {bit 1 steering} -400 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MINVP1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1330 0 1 {name=l176 lab=d1n}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l177 lab=d1}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l179 lab=vdd}
T {as MINVP0} 160 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1300 0 0 {name=MINVN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 1270 0 1 {name=l180 lab=d1n}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l181 lab=d1}
C {devices/lab_pin.sym} 560 1330 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 560 1300 0 1 {name=l183 lab=vss}
T {as MINVN0} 600 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1300 0 0 {name=MSWA1
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1330 0 1 {name=l184 lab=suma}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l185 lab=d1n}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l186 lab=bit1}
C {devices/lab_pin.sym} 1000 1300 0 1 {name=l187 lab=bit1}
T {as MSWA0} 1040 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1300 0 0 {name=MSWB1
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1440 1330 0 1 {name=l188 lab=sumb}
C {devices/lab_pin.sym} 1400 1300 0 0 {name=l189 lab=d1}
C {devices/lab_pin.sym} 1440 1270 0 1 {name=l190 lab=bit1}
C {devices/lab_pin.sym} 1440 1300 0 1 {name=l191 lab=bit1}
T {as MSWB0} 1480 1280 0 0 0.2 0.2 {}
T {bit 2 steering} -400 1540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1560 0 0 {name=MINVP2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l192 lab=d2n}
C {devices/lab_pin.sym} 80 1560 0 0 {name=l193 lab=d2}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 120 1560 0 1 {name=l195 lab=vdd}
T {as MINVP0} 160 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1560 0 0 {name=MINVN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 1530 0 1 {name=l196 lab=d2n}
C {devices/lab_pin.sym} 520 1560 0 0 {name=l197 lab=d2}
C {devices/lab_pin.sym} 560 1590 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 560 1560 0 1 {name=l199 lab=vss}
T {as MINVN0} 600 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1560 0 0 {name=MSWA2
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1590 0 1 {name=l200 lab=suma}
C {devices/lab_pin.sym} 960 1560 0 0 {name=l201 lab=d2n}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l202 lab=bit2}
C {devices/lab_pin.sym} 1000 1560 0 1 {name=l203 lab=bit2}
T {as MSWA0} 1040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1560 0 0 {name=MSWB2
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1440 1590 0 1 {name=l204 lab=sumb}
C {devices/lab_pin.sym} 1400 1560 0 0 {name=l205 lab=d2}
C {devices/lab_pin.sym} 1440 1530 0 1 {name=l206 lab=bit2}
C {devices/lab_pin.sym} 1440 1560 0 1 {name=l207 lab=bit2}
T {as MSWB0} 1480 1540 0 0 0.2 0.2 {}
T {bit 3 steering} -400 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1820 0 0 {name=MINVP3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 1850 0 1 {name=l208 lab=d3n}
C {devices/lab_pin.sym} 80 1820 0 0 {name=l209 lab=d3}
C {devices/lab_pin.sym} 120 1790 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 120 1820 0 1 {name=l211 lab=vdd}
T {as MINVP0} 160 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1820 0 0 {name=MINVN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 1790 0 1 {name=l212 lab=d3n}
C {devices/lab_pin.sym} 520 1820 0 0 {name=l213 lab=d3}
C {devices/lab_pin.sym} 560 1850 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 560 1820 0 1 {name=l215 lab=vss}
T {as MINVN0} 600 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1820 0 0 {name=MSWA3
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1000 1850 0 1 {name=l216 lab=suma}
C {devices/lab_pin.sym} 960 1820 0 0 {name=l217 lab=d3n}
C {devices/lab_pin.sym} 1000 1790 0 1 {name=l218 lab=bit3}
C {devices/lab_pin.sym} 1000 1820 0 1 {name=l219 lab=bit3}
T {as MSWA0, sized to the bit current} 1040 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1820 0 0 {name=MSWB3
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1440 1850 0 1 {name=l220 lab=sumb}
C {devices/lab_pin.sym} 1400 1820 0 0 {name=l221 lab=d3}
C {devices/lab_pin.sym} 1440 1790 0 1 {name=l222 lab=bit3}
C {devices/lab_pin.sym} 1440 1820 0 1 {name=l223 lab=bit3}
T {as MSWA3} 1480 1800 0 0 0.2 0.2 {}
T {bit 4 steering} -400 2060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2080 0 0 {name=MINVP4
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 2110 0 1 {name=l224 lab=d4n}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l225 lab=d4}
C {devices/lab_pin.sym} 120 2050 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 120 2080 0 1 {name=l227 lab=vdd}
T {as MINVP0} 160 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2080 0 0 {name=MINVN4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 2050 0 1 {name=l228 lab=d4n}
C {devices/lab_pin.sym} 520 2080 0 0 {name=l229 lab=d4}
C {devices/lab_pin.sym} 560 2110 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 560 2080 0 1 {name=l231 lab=vss}
T {as MINVN0} 600 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2080 0 0 {name=MSWA4
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1000 2110 0 1 {name=l232 lab=suma}
C {devices/lab_pin.sym} 960 2080 0 0 {name=l233 lab=d4n}
C {devices/lab_pin.sym} 1000 2050 0 1 {name=l234 lab=bit4}
C {devices/lab_pin.sym} 1000 2080 0 1 {name=l235 lab=bit4}
T {as MSWA3} 1040 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2080 0 0 {name=MSWB4
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1440 2110 0 1 {name=l236 lab=sumb}
C {devices/lab_pin.sym} 1400 2080 0 0 {name=l237 lab=d4}
C {devices/lab_pin.sym} 1440 2050 0 1 {name=l238 lab=bit4}
C {devices/lab_pin.sym} 1440 2080 0 1 {name=l239 lab=bit4}
T {as MSWA3} 1480 2060 0 0 0.2 0.2 {}
T {bit 5 steering} -400 2320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2340 0 0 {name=MINVP5
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l240 lab=d5n}
C {devices/lab_pin.sym} 80 2340 0 0 {name=l241 lab=d5}
C {devices/lab_pin.sym} 120 2310 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 120 2340 0 1 {name=l243 lab=vdd}
T {as MINVP0} 160 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2340 0 0 {name=MINVN5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 2310 0 1 {name=l244 lab=d5n}
C {devices/lab_pin.sym} 520 2340 0 0 {name=l245 lab=d5}
C {devices/lab_pin.sym} 560 2370 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 560 2340 0 1 {name=l247 lab=vss}
T {as MINVN0} 600 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 2340 0 0 {name=MSWA5
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1000 2370 0 1 {name=l248 lab=suma}
C {devices/lab_pin.sym} 960 2340 0 0 {name=l249 lab=d5n}
C {devices/lab_pin.sym} 1000 2310 0 1 {name=l250 lab=bit5}
C {devices/lab_pin.sym} 1000 2340 0 1 {name=l251 lab=bit5}
T {as MSWA3} 1040 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2340 0 0 {name=MSWB5
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1440 2370 0 1 {name=l252 lab=sumb}
C {devices/lab_pin.sym} 1400 2340 0 0 {name=l253 lab=d5}
C {devices/lab_pin.sym} 1440 2310 0 1 {name=l254 lab=bit5}
C {devices/lab_pin.sym} 1440 2340 0 1 {name=l255 lab=bit5}
T {as MSWA3} 1480 2320 0 0 0.2 0.2 {}
T {quarter-step shift during calibration} -400 2580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2600 0 0 {name=MINVPC
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 2630 0 1 {name=l301 lab=caln}
C {devices/lab_pin.sym} 80 2600 0 0 {name=l302 lab=cal}
C {devices/lab_pin.sym} 120 2570 0 1 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 120 2600 0 1 {name=l304 lab=vdd}
T {as MINVP0} 160 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2600 0 0 {name=MINVNC
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 2570 0 1 {name=l305 lab=caln}
C {devices/lab_pin.sym} 520 2600 0 0 {name=l306 lab=cal}
C {devices/lab_pin.sym} 560 2630 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 560 2600 0 1 {name=l308 lab=vss}
T {as MINVN0} 600 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 2600 0 0 {name=MCAL[1:0]
W=0.84
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 2630 0 1 {name=l309 lab=calmid,calbit}
C {devices/lab_pin.sym} 960 2600 0 0 {name=l310 lab=vunit}
C {devices/lab_pin.sym} 1000 2570 0 1 {name=l311 lab=vdd,calmid}
C {devices/lab_pin.sym} 1000 2600 0 1 {name=l312 lab=vdd}
T {two units in series, both bodies on
vdd, pass half a unit. Through the side
B splitter that lowers vout by a
quarter step} 1040 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 2600 0 0 {name=MCALB
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1440 2630 0 1 {name=l313 lab=sumb}
C {devices/lab_pin.sym} 1400 2600 0 0 {name=l314 lab=caln}
C {devices/lab_pin.sym} 1440 2570 0 1 {name=l315 lab=calbit}
C {devices/lab_pin.sym} 1440 2600 0 1 {name=l316 lab=calbit}
T {to side B while cal is high, as MSWB0} 1480 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 2600 0 0 {name=MCALD
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1880 2630 0 1 {name=l317 lab=dump}
C {devices/lab_pin.sym} 1840 2600 0 0 {name=l318 lab=cal}
C {devices/lab_pin.sym} 1880 2570 0 1 {name=l319 lab=calbit}
C {devices/lab_pin.sym} 1880 2600 0 1 {name=l320 lab=calbit}
T {otherwise to the dump node, so the half
unit never stops and needs no settling
when cal falls} 1920 2580 0 0 0.2 0.2 {}
T {unit arrays, one device a unit} -400 2840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2860 0 0 {name=MU0
W=0.84
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 2890 0 1 {name=l321 lab=bit0}
C {devices/lab_pin.sym} 80 2860 0 0 {name=l322 lab=vunit}
C {devices/lab_pin.sym} 120 2830 0 1 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 120 2860 0 1 {name=l324 lab=vdd}
T {unit in strong inversion near 130 nA.
Separate devices, not mult, so every
unit draws its own mismatch} 160 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2860 0 0 {name=MU1[1:0]
W=0.84
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 2890 0 1 {name=l325 lab=bit1}
C {devices/lab_pin.sym} 520 2860 0 0 {name=l326 lab=vunit}
C {devices/lab_pin.sym} 560 2830 0 1 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 560 2860 0 1 {name=l328 lab=vdd}
T {2 units} 600 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 2860 0 0 {name=MU2[3:0]
W=0.84
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 2890 0 1 {name=l329 lab=bit2}
C {devices/lab_pin.sym} 960 2860 0 0 {name=l330 lab=vunit}
C {devices/lab_pin.sym} 1000 2830 0 1 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 1000 2860 0 1 {name=l332 lab=vdd}
T {4 units} 1040 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 2860 0 0 {name=MU3[7:0]
W=0.84
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1440 2890 0 1 {name=l333 lab=bit3}
C {devices/lab_pin.sym} 1400 2860 0 0 {name=l334 lab=vunit}
C {devices/lab_pin.sym} 1440 2830 0 1 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 1440 2860 0 1 {name=l336 lab=vdd}
T {8 units} 1480 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 2860 0 0 {name=MU4[15:0]
W=0.84
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 2890 0 1 {name=l337 lab=bit4}
C {devices/lab_pin.sym} 1840 2860 0 0 {name=l338 lab=vunit}
C {devices/lab_pin.sym} 1880 2830 0 1 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 1880 2860 0 1 {name=l340 lab=vdd}
T {16 units} 1920 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2860 0 0 {name=MU5[31:0]
W=0.84
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 2890 0 1 {name=l341 lab=bit5}
C {devices/lab_pin.sym} 2280 2860 0 0 {name=l342 lab=vunit}
C {devices/lab_pin.sym} 2320 2830 0 1 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 2320 2860 0 1 {name=l344 lab=vdd}
T {32 units} 2360 2840 0 0 0.2 0.2 {}
T {layout} -400 3100 0 0 0.3 0.3 {}
T {The replica pair and its loads are drawn as halves of two
fingers in a 2x2 common centroid. The layout adds shorted
dummies (a ring around the unit array, two spare units inside
it, the ends of the replica rows and one segment at each end
of RDELTA), which LVS drops} -400 3140 0 0 0.2 0.2 {}
