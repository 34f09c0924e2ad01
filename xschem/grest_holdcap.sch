v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 200 -100 0 0 {name=p1 lab=top}
C {devices/iopin.sym} 200 100 0 0 {name=p2 lab=vss}
T {hold capacitor} 0 -200 0 0 0.4 0.4 {}
N 100 -100 200 -100 {lab=top}
N 100 -100 100 -30 {lab=top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.7 L=15.7 MF=4 spiceprefix=X}
N 100 30 100 100 {lab=vss}
N 100 100 200 100 {lab=vss}
T {four 15.7 um units, as Magic draws MIM
plates of 30 um at most. 2.01 pF at tt,
1.77 pF at low cap (ff_hot), 2.27 pF at
high cap (ss_cold), kT/C 45 uV rms.
Top plate (m4) on vhold, bottom plate (m3)
to vss} 220 -40 0 0 0.2 0.2 {}
