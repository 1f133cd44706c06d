v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=vinp}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vinn}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=trk}
C {opin.sym} 600 -400 0 0 {name=p5 lab=sp}
C {opin.sym} 600 -360 0 0 {name=p6 lab=sn}
T {SAMPLING SWITCHES} -60 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -100 0 0 {name=Mp
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
N 20 -130 20 -160 {lab=vinp}
N 20 -70 20 -40 {lab=sp}
N -60 -100 -20 -100 {lab=trk}
N 20 -100 60 -100 {lab=vss}
C {lab_pin.sym} 20 -160 0 1 {name=l1 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 20 -40 0 1 {name=l2 sig_type=std_logic lab=sp}
C {lab_pin.sym} -60 -100 0 0 {name=l3 sig_type=std_logic lab=trk}
C {lab_pin.sym} 60 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -100 0 0 {name=Mn
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
N 320 -130 320 -160 {lab=vinn}
N 320 -70 320 -40 {lab=sn}
N 240 -100 280 -100 {lab=trk}
N 320 -100 360 -100 {lab=vss}
C {lab_pin.sym} 320 -160 0 1 {name=l5 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 320 -40 0 1 {name=l6 sig_type=std_logic lab=sn}
C {lab_pin.sym} 240 -100 0 0 {name=l7 sig_type=std_logic lab=trk}
C {lab_pin.sym} 360 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {native, as the CDAC input switches, so the lag tracks the CDAC} -60 -200 0 0 0.3 0.3 {}
T {HOLD CAPACITORS} -60 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 200 0 0 {name=Cp model=cap_mim_m3_1 W=3 L=3 MF=11 spiceprefix=X}
N 20 170 20 140 {lab=sp}
N 20 230 20 260 {lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 260 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=Cn model=cap_mim_m3_1 W=3 L=3 MF=11 spiceprefix=X}
N 320 170 320 140 {lab=sn}
N 320 230 320 260 {lab=vss}
C {lab_pin.sym} 320 140 0 1 {name=l11 sig_type=std_logic lab=sn}
C {lab_pin.sym} 320 260 0 1 {name=l12 sig_type=std_logic lab=vss}
T {11 units with the comparator's gates match the CDAC's 0.44 ns lag at tt} -60 300 0 0 0.3 0.3 {}
