v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 2000 -70 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 1400 -70 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 3960 -220 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -160 -220 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} -160 -20 0 1 {name=p5 lab=vbn}
C {devices/iopin.sym} -160 -380 0 1 {name=p6 lab=vbp}
C {devices/iopin.sym} 1460 -20 0 1 {name=p7 lab=trima}
C {devices/iopin.sym} 2740 40 0 0 {name=p8 lab=trimb}
C {devices/iopin.sym} -160 -540 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -160 -500 0 1 {name=p10 lab=vss}
T {two-stage Miller buffer} -160 -640 0 0 0.4 0.4 {}
T {bias} 0 -480 0 0 0.3 0.3 {}
T {well filter} 1100 -480 0 0 0.3 0.3 {}
T {first stage} 1500 -480 0 0 0.3 0.3 {}
T {compensation} 2800 -480 0 0 0.3 0.3 {}
T {second stage} 3240 -480 0 0 0.3 0.3 {}
T {mirror load} 1500 220 0 0 0.3 0.3 {}
N -160 -220 40 -220 {lab=ibias}
N 40 -220 40 -190 {lab=ibias}
N 40 -220 420 -220 {lab=ibias}
N 420 -220 420 -130 {lab=ibias}
C {sky130_fd_pr/res_high_po.sym} 40 -160 0 0 {name=RBN W=0.69 L=13.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l1 lab=vss}
T {filters vbn for the DAC
and comparator mirrors.
6.87 kohm at 0.69 um, a
width Magic can draw} 140 -200 0 0 0.2 0.2 {}
N 40 -130 40 -100 {lab=vbn}
N 40 -100 380 -100 {lab=vbn}
N 40 -100 40 -20 {lab=vbn}
N -160 -20 40 -20 {lab=vbn}
N 40 -20 740 -20 {lab=vbn}
N 740 -20 740 -100 {lab=vbn}
N 740 -100 780 -100 {lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MBN
W=4
L=2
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
C {devices/lab_pin.sym} 420 -70 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l3 lab=vss}
T {bias diode, 10 uA,
strong inversion} 520 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MBPN
W=4
L=2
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
C {devices/lab_pin.sym} 820 -70 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l5 lab=vss}
T {copy of MBN, 10 uA into
the PMOS diode} 920 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MBP
W=8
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
C {devices/lab_pin.sym} 820 -330 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l7 lab=vdd}
T {bias unit, W=8 L=1 at
vbp gives 10 uA} 920 -320 0 0 0.2 0.2 {}
N -160 -380 760 -380 {lab=vbp}
N 760 -380 760 -300 {lab=vbp}
N 760 -300 780 -300 {lab=vbp}
N 760 -300 760 -250 {lab=vbp}
N 760 -250 820 -250 {lab=vbp}
N 820 -270 820 -250 {lab=vbp}
N 820 -250 820 -130 {lab=vbp}
N 760 -380 1970 -380 {lab=vbp}
C {sky130_fd_pr/res_high_po.sym} 1160 -300 0 0 {name=RWELL W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 -330 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l9 lab=vss}
T {110 kohm to vdd, 0.8 us with
CWELL. The pair's gate-to-well
capacitance would put vdd ripple
on vhold} 1260 -330 0 0 0.2 0.2 {}
N 1160 -270 1160 -250 {lab=well}
N 1160 -250 1160 -230 {lab=well}
C {devices/lab_wire.sym} 1160 -250 0 0 {name=l10 lab=well}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -200 0 0 {name=CWELL model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -170 0 1 {name=l11 lab=vss}
T {7.3 pF MIM in four 30 um units,
pole near 200 kHz, 15 dB more
rejection at 1 MHz. Twice the
first 4 pF halves the well's kick
from a sampled step, which reaches
vhold after sample falls. A gate
capacitor here would sit at vdd
plus the kick, over 1.98 V at ff_hot} 1260 -220 0 0 0.2 0.2 {}
N 1970 -380 1970 -300 {lab=vbp}
N 1970 -300 1990 -300 {lab=vbp}
N 1970 -380 3260 -380 {lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 2010 -300 0 0 {name=MTAIL
W=8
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
C {devices/lab_pin.sym} 2030 -330 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 2030 -300 0 1 {name=l13 lab=vdd}
T {one bias unit, 10 uA tail} 2130 -320 0 0 0.2 0.2 {}
N 2030 -270 2030 -220 {lab=tail}
N 1580 -220 1880 -220 {lab=tail}
N 1880 -220 2030 -220 {lab=tail}
N 2030 -220 2180 -220 {lab=tail}
N 2180 -220 2480 -220 {lab=tail}
C {devices/lab_wire.sym} 2030 -220 0 0 {name=l14 lab=tail}
N 1580 -220 1580 -180 {lab=tail}
N 1880 -220 1880 -180 {lab=tail}
N 2180 -220 2180 -180 {lab=tail}
N 2480 -220 2480 -180 {lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -150 0 0 {name=MINA1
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
C {devices/lab_pin.sym} 1580 -150 0 1 {name=l15 lab=well}
T {lvt pair, 2 x 26/1 a side
(52 um2) for 2.1 mV pair
sigma. L=1 gives 24 dB of
first-stage gain} 1680 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 -150 0 0 {name=MINA2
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
C {devices/lab_pin.sym} 1880 -150 0 1 {name=l16 lab=well}
T {second half of the inn
side, for a 2 x 2
centroid} 1980 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -150 0 0 {name=MINB1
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
C {devices/lab_pin.sym} 2180 -150 0 1 {name=l17 lab=well}
T {inp side drives the
output node} 2280 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -150 0 0 {name=MINB2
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
C {devices/lab_pin.sym} 2480 -150 0 1 {name=l18 lab=well}
T {n-well at vdd through a
filter. The body effect lifts
Vsg to 0.42 V at ff_hot, so
a 0.2 V input fits} 2580 -190 0 0 0.2 0.2 {}
N 1400 -70 1520 -70 {lab=inn}
N 1520 -150 1540 -150 {lab=inn}
N 1520 -150 1520 -70 {lab=inn}
N 1520 -70 1820 -70 {lab=inn}
N 1820 -150 1840 -150 {lab=inn}
N 1820 -150 1820 -70 {lab=inn}
N 2000 -70 2120 -70 {lab=inp}
N 2120 -150 2140 -150 {lab=inp}
N 2120 -150 2120 -70 {lab=inp}
N 2120 -70 2420 -70 {lab=inp}
N 2420 -150 2440 -150 {lab=inp}
N 2420 -150 2420 -70 {lab=inp}
N 1580 -120 1580 -20 {lab=trima}
N 1880 -120 1880 -20 {lab=trima}
N 1460 -20 1580 -20 {lab=trima}
N 1580 -20 1730 -20 {lab=trima}
N 1730 -20 1880 -20 {lab=trima}
C {devices/lab_wire.sym} 1730 -20 0 0 {name=l19 lab=trima}
N 2180 -120 2180 -20 {lab=trimb}
N 2480 -120 2480 -20 {lab=trimb}
N 2180 -20 2330 -20 {lab=trimb}
N 2330 -20 2480 -20 {lab=trimb}
C {devices/lab_wire.sym} 2330 -20 0 0 {name=l20 lab=trimb}
N 1730 -20 1730 30 {lab=trima}
N 1730 30 1730 70 {lab=trima}
N 1730 30 1790 30 {lab=trima}
N 1790 30 1790 100 {lab=trima}
N 1770 100 1790 100 {lab=trima}
N 1790 100 2290 100 {lab=trima}
N 2330 -20 2330 70 {lab=trimb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 100 0 1 {name=MLOADA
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
C {devices/lab_pin.sym} 1730 130 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l22 lab=vss}
T {lvt mirror in weak inversion,
0.43 V at ff_hot, 18 um2 for
1.8 mV offset sigma} 1440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2310 100 0 0 {name=MLOADB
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
C {devices/lab_pin.sym} 2330 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2330 100 0 1 {name=l24 lab=vss}
T {mirror output, first-stage
output} 2430 80 0 0 0.2 0.2 {}
N 2480 -20 2700 -20 {lab=trimb}
N 2700 -20 2840 -20 {lab=trimb}
N 2700 -20 2700 40 {lab=trimb}
N 2700 40 2740 40 {lab=trimb}
N 2840 -20 2840 -60 {lab=trimb}
N 2840 -20 2840 100 {lab=trimb}
N 2840 100 3280 100 {lab=trimb}
C {sky130_fd_pr/res_high_po.sym} 2840 -90 2 1 {name=RZERO W=0.69 L=3.83 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 -90 0 0 {name=l25 lab=vss}
T {nulling resistor,
2.33 kohm against
1/gm of MDRIVE
(1.6 kohm), at 0.69 um
for Magic} 2950 -110 0 0 0.2 0.2 {}
N 2840 -120 2840 -200 {lab=zero}
N 2840 -200 3060 -200 {lab=zero}
C {devices/lab_wire.sym} 2950 -200 0 0 {name=l26 lab=zero}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3060 -170 0 0 {name=CMILLER model=cap_mim_m3_1 W=27.5 L=27.5 MF=1 spiceprefix=X}
T {1.5 pF puts gm1/Cc
near 8 MHz, bottom
plate on out} 3170 -210 0 0 0.2 0.2 {}
N 3060 -140 3060 -60 {lab=out}
N 3060 -60 3320 -60 {lab=out}
N 3320 -220 3320 -60 {lab=out}
N 3320 -60 3320 70 {lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 100 0 0 {name=MDRIVE
W=110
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
C {devices/lab_pin.sym} 3320 130 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 3320 100 0 1 {name=l28 lab=vss}
T {lvt driver at the load's
current density (30 uA), so
trimb sits at trima} 3420 80 0 0 0.2 0.2 {}
N 3260 -380 3260 -300 {lab=vbp}
N 3260 -300 3280 -300 {lab=vbp}
N 3260 -380 3520 -380 {lab=vbp}
N 3520 -380 3520 -300 {lab=vbp}
N 3520 -300 3540 -300 {lab=vbp}
N 3520 -380 3780 -380 {lab=vbp}
N 3780 -380 3780 -300 {lab=vbp}
N 3780 -300 3800 -300 {lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=MSOURCE1
W=8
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
C {devices/lab_pin.sym} 3320 -330 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l30 lab=vdd}
T {three bias units,
30 uA} 3420 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -300 0 0 {name=MSOURCE2
W=8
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
C {devices/lab_pin.sym} 3580 -330 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 3580 -300 0 1 {name=l32 lab=vdd}
T {bias unit} 3680 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3820 -300 0 0 {name=MSOURCE3
W=8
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
C {devices/lab_pin.sym} 3840 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 3840 -300 0 1 {name=l34 lab=vdd}
T {bias unit} 3940 -320 0 0 0.2 0.2 {}
N 3320 -270 3320 -220 {lab=out}
N 3580 -270 3580 -220 {lab=out}
N 3840 -270 3840 -220 {lab=out}
N 3320 -220 3580 -220 {lab=out}
N 3580 -220 3840 -220 {lab=out}
N 3840 -220 3960 -220 {lab=out}
