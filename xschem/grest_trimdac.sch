v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {six-bit trim DAC} -400 -640 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -560 0 0 {name=p1 lab=d5}
C {devices/ipin.sym} -400 -520 0 0 {name=p2 lab=d4}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=d3}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=d2}
C {devices/ipin.sym} -400 -400 0 0 {name=p5 lab=d1}
C {devices/ipin.sym} -400 -360 0 0 {name=p6 lab=d0}
C {devices/iopin.sym} -400 -320 0 0 {name=p7 lab=trima}
C {devices/iopin.sym} -400 -280 0 0 {name=p8 lab=trimb}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -400 -200 0 0 {name=p10 lab=vbp}
C {devices/iopin.sym} -400 -160 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p12 lab=vss}
T {replica offset} -400 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MDROP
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 1 {name=l1 lab=ghigh}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {quarter bias unit, 2.5 uA through RDELTA} 160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 0 0 0 {name=RDELTA W=1 L=22.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 lab=ghigh}
C {devices/lab_pin.sym} 540 30 0 0 {name=l6 lab=glow}
C {devices/lab_pin.sym} 520 0 0 0 {name=l7 lab=vss}
T {about 25 mV of replica imbalance at tt.
The step follows this drop} 600 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 0 0 0 {name=MLEVEL
W=2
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
T {puts the replica gates near mid-range} 1040 -20 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 260 0 0 {name=MRA
W=26
L=1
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
T {half of one main pair side at half the
tail, same current density, so gm/I
tracks the buffer} 600 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 260 0 0 {name=MRB
W=26
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 260 0 0 {name=MRLOADA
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
C {devices/lab_pin.sym} 1440 230 0 1 {name=l24 lab=rdiode}
C {devices/lab_pin.sym} 1400 260 0 0 {name=l25 lab=rdiode}
C {devices/lab_pin.sym} 1440 290 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1440 260 0 1 {name=l27 lab=vss}
T {as the buffer's MLOADA} 1480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 260 0 0 {name=MRLOADB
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
C {devices/lab_pin.sym} 1880 230 0 1 {name=l28 lab=rx}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l29 lab=rdiode}
C {devices/lab_pin.sym} 1880 290 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1880 260 0 1 {name=l31 lab=vss}
T {mirror output, as MLOADB} 1920 240 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 2320 230 0 1 {name=l32 lab=rx}
C {devices/lab_pin.sym} 2280 260 0 0 {name=l33 lab=rx}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2320 260 0 1 {name=l35 lab=vss}
T {sinks the difference current, about 1.7
uA at tt} 2360 240 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 120 490 0 1 {name=l36 lab=vunit}
C {devices/lab_pin.sym} 80 520 0 0 {name=l37 lab=rx}
C {devices/lab_pin.sym} 120 550 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 120 520 0 1 {name=l39 lab=vss}
T {2:1 copy of MRX, a larger reference
current charges vunit sooner} 160 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 520 0 0 {name=MREF
W=0.84
L=20
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 550 0 1 {name=l40 lab=vunit}
C {devices/lab_pin.sym} 520 520 0 0 {name=l41 lab=vunit}
C {devices/lab_pin.sym} 560 490 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 560 520 0 1 {name=l43 lab=vdd}
T {20 units of the DAC's geometry, so the
ratio holds over temperature. Its
mismatch only scales the step} 600 500 0 0 0.2 0.2 {}
T {steering and splitters} -400 760 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 120 810 0 1 {name=l44 lab=trima}
C {devices/lab_pin.sym} 80 780 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 120 750 0 1 {name=l46 lab=suma}
C {devices/lab_pin.sym} 120 780 0 1 {name=l47 lab=suma}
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
C {devices/lab_pin.sym} 560 810 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 520 780 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 560 750 0 1 {name=l50 lab=suma}
C {devices/lab_pin.sym} 560 780 0 1 {name=l51 lab=suma}
T {the rest to vss. Shared gate and source,
so a mismatch here scales side A alone} 600 760 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1000 810 0 1 {name=l52 lab=trimb}
C {devices/lab_pin.sym} 960 780 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1000 750 0 1 {name=l54 lab=sumb}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l55 lab=sumb}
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
C {devices/lab_pin.sym} 1440 810 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1400 780 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1440 750 0 1 {name=l58 lab=sumb}
C {devices/lab_pin.sym} 1440 780 0 1 {name=l59 lab=sumb}
T {as MDUMPA} 1480 760 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 120 1070 0 1 {name=l60 lab=d0n}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l61 lab=d0}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l63 lab=vdd}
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
C {devices/lab_pin.sym} 560 1010 0 1 {name=l64 lab=d0n}
C {devices/lab_pin.sym} 520 1040 0 0 {name=l65 lab=d0}
C {devices/lab_pin.sym} 560 1070 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 560 1040 0 1 {name=l67 lab=vss}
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
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l68 lab=suma}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l69 lab=d0n}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l70 lab=bit0}
C {devices/lab_pin.sym} 1000 1040 0 1 {name=l71 lab=bit0}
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
C {devices/lab_pin.sym} 1440 1070 0 1 {name=l72 lab=sumb}
C {devices/lab_pin.sym} 1400 1040 0 0 {name=l73 lab=d0}
C {devices/lab_pin.sym} 1440 1010 0 1 {name=l74 lab=bit0}
C {devices/lab_pin.sym} 1440 1040 0 1 {name=l75 lab=bit0}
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
C {devices/lab_pin.sym} 120 1330 0 1 {name=l76 lab=d1n}
C {devices/lab_pin.sym} 80 1300 0 0 {name=l77 lab=d1}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 120 1300 0 1 {name=l79 lab=vdd}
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
C {devices/lab_pin.sym} 560 1270 0 1 {name=l80 lab=d1n}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l81 lab=d1}
C {devices/lab_pin.sym} 560 1330 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 560 1300 0 1 {name=l83 lab=vss}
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
C {devices/lab_pin.sym} 1000 1330 0 1 {name=l84 lab=suma}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l85 lab=d1n}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l86 lab=bit1}
C {devices/lab_pin.sym} 1000 1300 0 1 {name=l87 lab=bit1}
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
C {devices/lab_pin.sym} 1440 1330 0 1 {name=l88 lab=sumb}
C {devices/lab_pin.sym} 1400 1300 0 0 {name=l89 lab=d1}
C {devices/lab_pin.sym} 1440 1270 0 1 {name=l90 lab=bit1}
C {devices/lab_pin.sym} 1440 1300 0 1 {name=l91 lab=bit1}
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
C {devices/lab_pin.sym} 120 1590 0 1 {name=l92 lab=d2n}
C {devices/lab_pin.sym} 80 1560 0 0 {name=l93 lab=d2}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 120 1560 0 1 {name=l95 lab=vdd}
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
C {devices/lab_pin.sym} 560 1530 0 1 {name=l96 lab=d2n}
C {devices/lab_pin.sym} 520 1560 0 0 {name=l97 lab=d2}
C {devices/lab_pin.sym} 560 1590 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 560 1560 0 1 {name=l99 lab=vss}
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
C {devices/lab_pin.sym} 1000 1590 0 1 {name=l100 lab=suma}
C {devices/lab_pin.sym} 960 1560 0 0 {name=l101 lab=d2n}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l102 lab=bit2}
C {devices/lab_pin.sym} 1000 1560 0 1 {name=l103 lab=bit2}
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
C {devices/lab_pin.sym} 1440 1590 0 1 {name=l104 lab=sumb}
C {devices/lab_pin.sym} 1400 1560 0 0 {name=l105 lab=d2}
C {devices/lab_pin.sym} 1440 1530 0 1 {name=l106 lab=bit2}
C {devices/lab_pin.sym} 1440 1560 0 1 {name=l107 lab=bit2}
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
C {devices/lab_pin.sym} 120 1850 0 1 {name=l108 lab=d3n}
C {devices/lab_pin.sym} 80 1820 0 0 {name=l109 lab=d3}
C {devices/lab_pin.sym} 120 1790 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 120 1820 0 1 {name=l111 lab=vdd}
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
C {devices/lab_pin.sym} 560 1790 0 1 {name=l112 lab=d3n}
C {devices/lab_pin.sym} 520 1820 0 0 {name=l113 lab=d3}
C {devices/lab_pin.sym} 560 1850 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 560 1820 0 1 {name=l115 lab=vss}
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
C {devices/lab_pin.sym} 1000 1850 0 1 {name=l116 lab=suma}
C {devices/lab_pin.sym} 960 1820 0 0 {name=l117 lab=d3n}
C {devices/lab_pin.sym} 1000 1790 0 1 {name=l118 lab=bit3}
C {devices/lab_pin.sym} 1000 1820 0 1 {name=l119 lab=bit3}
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
C {devices/lab_pin.sym} 1440 1850 0 1 {name=l120 lab=sumb}
C {devices/lab_pin.sym} 1400 1820 0 0 {name=l121 lab=d3}
C {devices/lab_pin.sym} 1440 1790 0 1 {name=l122 lab=bit3}
C {devices/lab_pin.sym} 1440 1820 0 1 {name=l123 lab=bit3}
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
C {devices/lab_pin.sym} 120 2110 0 1 {name=l124 lab=d4n}
C {devices/lab_pin.sym} 80 2080 0 0 {name=l125 lab=d4}
C {devices/lab_pin.sym} 120 2050 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 120 2080 0 1 {name=l127 lab=vdd}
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
C {devices/lab_pin.sym} 560 2050 0 1 {name=l128 lab=d4n}
C {devices/lab_pin.sym} 520 2080 0 0 {name=l129 lab=d4}
C {devices/lab_pin.sym} 560 2110 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 560 2080 0 1 {name=l131 lab=vss}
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
C {devices/lab_pin.sym} 1000 2110 0 1 {name=l132 lab=suma}
C {devices/lab_pin.sym} 960 2080 0 0 {name=l133 lab=d4n}
C {devices/lab_pin.sym} 1000 2050 0 1 {name=l134 lab=bit4}
C {devices/lab_pin.sym} 1000 2080 0 1 {name=l135 lab=bit4}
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
C {devices/lab_pin.sym} 1440 2110 0 1 {name=l136 lab=sumb}
C {devices/lab_pin.sym} 1400 2080 0 0 {name=l137 lab=d4}
C {devices/lab_pin.sym} 1440 2050 0 1 {name=l138 lab=bit4}
C {devices/lab_pin.sym} 1440 2080 0 1 {name=l139 lab=bit4}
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
C {devices/lab_pin.sym} 120 2370 0 1 {name=l140 lab=d5n}
C {devices/lab_pin.sym} 80 2340 0 0 {name=l141 lab=d5}
C {devices/lab_pin.sym} 120 2310 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 120 2340 0 1 {name=l143 lab=vdd}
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
C {devices/lab_pin.sym} 560 2310 0 1 {name=l144 lab=d5n}
C {devices/lab_pin.sym} 520 2340 0 0 {name=l145 lab=d5}
C {devices/lab_pin.sym} 560 2370 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 560 2340 0 1 {name=l147 lab=vss}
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
C {devices/lab_pin.sym} 1000 2370 0 1 {name=l148 lab=suma}
C {devices/lab_pin.sym} 960 2340 0 0 {name=l149 lab=d5n}
C {devices/lab_pin.sym} 1000 2310 0 1 {name=l150 lab=bit5}
C {devices/lab_pin.sym} 1000 2340 0 1 {name=l151 lab=bit5}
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
C {devices/lab_pin.sym} 1440 2370 0 1 {name=l152 lab=sumb}
C {devices/lab_pin.sym} 1400 2340 0 0 {name=l153 lab=d5}
C {devices/lab_pin.sym} 1440 2310 0 1 {name=l154 lab=bit5}
C {devices/lab_pin.sym} 1440 2340 0 1 {name=l155 lab=bit5}
T {as MSWA3} 1480 2320 0 0 0.2 0.2 {}
T {unit arrays, one device a unit} -400 2580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2600 0 0 {name=MU0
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
C {devices/lab_pin.sym} 120 2630 0 1 {name=l156 lab=bit0}
C {devices/lab_pin.sym} 80 2600 0 0 {name=l157 lab=vunit}
C {devices/lab_pin.sym} 120 2570 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 120 2600 0 1 {name=l159 lab=vdd}
T {unit in strong inversion near 170 nA.
Separate devices, not mult, so every
unit draws its own mismatch} 160 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2600 0 0 {name=MU1[1:0]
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
C {devices/lab_pin.sym} 560 2630 0 1 {name=l160 lab=bit1}
C {devices/lab_pin.sym} 520 2600 0 0 {name=l161 lab=vunit}
C {devices/lab_pin.sym} 560 2570 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 560 2600 0 1 {name=l163 lab=vdd}
T {2 units} 600 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 2600 0 0 {name=MU2[3:0]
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
C {devices/lab_pin.sym} 1000 2630 0 1 {name=l164 lab=bit2}
C {devices/lab_pin.sym} 960 2600 0 0 {name=l165 lab=vunit}
C {devices/lab_pin.sym} 1000 2570 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 1000 2600 0 1 {name=l167 lab=vdd}
T {4 units} 1040 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 2600 0 0 {name=MU3[7:0]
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
C {devices/lab_pin.sym} 1440 2630 0 1 {name=l168 lab=bit3}
C {devices/lab_pin.sym} 1400 2600 0 0 {name=l169 lab=vunit}
C {devices/lab_pin.sym} 1440 2570 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 1440 2600 0 1 {name=l171 lab=vdd}
T {8 units} 1480 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 2600 0 0 {name=MU4[15:0]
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
C {devices/lab_pin.sym} 1880 2630 0 1 {name=l172 lab=bit4}
C {devices/lab_pin.sym} 1840 2600 0 0 {name=l173 lab=vunit}
C {devices/lab_pin.sym} 1880 2570 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1880 2600 0 1 {name=l175 lab=vdd}
T {16 units} 1920 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2600 0 0 {name=MU5[31:0]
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
C {devices/lab_pin.sym} 2320 2630 0 1 {name=l176 lab=bit5}
C {devices/lab_pin.sym} 2280 2600 0 0 {name=l177 lab=vunit}
C {devices/lab_pin.sym} 2320 2570 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 2320 2600 0 1 {name=l179 lab=vdd}
T {32 units} 2360 2580 0 0 0.2 0.2 {}
T {wire loads} -400 2840 0 0 0.3 0.3 {}
C {devices/capa.sym} 100 2860 0 0 {name=CWVUNIT m=1 value=20f}
C {devices/lab_pin.sym} 100 2830 0 0 {name=l180 lab=vunit}
C {devices/lab_pin.sym} 100 2890 0 0 {name=l181 lab=vss}
T {estimate} 130 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2860 0 0 {name=CWSUMA m=1 value=10f}
C {devices/lab_pin.sym} 300 2830 0 0 {name=l182 lab=suma}
C {devices/lab_pin.sym} 300 2890 0 0 {name=l183 lab=vss}
T {estimate} 330 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2860 0 0 {name=CWSUMB m=1 value=10f}
C {devices/lab_pin.sym} 500 2830 0 0 {name=l184 lab=sumb}
C {devices/lab_pin.sym} 500 2890 0 0 {name=l185 lab=vss}
T {estimate} 530 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2860 0 0 {name=CWTRIMA m=1 value=5f}
C {devices/lab_pin.sym} 700 2830 0 0 {name=l186 lab=trima}
C {devices/lab_pin.sym} 700 2890 0 0 {name=l187 lab=vss}
T {estimate} 730 2850 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2860 0 0 {name=CWTRIMB m=1 value=5f}
C {devices/lab_pin.sym} 900 2830 0 0 {name=l188 lab=trimb}
C {devices/lab_pin.sym} 900 2890 0 0 {name=l189 lab=vss}
T {estimate} 930 2850 0 0 0.2 0.2 {}
