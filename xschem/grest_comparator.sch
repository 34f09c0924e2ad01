v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -640 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -100 -600 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -60 -810 0 0 {name=p3 lab=swap}
C {devices/ipin.sym} 940 -810 0 0 {name=p4 lab=strobe}
C {devices/ipin.sym} 440 -810 0 0 {name=p5 lab=enable}
C {devices/opin.sym} 5200 500 0 0 {name=p6 lab=out}
C {devices/ipin.sym} 2160 -460 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} -100 -1060 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -100 -1020 0 1 {name=p9 lab=vss}
T {comparator} -100 -1160 0 0 0.4 0.4 {}
T {control inverters} 0 -980 0 0 0.3 0.3 {}
T {input swap} 0 -720 0 0 0.3 0.3 {}
T {preamplifier} 1900 -780 0 0 0.3 0.3 {}
T {StrongARM} 1600 160 0 0 0.3 0.3 {}
T {latch buffers and SR latch} 3500 -160 0 0 0.3 0.3 {}
T {output} 4900 360 0 0 0.3 0.3 {}
N -60 -810 40 -810 {lab=swap}
N 40 -860 80 -860 {lab=swap}
N 40 -860 40 -810 {lab=swap}
N 40 -810 40 -760 {lab=swap}
N 40 -760 80 -760 {lab=swap}
C {sky130_fd_pr/pfet_01v8.sym} 100 -860 0 0 {name=M1
W=1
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
C {devices/lab_pin.sym} 120 -890 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 -860 0 1 {name=l2 lab=vdd}
T {swap inverter, minimum} 230 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -760 0 0 {name=M2
W=0.5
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
C {devices/lab_pin.sym} 120 -730 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 -760 0 1 {name=l4 lab=vss}
T {swap inverter, minimum} 230 -770 0 0 0.2 0.2 {}
N 120 -830 120 -810 {lab=swapb}
N 120 -810 120 -790 {lab=swapb}
N 120 -810 260 -810 {lab=swapb}
C {devices/lab_pin.sym} 260 -810 0 1 {name=l5 lab=swapb}
N 440 -810 540 -810 {lab=enable}
N 540 -860 580 -860 {lab=enable}
N 540 -860 540 -810 {lab=enable}
N 540 -810 540 -760 {lab=enable}
N 540 -760 580 -760 {lab=enable}
C {sky130_fd_pr/pfet_01v8.sym} 600 -860 0 0 {name=M3
W=1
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
C {devices/lab_pin.sym} 620 -890 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 620 -860 0 1 {name=l7 lab=vdd}
T {enable inverter, minimum} 730 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -760 0 0 {name=M4
W=0.5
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
C {devices/lab_pin.sym} 620 -730 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 620 -760 0 1 {name=l9 lab=vss}
T {enable inverter, minimum} 730 -770 0 0 0.2 0.2 {}
N 620 -830 620 -810 {lab=enb}
N 620 -810 620 -790 {lab=enb}
N 620 -810 760 -810 {lab=enb}
C {devices/lab_pin.sym} 760 -810 0 1 {name=l10 lab=enb}
N 940 -810 1040 -810 {lab=strobe}
N 1040 -860 1080 -860 {lab=strobe}
N 1040 -860 1040 -810 {lab=strobe}
N 1040 -810 1040 -760 {lab=strobe}
N 1040 -760 1080 -760 {lab=strobe}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -860 0 0 {name=M5
W=4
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
C {devices/lab_pin.sym} 1120 -890 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1120 -860 0 1 {name=l12 lab=vdd}
T {drives the latch tail
and four resets} 1230 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -760 0 0 {name=M6
W=2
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
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1120 -760 0 1 {name=l14 lab=vss}
T {drives the latch tail
and four resets} 1230 -770 0 0 0.2 0.2 {}
N 1120 -830 1120 -810 {lab=strobeb}
N 1120 -810 1120 -790 {lab=strobeb}
N 1120 -810 1260 -810 {lab=strobeb}
C {devices/lab_pin.sym} 1260 -810 0 1 {name=l15 lab=strobeb}
N -100 -640 130 -640 {lab=inp}
N 130 -640 1330 -640 {lab=inp}
N 130 -640 130 -550 {lab=inp}
N 1330 -640 1330 -550 {lab=inp}
N -100 -600 530 -600 {lab=inn}
N 530 -600 930 -600 {lab=inn}
N 530 -600 530 -550 {lab=inn}
N 930 -600 930 -550 {lab=inn}
N 20 -530 20 -550 {lab=inp}
N 20 -550 130 -550 {lab=inp}
N 130 -550 240 -550 {lab=inp}
N 240 -550 240 -530 {lab=inp}
N 20 -470 20 -450 {lab=cp}
N 20 -450 130 -450 {lab=cp}
N 130 -450 240 -450 {lab=cp}
N 240 -450 240 -470 {lab=cp}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M7
W=1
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
C {devices/lab_pin.sym} -20 -500 0 0 {name=l16 lab=swapb}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l17 lab=vss}
T {about 1 kohm at 0.45 V
with only a gate load
behind it} -60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -500 2 1 {name=M8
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
C {devices/lab_pin.sym} 200 -500 0 0 {name=l18 lab=swap}
C {devices/lab_pin.sym} 240 -500 0 1 {name=l19 lab=vdd}
T {balances the nfet
charge, weak at 0.45 V} 180 -360 0 0 0.2 0.2 {}
N 420 -530 420 -550 {lab=inn}
N 420 -550 530 -550 {lab=inn}
N 530 -550 640 -550 {lab=inn}
N 640 -550 640 -530 {lab=inn}
N 420 -470 420 -450 {lab=cp}
N 420 -450 530 -450 {lab=cp}
N 530 -450 640 -450 {lab=cp}
N 640 -450 640 -470 {lab=cp}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=M11
W=1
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
C {devices/lab_pin.sym} 380 -500 0 0 {name=l20 lab=swap}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l21 lab=vss}
T {same as M7} 390 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -500 2 1 {name=M12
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
C {devices/lab_pin.sym} 600 -500 0 0 {name=l22 lab=swapb}
C {devices/lab_pin.sym} 640 -500 0 1 {name=l23 lab=vdd}
T {same as M8} 550 -440 0 0 0.2 0.2 {}
N 820 -530 820 -550 {lab=inn}
N 820 -550 930 -550 {lab=inn}
N 930 -550 1040 -550 {lab=inn}
N 1040 -550 1040 -530 {lab=inn}
N 820 -470 820 -450 {lab=cn}
N 820 -450 930 -450 {lab=cn}
N 930 -450 1040 -450 {lab=cn}
N 1040 -450 1040 -470 {lab=cn}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M9
W=1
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
C {devices/lab_pin.sym} 780 -500 0 0 {name=l24 lab=swapb}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l25 lab=vss}
T {same as M7} 790 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -500 2 1 {name=M10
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
C {devices/lab_pin.sym} 1000 -500 0 0 {name=l26 lab=swap}
C {devices/lab_pin.sym} 1040 -500 0 1 {name=l27 lab=vdd}
T {same as M8} 950 -440 0 0 0.2 0.2 {}
N 1220 -530 1220 -550 {lab=inp}
N 1220 -550 1330 -550 {lab=inp}
N 1330 -550 1440 -550 {lab=inp}
N 1440 -550 1440 -530 {lab=inp}
N 1220 -470 1220 -450 {lab=cn}
N 1220 -450 1330 -450 {lab=cn}
N 1330 -450 1440 -450 {lab=cn}
N 1440 -450 1440 -470 {lab=cn}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=M13
W=1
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
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l28 lab=swap}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l29 lab=vss}
T {same as M7} 1190 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -500 2 1 {name=M14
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
C {devices/lab_pin.sym} 1400 -500 0 0 {name=l30 lab=swapb}
C {devices/lab_pin.sym} 1440 -500 0 1 {name=l31 lab=vdd}
T {same as M8} 1350 -440 0 0 0.2 0.2 {}
N 130 -450 130 -380 {lab=cp}
N 530 -450 530 -380 {lab=cp}
N 130 -380 330 -380 {lab=cp}
N 330 -380 530 -380 {lab=cp}
C {devices/lab_wire.sym} 330 -380 0 0 {name=l32 lab=cp}
N 530 -380 530 -340 {lab=cp}
N 530 -340 2120 -340 {lab=cp}
N 930 -450 930 -380 {lab=cn}
N 1330 -450 1330 -380 {lab=cn}
N 930 -380 1130 -380 {lab=cn}
N 1130 -380 1330 -380 {lab=cn}
C {devices/lab_wire.sym} 1130 -380 0 0 {name=l33 lab=cn}
N 1330 -380 1600 -380 {lab=cn}
N 1600 -380 1600 -680 {lab=cn}
N 1600 -680 2600 -680 {lab=cn}
N 2600 -680 2600 -340 {lab=cn}
N 2600 -340 2520 -340 {lab=cn}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -560 0 0 {name=M15
W=2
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
C {devices/lab_pin.sym} 2320 -590 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 2320 -560 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2280 -560 0 0 {name=l36 lab=enb}
T {series enable, 20 mV
drop at 10 uA} 2420 -580 0 0 0.2 0.2 {}
N 2320 -530 2320 -510 {lab=ptop}
N 2320 -510 2320 -490 {lab=ptop}
C {devices/lab_wire.sym} 2320 -510 0 0 {name=l37 lab=ptop}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -460 0 0 {name=M16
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
C {devices/lab_pin.sym} 2320 -460 0 1 {name=l38 lab=vdd}
N 2160 -460 2280 -460 {lab=vbp}
T {1:1 with the vbp
reference, 10 uA tail} 2420 -480 0 0 0.2 0.2 {}
N 2320 -430 2320 -400 {lab=ps}
N 2160 -400 2320 -400 {lab=ps}
N 2320 -400 2480 -400 {lab=ps}
N 2160 -400 2160 -370 {lab=ps}
N 2480 -400 2480 -370 {lab=ps}
C {devices/lab_wire.sym} 2320 -400 0 0 {name=l39 lab=ps}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 -340 0 0 {name=M17a
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2160 -340 0 1 {name=l40 lab=vdd}
T {32 um2 a side for 2.7 mV
pair sigma, weak inversion,
halves in common centroid} 1880 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -340 0 1 {name=M18a
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2480 -340 0 0 {name=l41 lab=vdd}
T {well on vdd lifts Vsg and
leaves room for the cascode} 2620 -360 0 0 0.2 0.2 {}
N 2160 -310 2160 -280 {lab=da}
N 2160 -280 2160 -250 {lab=da}
C {devices/lab_wire.sym} 2160 -280 0 0 {name=l42 lab=da}
N 2480 -310 2480 -280 {lab=db}
N 2480 -280 2480 -250 {lab=db}
C {devices/lab_wire.sym} 2480 -280 0 0 {name=l43 lab=db}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 -220 0 0 {name=M46
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -220 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2160 -220 0 1 {name=l45 lab=vdd}
T {cascode keeps the latch
kick off the pair} 1880 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -220 0 1 {name=M47
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 -220 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2480 -220 0 0 {name=l47 lab=vdd}
T {well on vdd, so the kick on
pb reaches no signal node} 2620 -240 0 0 0.2 0.2 {}
N 2160 -190 2160 -150 {lab=pa}
N 2100 -150 2160 -150 {lab=pa}
C {devices/lab_wire.sym} 2160 -150 0 0 {name=l48 lab=pa}
N 1980 -150 2100 -150 {lab=pa}
N 1980 -150 1980 -130 {lab=pa}
N 1820 -150 1980 -150 {lab=pa}
N 1820 -150 1820 -130 {lab=pa}
N 2100 -150 2100 270 {lab=pa}
N 2100 270 2120 270 {lab=pa}
C {sky130_fd_pr/res_high_po.sym} 1980 -100 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 1960 -100 1960 -70 {lab=vss}
N 1960 -70 1980 -70 {lab=vss}
C {devices/lab_pin.sym} 1980 -70 0 1 {name=l49 lab=vss}
T {80 kohm for gain against
the latch noise, 0.4 V at
5 uA leaves the cascode
0.25 V at ff_hot} 1900 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -100 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l50 lab=vss}
T {530 fF, with 80 kohm a
50 to 70 ns pole that limits
the noise and settles before
the strobe} 1700 0 0 0 0.2 0.2 {}
N 2480 -190 2480 -150 {lab=pb}
N 2480 -150 2540 -150 {lab=pb}
C {devices/lab_wire.sym} 2480 -150 0 0 {name=l51 lab=pb}
N 2540 -150 2660 -150 {lab=pb}
N 2660 -150 2660 -130 {lab=pb}
N 2660 -150 2820 -150 {lab=pb}
N 2820 -150 2820 -130 {lab=pb}
N 2540 -150 2540 270 {lab=pb}
N 2540 270 2520 270 {lab=pb}
C {sky130_fd_pr/res_high_po.sym} 2660 -100 0 1 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 2680 -100 2680 -70 {lab=vss}
N 2680 -70 2660 -70 {lab=vss}
C {devices/lab_pin.sym} 2660 -70 0 0 {name=l52 lab=vss}
T {matched to R1} 2580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -100 0 1 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l53 lab=vss}
T {matched to C1} 2760 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 150 0 0 {name=M19a
W=1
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
C {devices/lab_pin.sym} 2320 120 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l56 lab=strobeb}
T {latch tail, 2 um in two
halves, slow enough to
integrate for 1 ns at ff_hot} 2110 100 0 0 0.2 0.2 {}
N 2320 180 2320 210 {lab=st}
N 2160 210 2320 210 {lab=st}
N 2320 210 2480 210 {lab=st}
N 2160 210 2160 240 {lab=st}
N 2480 210 2480 240 {lab=st}
C {devices/lab_wire.sym} 2320 210 0 0 {name=l57 lab=st}
C {sky130_fd_pr/pfet_01v8.sym} 2140 270 0 0 {name=M20
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2160 270 0 1 {name=l58 lab=vdd}
T {standard Vt keeps
overdrive and noise low
(0.6 mV at the input)} 1880 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 270 0 1 {name=M21
W=8
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2480 270 0 0 {name=l59 lab=vdd}
T {matched to M20} 2580 250 0 0 0.2 0.2 {}
N 2160 300 2160 340 {lab=x1}
N 2160 340 2160 370 {lab=x1}
N 1760 340 2160 340 {lab=x1}
N 1600 340 1760 340 {lab=x1}
C {devices/lab_wire.sym} 2000 340 0 0 {name=l60 lab=x1}
N 2480 300 2480 340 {lab=x2}
N 2480 340 2480 370 {lab=x2}
N 2480 340 2880 340 {lab=x2}
N 2880 340 3120 340 {lab=x2}
C {devices/lab_wire.sym} 2700 340 0 0 {name=l61 lab=x2}
C {sky130_fd_pr/pfet_01v8.sym} 2180 400 0 1 {name=M22
W=2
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
C {devices/lab_pin.sym} 2160 400 0 0 {name=l62 lab=vdd}
T {regeneration, pmos side} 1900 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 400 0 0 {name=M23
W=2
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
C {devices/lab_pin.sym} 2480 400 0 1 {name=l63 lab=vdd}
T {regeneration, pmos side} 2600 385 0 0 0.2 0.2 {}
N 2200 400 2220 400 {lab=lb}
N 2220 400 2220 495 {lab=lb}
N 2220 495 2220 530 {lab=lb}
N 2200 530 2220 530 {lab=lb}
N 2440 400 2420 400 {lab=la}
N 2420 400 2420 465 {lab=la}
N 2420 465 2420 530 {lab=la}
N 2440 530 2420 530 {lab=la}
N 2160 430 2160 465 {lab=la}
N 2160 465 2160 480 {lab=la}
N 2160 480 2160 500 {lab=la}
N 2160 465 2420 465 {lab=la}
N 1600 480 2160 480 {lab=la}
C {devices/lab_wire.sym} 1900 480 0 0 {name=l64 lab=la}
N 2480 430 2480 480 {lab=lb}
N 2480 480 2480 495 {lab=lb}
N 2480 495 2480 500 {lab=lb}
N 2220 495 2480 495 {lab=lb}
N 2480 480 3120 480 {lab=lb}
C {devices/lab_wire.sym} 2700 480 0 0 {name=l65 lab=lb}
C {sky130_fd_pr/nfet_01v8.sym} 2180 530 0 1 {name=M24
W=1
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
C {devices/lab_pin.sym} 2160 560 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2160 530 0 0 {name=l67 lab=vss}
T {regeneration, nmos side} 1900 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 530 0 0 {name=M25
W=1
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
C {devices/lab_pin.sym} 2480 560 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2480 530 0 1 {name=l69 lab=vss}
T {regeneration, nmos side} 2600 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 370 0 0 {name=C11 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 400 0 1 {name=l70 lab=vss}
T {75 fF lengthens the
integration, latch noise
under 60 uV at the input} 1640 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 370 0 0 {name=M26
W=0.5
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
C {devices/lab_pin.sym} 1560 370 0 0 {name=l71 lab=strobeb}
C {devices/lab_pin.sym} 1600 400 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l73 lab=vss}
T {reset, small to keep
the load low} 1340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 510 0 0 {name=M28
W=0.5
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
C {devices/lab_pin.sym} 1560 510 0 0 {name=l74 lab=strobeb}
C {devices/lab_pin.sym} 1600 540 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1600 510 0 1 {name=l76 lab=vss}
T {reset, small to keep
the load low} 1340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 370 0 0 {name=C12 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2880 400 0 1 {name=l77 lab=vss}
T {matched to C11} 2860 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 370 0 1 {name=M27
W=0.5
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
C {devices/lab_pin.sym} 3160 370 0 1 {name=l78 lab=strobeb}
C {devices/lab_pin.sym} 3120 400 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 3120 370 0 0 {name=l80 lab=vss}
T {reset, small to keep
the load low} 3240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3140 510 0 1 {name=M29
W=0.5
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
C {devices/lab_pin.sym} 3160 510 0 1 {name=l81 lab=strobeb}
C {devices/lab_pin.sym} 3120 540 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 3120 510 0 0 {name=l83 lab=vss}
T {reset, small to keep
the load low} 3240 490 0 0 0.2 0.2 {}
N 3480 60 3540 60 {lab=la}
C {devices/lab_pin.sym} 3480 60 0 0 {name=l84 lab=la}
N 3540 10 3580 10 {lab=la}
N 3540 10 3540 60 {lab=la}
N 3540 60 3540 110 {lab=la}
N 3540 110 3580 110 {lab=la}
C {sky130_fd_pr/pfet_01v8.sym} 3600 10 0 0 {name=M30
W=1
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
C {devices/lab_pin.sym} 3620 -20 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 3620 10 0 1 {name=l86 lab=vdd}
T {same load on la and
lb in every state} 3720 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 110 0 0 {name=M31
W=0.5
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
C {devices/lab_pin.sym} 3620 140 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3620 110 0 1 {name=l88 lab=vss}
T {same load on la and
lb in every state} 3720 90 0 0 0.2 0.2 {}
N 3620 40 3620 60 {lab=sb}
N 3620 60 3620 80 {lab=sb}
N 3620 60 3840 60 {lab=sb}
C {devices/lab_wire.sym} 3730 60 0 0 {name=l89 lab=sb}
N 3840 0 3880 0 {lab=sb}
N 3840 0 3840 60 {lab=sb}
N 3840 60 3840 120 {lab=sb}
N 3840 120 3880 120 {lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=M34
W=1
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
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l91 lab=vdd}
T {nand2, minimum} 4020 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=M35
W=1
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
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l94 lab=qb}
T {nand2, minimum} 4320 -30 0 0 0.2 0.2 {}
N 3920 30 3920 60 {lab=q}
N 4220 30 4220 60 {lab=q}
N 3920 60 4220 60 {lab=q}
N 3920 60 3920 90 {lab=q}
C {devices/lab_wire.sym} 4070 60 0 0 {name=l95 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 3900 120 0 0 {name=M36
W=1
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
C {devices/lab_pin.sym} 3920 120 0 1 {name=l96 lab=vss}
T {nand2, two in series} 4020 100 0 0 0.2 0.2 {}
N 3920 150 3920 170 {lab=n1}
N 3920 170 3920 190 {lab=n1}
C {devices/lab_wire.sym} 3920 170 0 0 {name=l97 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 3900 220 0 0 {name=M37
W=1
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
C {devices/lab_pin.sym} 3880 220 0 0 {name=l98 lab=qb}
C {devices/lab_pin.sym} 3920 250 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 3920 220 0 1 {name=l100 lab=vss}
T {nand2, two in series} 4020 200 0 0 0.2 0.2 {}
N 3480 500 3540 500 {lab=lb}
C {devices/lab_pin.sym} 3480 500 0 0 {name=l101 lab=lb}
N 3540 450 3580 450 {lab=lb}
N 3540 450 3540 500 {lab=lb}
N 3540 500 3540 550 {lab=lb}
N 3540 550 3580 550 {lab=lb}
C {sky130_fd_pr/pfet_01v8.sym} 3600 450 0 0 {name=M32
W=1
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
C {devices/lab_pin.sym} 3620 420 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 3620 450 0 1 {name=l103 lab=vdd}
T {same load on la and
lb in every state} 3720 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 550 0 0 {name=M33
W=0.5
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
C {devices/lab_pin.sym} 3620 580 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 3620 550 0 1 {name=l105 lab=vss}
T {same load on la and
lb in every state} 3720 530 0 0 0.2 0.2 {}
N 3620 480 3620 500 {lab=rb}
N 3620 500 3620 520 {lab=rb}
N 3620 500 3840 500 {lab=rb}
C {devices/lab_wire.sym} 3730 500 0 0 {name=l106 lab=rb}
N 3840 440 3880 440 {lab=rb}
N 3840 440 3840 500 {lab=rb}
N 3840 500 3840 560 {lab=rb}
N 3840 560 3880 560 {lab=rb}
C {sky130_fd_pr/pfet_01v8.sym} 3900 440 0 0 {name=M38
W=1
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
C {devices/lab_pin.sym} 3920 410 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 3920 440 0 1 {name=l108 lab=vdd}
T {nand3, minimum} 4020 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 440 0 0 {name=M39
W=1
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
C {devices/lab_pin.sym} 4220 410 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 4220 440 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 4180 440 0 0 {name=l111 lab=q}
T {nand3, minimum} 4320 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 440 0 0 {name=M40
W=1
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
C {devices/lab_pin.sym} 4520 410 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 4520 440 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 4480 440 0 0 {name=l114 lab=enable}
T {holds qb high and out
low while enable is low} 4620 410 0 0 0.2 0.2 {}
N 3920 470 3920 500 {lab=qb}
N 4220 470 4220 500 {lab=qb}
N 4520 470 4520 500 {lab=qb}
N 3920 500 4220 500 {lab=qb}
N 4220 500 4520 500 {lab=qb}
N 3920 500 3920 530 {lab=qb}
N 4520 500 4940 500 {lab=qb}
C {devices/lab_wire.sym} 4370 500 0 0 {name=l115 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 3900 560 0 0 {name=M41
W=1.5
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
C {devices/lab_pin.sym} 3920 560 0 1 {name=l116 lab=vss}
T {nand3, three in series} 4020 540 0 0 0.2 0.2 {}
N 3920 590 3920 610 {lab=n2}
N 3920 610 3920 630 {lab=n2}
C {devices/lab_wire.sym} 3920 610 0 0 {name=l117 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 3900 660 0 0 {name=M42
W=1.5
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
C {devices/lab_pin.sym} 3880 660 0 0 {name=l118 lab=q}
C {devices/lab_pin.sym} 3920 660 0 1 {name=l119 lab=vss}
T {nand3, three in series} 4020 640 0 0 0.2 0.2 {}
N 3920 690 3920 710 {lab=n3}
N 3920 710 3920 730 {lab=n3}
C {devices/lab_wire.sym} 3920 710 0 0 {name=l120 lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 3900 760 0 0 {name=M43
W=1.5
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
C {devices/lab_pin.sym} 3880 760 0 0 {name=l121 lab=enable}
C {devices/lab_pin.sym} 3920 790 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 3920 760 0 1 {name=l123 lab=vss}
T {nand3, three in series} 4020 740 0 0 0.2 0.2 {}
N 4940 450 4980 450 {lab=qb}
N 4940 450 4940 500 {lab=qb}
N 4940 500 4940 550 {lab=qb}
N 4940 550 4980 550 {lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 5000 450 0 0 {name=M44
W=2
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
C {devices/lab_pin.sym} 5020 420 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 5020 450 0 1 {name=l125 lab=vdd}
T {output inverter, drives
the logic input} 5120 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 550 0 0 {name=M45
W=1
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
C {devices/lab_pin.sym} 5020 580 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 5020 550 0 1 {name=l127 lab=vss}
T {output inverter, drives
the logic input} 5120 530 0 0 0.2 0.2 {}
N 5020 480 5020 500 {lab=out}
N 5020 500 5020 520 {lab=out}
N 5020 500 5200 500 {lab=out}
T {second halves of the pair and the latch tail} 1900 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 -1000 0 0 {name=M17b
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1000 0 0 {name=l128 lab=cp}
C {devices/lab_pin.sym} 2160 -1030 0 1 {name=l129 lab=ps}
C {devices/lab_pin.sym} 2160 -970 0 1 {name=l130 lab=da}
C {devices/lab_pin.sym} 2160 -1000 0 1 {name=l131 lab=vdd}
T {diagonal to M17a} 2200 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -1000 0 1 {name=M18b
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 -1000 0 1 {name=l132 lab=cn}
C {devices/lab_pin.sym} 2480 -1030 0 0 {name=l133 lab=ps}
C {devices/lab_pin.sym} 2480 -970 0 0 {name=l134 lab=db}
C {devices/lab_pin.sym} 2480 -1000 0 0 {name=l135 lab=vdd}
T {diagonal to M18a} 2580 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1000 0 0 {name=M19b
W=1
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
C {devices/lab_pin.sym} 2780 -1000 0 0 {name=l136 lab=strobeb}
C {devices/lab_pin.sym} 2820 -1030 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2820 -970 0 1 {name=l138 lab=st}
C {devices/lab_pin.sym} 2820 -1000 0 1 {name=l139 lab=vdd}
T {mirror of M19a across
the latch's axis} 2900 -1030 0 0 0.2 0.2 {}
