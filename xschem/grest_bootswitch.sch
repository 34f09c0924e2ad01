v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 2480 -400 0 1 {name=p1 lab=vin}
C {devices/iopin.sym} 2480 -180 0 0 {name=p2 lab=vhold}
C {devices/ipin.sym} -80 -300 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} -80 -640 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -80 -600 0 0 {name=p5 lab=vss}
T {bootstrapped sampling switch} -80 -720 0 0 0.4 0.4 {}
T {gate lift} 0 -560 0 0 0.3 0.3 {}
T {boost capacitor} 900 -560 0 0 0.3 0.3 {}
T {bottom plate sampling} 1340 -560 0 0 0.3 0.3 {}
T {cascoded pull-down} 1780 -560 0 0 0.3 0.3 {}
T {main switch} 2220 -560 0 0 0.3 0.3 {}
T {delay chain} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -380 0 0 {name=Mpullup
W=1.0
L=0.35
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
C {devices/lab_pin.sym} 120 -410 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l2 lab=vdd}
T {turns Mgate off as soon as
sample falls, ahead of the gate
pull-down, and sits at Vsg = 0
in sample} 220 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=Mpulldown
W=1.0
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
C {devices/lab_pin.sym} 120 -200 0 1 {name=l3 lab=vss}
T {turns Mgate on by tying pgate
to the bottom plate, so Mgate
sees vdd and never vin + vdd} 220 -140 0 0 0.2 0.2 {}
N -80 -300 40 -300 {lab=sample}
N 40 -380 40 -300 {lab=sample}
N 40 -380 80 -380 {lab=sample}
N 40 -300 40 -200 {lab=sample}
N 40 -200 80 -200 {lab=sample}
N 40 -200 40 300 {lab=sample}
N 120 -350 120 -290 {lab=pgate}
N 120 -290 120 -230 {lab=pgate}
N 120 -290 540 -290 {lab=pgate}
C {devices/lab_wire.sym} 300 -290 0 0 {name=l4 lab=pgate}
N 120 -170 1020 -170 {lab=cbot}
C {sky130_fd_pr/pfet_01v8.sym} 560 -290 0 0 {name=Mgate
W=2.0
L=0.35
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
T {lifts the gate in about 1 ns.
Long L because at 0.15 um it
leaks 95 nA in hold at ff_hot} 680 -310 0 0 0.2 0.2 {}
N 580 -340 580 -320 {lab=ctop}
N 580 -340 600 -340 {lab=ctop}
N 580 -290 600 -290 {lab=ctop}
N 600 -340 600 -290 {lab=ctop}
N 600 -340 1020 -340 {lab=ctop}
C {devices/lab_wire.sym} 720 -340 0 0 {name=l5 lab=ctop}
N 580 -260 580 -230 {lab=gate}
N 580 -230 940 -230 {lab=gate}
N 940 -420 940 -230 {lab=gate}
N 940 -420 980 -420 {lab=gate}
N 940 -500 940 -420 {lab=gate}
N 940 -500 1380 -500 {lab=gate}
C {devices/lab_wire.sym} 1100 -500 0 0 {name=l6 lab=gate}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -420 0 0 {name=Mtop
W=1.0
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
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l7 lab=vdd}
T {recharges ctop to vdd in hold,
well on ctop (the highest node)} 1120 -440 0 0 0.2 0.2 {}
N 1020 -420 1040 -420 {lab=ctop}
N 1040 -420 1040 -390 {lab=ctop}
N 1020 -390 1040 -390 {lab=ctop}
N 1020 -390 1020 -340 {lab=ctop}
N 1020 -340 1020 -260 {lab=ctop}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -230 0 0 {name=Cboost model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
T {about 0.2 pF for over 90% boost
efficiency against the gate load,
bottom plate (m3) on the driven
node cbot} 1120 -270 0 0 0.2 0.2 {}
N 1020 -200 1020 -170 {lab=cbot}
N 1020 -170 1020 -150 {lab=cbot}
N 1020 -150 1020 -110 {lab=cbot}
N 1020 -150 1460 -150 {lab=cbot}
C {devices/lab_wire.sym} 1240 -150 0 0 {name=l8 lab=cbot}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=Mcharge
W=1.0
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
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l9 lab=vss}
N 940 -80 980 -80 {lab=charge}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l10 lab=charge}
T {pulls the bottom plate to vss
in hold, late after sample falls} 1120 -100 0 0 0.2 0.2 {}
N 1020 -50 1020 0 {lab=chargefoot}
N 1020 0 1020 50 {lab=chargefoot}
C {devices/lab_wire.sym} 1020 0 0 0 {name=l11 lab=chargefoot}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=Mchargefast
W=1.0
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
C {devices/lab_pin.sym} 1020 110 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l13 lab=vss}
N 940 80 980 80 {lab=sampleb}
C {devices/lab_pin.sym} 940 80 0 0 {name=l14 lab=sampleb}
T {lets go of the bottom plate one
stage after sample rises} 1120 60 0 0 0.2 0.2 {}
N 1380 -500 1380 -260 {lab=gate}
N 1380 -260 1420 -260 {lab=gate}
N 1380 -500 1900 -500 {lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -260 0 0 {name=Mbottom
W=1.0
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
C {devices/lab_pin.sym} 1460 -260 0 1 {name=l15 lab=vss}
T {ties the bottom plate to vin
in sample and carries only
the boost charge} 1560 -280 0 0 0.2 0.2 {}
N 1460 -230 1460 -150 {lab=cbot}
N 1460 -400 1460 -290 {lab=vin}
N 1460 -400 2340 -400 {lab=vin}
N 2340 -400 2480 -400 {lab=vin}
N 2340 -400 2340 -290 {lab=vin}
N 1900 -500 1900 -290 {lab=gate}
N 1900 -500 2260 -500 {lab=gate}
N 2260 -500 2260 -260 {lab=gate}
N 2260 -260 2300 -260 {lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -260 0 0 {name=Mcascode
W=1.0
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
C {devices/lab_pin.sym} 1860 -260 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1900 -260 0 1 {name=l17 lab=vss}
T {cascode, keeps the boosted
gate off the pull-down} 2000 -280 0 0 0.2 0.2 {}
N 1900 -230 1900 -190 {lab=cascode}
N 1900 -190 1900 -150 {lab=cascode}
C {devices/lab_wire.sym} 1900 -190 0 0 {name=l18 lab=cascode}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -120 0 0 {name=Mrelease
W=1.0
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
C {devices/lab_pin.sym} 1900 -120 0 1 {name=l19 lab=vss}
N 1820 -120 1860 -120 {lab=release}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l20 lab=release}
T {gate pull-down in hold, three
stages after sample falls so
that Mgate is off first} 2000 -140 0 0 0.2 0.2 {}
N 1900 -90 1900 -50 {lab=releasefoot}
N 1900 -50 1900 -10 {lab=releasefoot}
C {devices/lab_wire.sym} 1900 -50 0 0 {name=l21 lab=releasefoot}
C {sky130_fd_pr/nfet_01v8.sym} 1880 20 0 0 {name=Mreleasefast
W=1.0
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
C {devices/lab_pin.sym} 1900 50 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1900 20 0 1 {name=l23 lab=vss}
N 1820 20 1860 20 {lab=sampleb}
C {devices/lab_pin.sym} 1820 20 0 0 {name=l24 lab=sampleb}
T {lets go of the gate one stage
after sample rises, so the boost
charge is not drained} 2000 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -260 0 0 {name=Mmain
W=2.0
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
C {devices/lab_pin.sym} 2340 -260 0 1 {name=l25 lab=vss}
T {main switch, Ron 650 ohm at
ss_cold and 0.7 V (limit 1 kohm),
off leakage into vhold 1.8 pA
at ff_hot} 2340 -120 0 0 0.2 0.2 {}
N 2340 -230 2340 -180 {lab=vhold}
N 2340 -180 2480 -180 {lab=vhold}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=Minv1p
W=0.84
L=0.35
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
C {devices/lab_pin.sym} 120 270 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 120 300 0 1 {name=l27 lab=vdd}
T {delay chain, pfets at L=0.35
keep the leakage at ff_hot
in pA} 220 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=Minv1n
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
C {devices/lab_pin.sym} 120 450 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 120 420 0 1 {name=l29 lab=vss}
T {minimum nfet, one gate
delay of the chain} 220 440 0 0 0.2 0.2 {}
N 40 300 80 300 {lab=sample}
N 40 300 40 420 {lab=sample}
N 40 420 80 420 {lab=sample}
N 120 330 120 360 {lab=sampleb}
N 120 360 120 390 {lab=sampleb}
N 120 360 480 360 {lab=sampleb}
C {devices/lab_wire.sym} 300 360 0 0 {name=l30 lab=sampleb}
C {sky130_fd_pr/pfet_01v8.sym} 540 300 0 0 {name=Minv2p
W=0.84
L=0.35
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
C {devices/lab_pin.sym} 560 270 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 560 300 0 1 {name=l32 lab=vdd}
T {twice the nfet width for a
balanced edge, L=0.35 for
leakage} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 420 0 0 {name=Minv2n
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
C {devices/lab_pin.sym} 560 450 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 560 420 0 1 {name=l34 lab=vss}
T {minimum nfet, one gate
delay} 660 440 0 0 0.2 0.2 {}
N 480 300 520 300 {lab=sampleb}
N 480 300 480 360 {lab=sampleb}
N 480 360 480 420 {lab=sampleb}
N 480 420 520 420 {lab=sampleb}
N 560 330 560 360 {lab=sampled}
N 560 360 560 390 {lab=sampled}
N 560 360 920 360 {lab=sampled}
C {devices/lab_wire.sym} 740 360 0 0 {name=l35 lab=sampled}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=Minv3p
W=0.84
L=0.35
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
C {devices/lab_pin.sym} 1000 270 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l37 lab=vdd}
T {drives the gate pull-down} 1100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 420 0 0 {name=Minv3n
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
C {devices/lab_pin.sym} 1000 450 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l39 lab=vss}
T {drives the gate pull-down} 1100 440 0 0 0.2 0.2 {}
N 920 300 960 300 {lab=sampled}
N 920 300 920 360 {lab=sampled}
N 920 360 920 420 {lab=sampled}
N 920 420 960 420 {lab=sampled}
N 1000 330 1000 360 {lab=release}
N 1000 360 1000 390 {lab=release}
N 1000 360 1360 360 {lab=release}
C {devices/lab_wire.sym} 1180 360 0 0 {name=l40 lab=release}
C {sky130_fd_pr/pfet_01v8.sym} 1420 300 0 0 {name=Minv4p
W=0.84
L=0.35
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
C {devices/lab_pin.sym} 1440 270 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1440 300 0 1 {name=l42 lab=vdd}
T {as Minv2p} 1540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 420 0 0 {name=Minv4n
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
C {devices/lab_pin.sym} 1440 450 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1440 420 0 1 {name=l44 lab=vss}
T {minimum nfet, one gate
delay} 1540 440 0 0 0.2 0.2 {}
N 1360 300 1400 300 {lab=release}
N 1360 300 1360 360 {lab=release}
N 1360 360 1360 420 {lab=release}
N 1360 420 1400 420 {lab=release}
N 1440 330 1440 360 {lab=released}
N 1440 360 1440 390 {lab=released}
N 1440 360 1800 360 {lab=released}
C {devices/lab_wire.sym} 1620 360 0 0 {name=l45 lab=released}
C {sky130_fd_pr/pfet_01v8.sym} 1860 300 0 0 {name=Minv5p
W=0.42
L=1.0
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
C {devices/lab_pin.sym} 1880 270 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1880 300 0 1 {name=l47 lab=vdd}
T {weak rise, so the bottom plate
falls only after the gate is off} 1980 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 420 0 0 {name=Minv5n
W=1.0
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
C {devices/lab_pin.sym} 1880 450 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1880 420 0 1 {name=l49 lab=vss}
T {strong fall, releases the
bottom plate soon after
sample rises} 1980 440 0 0 0.2 0.2 {}
N 1800 300 1840 300 {lab=released}
N 1800 300 1800 360 {lab=released}
N 1800 360 1800 420 {lab=released}
N 1800 420 1840 420 {lab=released}
N 1880 330 1880 360 {lab=charge}
N 1880 360 1880 390 {lab=charge}
N 1880 360 2240 360 {lab=charge}
C {devices/lab_pin.sym} 2240 360 0 1 {name=l50 lab=charge}
