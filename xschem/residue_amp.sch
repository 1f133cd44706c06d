v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {residue_amp: linearized open-loop amplifier (Yu, Miyahara, Matsuzawa, JSSC 2016, III-A)} -680 -940 0 0 0.4 0.4 {}
T {Stage 1 (M1, M3, R_S) expands and stage 2 (M5, R_L) compresses; the length of M3/M4 sets how far stage 1 expands, so the two cubic terms cancel.} -680 -900 0 0 0.25 0.25 {}
T {Drawn symmetric about the centre line: the inp half on the left, the inn half on the right. Full reasons in doc/amp_design.md.} -680 -875 0 0 0.25 0.25 {}
C {iopin.sym} -680 -760 0 1 {name=p1 lab=vdd}
C {iopin.sym} -680 -160 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -460 0 0 {name=p3 lab=inp}
C {ipin.sym} 300 -460 0 1 {name=p4 lab=inn}
C {opin.sym} -660 -460 0 1 {name=p5 lab=outp}
C {opin.sym} 660 -460 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 -660 0 0 {name=p7 lab=vbp}
C {ipin.sym} -40 -610 0 0 {name=p8 lab=pd}
L 4 0 -830 0 -140 {dash=8}
T {CENTRE LINE} -45 -850 0 0 0.25 0.25 {}
T {STAGE 2} -640 -830 0 0 0.4 0.4 {}
T {STAGE 1} -330 -830 0 0 0.4 0.4 {}
T {STAGE 1} 230 -830 0 0 0.4 0.4 {}
T {STAGE 2} 540 -830 0 0 0.4 0.4 {}
N -680 -760 -520 -760 {}
N -520 -760 -180 -760 {}
N -180 -760 180 -760 {}
N 180 -760 520 -760 {}
N -680 -160 -520 -160 {}
N -520 -160 -180 -160 {}
N -180 -160 180 -160 {}
N 180 -160 520 -160 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -660 0 0 {name=M7
W=48
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -180 -760 -180 -690 {}
C {lab_pin.sym} -180 -660 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -300 -660 -220 -660 {}
N -180 -630 -180 -580 {}
N -180 -580 -180 -490 {}
N -340 -580 -180 -580 {}
N -180 -580 -100 -580 {}
C {lab_wire.sym} -260 -580 0 0 {name=l2 sig_type=std_logic lab=vxm}
C {sky130_fd_pr/nfet_01v8.sym} -80 -550 0 1 {name=M9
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
spiceprefix=X
}
N -100 -520 -100 -550 {}
C {lab_pin.sym} -100 -520 0 0 {name=l3 sig_type=std_logic lab=vss}
N -60 -610 -60 -550 {}
N -40 -610 -60 -610 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -460 0 0 {name=M1
W=16
L=0.3
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -300 -460 -220 -460 {}
C {lab_pin.sym} -180 -460 0 1 {name=l4 sig_type=std_logic lab=vss}
N -180 -430 -180 -350 {}
N -180 -350 -180 -310 {}
N -180 -350 -30 -350 {}
C {lab_wire.sym} -110 -350 0 0 {name=l5 sig_type=std_logic lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} -200 -280 0 0 {name=M3
W=21.6
L=0.4
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -180 -250 -180 -160 {}
C {lab_pin.sym} -180 -280 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -340 -550 0 0 {name=RG1
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -360 -550 0 0 {name=l7 sig_type=std_logic lab=vss}
N -340 -520 -340 -280 {}
N -340 -280 -220 -280 {}
N -480 -280 -340 -280 {}
C {lab_wire.sym} -410 -280 0 0 {name=l8 sig_type=std_logic lab=gxm}
C {sky130_fd_pr/nfet_01v8.sym} -500 -280 0 1 {name=M5
W=64
L=0.3
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -520 -250 -520 -160 {}
C {lab_pin.sym} -520 -280 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -520 -660 0 0 {name=RL1
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -540 -660 0 0 {name=l10 sig_type=std_logic lab=vss}
N -520 -760 -520 -690 {}
N -520 -630 -520 -460 {}
N -520 -460 -520 -310 {}
N -660 -460 -520 -460 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -660 0 1 {name=M8
W=48
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 180 -760 180 -690 {}
C {lab_pin.sym} 180 -660 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -660 0 1 {name=l12 sig_type=std_logic lab=vbp}
N 180 -630 180 -580 {}
N 180 -580 180 -490 {}
N 180 -580 340 -580 {}
N 100 -580 180 -580 {}
C {lab_wire.sym} 260 -580 0 1 {name=l13 sig_type=std_logic lab=vxp}
C {sky130_fd_pr/nfet_01v8.sym} 80 -550 0 0 {name=M10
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
spiceprefix=X
}
N 100 -520 100 -550 {}
C {lab_pin.sym} 100 -520 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -550 0 0 {name=l15 sig_type=std_logic lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -460 0 1 {name=M2
W=16
L=0.3
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -460 300 -460 {}
C {lab_pin.sym} 180 -460 0 0 {name=l16 sig_type=std_logic lab=vss}
N 180 -430 180 -350 {}
N 180 -350 180 -310 {}
N 30 -350 180 -350 {}
C {lab_wire.sym} 110 -350 0 1 {name=l17 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 1 {name=M4
W=21.6
L=0.4
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 180 -250 180 -160 {}
C {lab_pin.sym} 180 -280 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 340 -550 0 1 {name=RG2
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 -550 0 1 {name=l19 sig_type=std_logic lab=vss}
N 340 -520 340 -280 {}
N 220 -280 340 -280 {}
N 340 -280 480 -280 {}
C {lab_wire.sym} 410 -280 0 1 {name=l20 sig_type=std_logic lab=gxp}
C {sky130_fd_pr/nfet_01v8.sym} 500 -280 0 0 {name=M6
W=64
L=0.3
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 520 -250 520 -160 {}
C {lab_pin.sym} 520 -280 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 -660 0 1 {name=RL2
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 540 -660 0 1 {name=l22 sig_type=std_logic lab=vss}
N 520 -760 520 -690 {}
N 520 -630 520 -460 {}
N 520 -460 520 -310 {}
N 520 -460 660 -460 {}
C {sky130_fd_pr/res_high_po.sym} 0 -350 3 0 {name=RS
W=1.41
L=5.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l23 sig_type=std_logic lab=vss}
N -30 -400 -30 -350 {}
N 30 -400 30 -350 {}
N -30 -430 -30 -400 {}
N 30 -430 30 -400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 1 0 {name=CS1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -430 3 0 {name=CS2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {M7, M8: 48/1, 8 fingers} -110 -745 0 0 0.25 0.25 {}
T {about 180 uA; 1 um long against CLM,} -110 -725 0 0 0.2 0.2 {}
T {so the replica current ratio holds} -110 -710 0 0 0.2 0.2 {}
T {M9, M10: 1/0.15, pull V_X} -60 -512 0 0 0.2 0.2 {}
T {to vss while pd is high} -60 -497 0 0 0.2 0.2 {}
T {M1, M2: 16/0.3, 8 fingers} -110 -480 0 0 0.25 0.25 {}
T {moderate inversion,} -110 -462 0 0 0.2 0.2 {}
T {small input capacitance} -110 -449 0 0 0.2 0.2 {}
T {R_S: 1.41/5.8, sets the gain} -110 -322 0 0 0.25 0.25 {}
T {A close to 2 K R_L / R_S} -110 -305 0 0 0.2 0.2 {}
T {CS1, CS2: MIM 10/10} 45 -412 0 0 0.25 0.25 {}
T {0.41 pF across R_S, its} 45 -394 0 0 0.2 0.2 {}
T {zero near R_L C_L} 45 -380 0 0 0.2 0.2 {}
T {M3, M4: 21.6/0.4, 8 fingers} -110 -270 0 0 0.25 0.25 {}
T {local feedback: L sets the loop gain} -110 -250 0 0 0.2 0.2 {}
T {g_m3 (r_O3 || R_S/2) and so the cubic} -110 -235 0 0 0.2 0.2 {}
T {term of stage 1; W/L held at 54} -110 -220 0 0 0.2 0.2 {}
T {RG1, RG2: 5.73/0.51} -505 -430 0 0 0.25 0.25 {}
T {about 100 ohm test point; 0.51 long, the} -505 -410 0 0 0.2 0.2 {}
T {shortest body that passes DRC;} -505 -395 0 0 0.2 0.2 {}
T {amp_loop opens it by name} -505 -380 0 0 0.2 0.2 {}
T {R_L: 1.41/5, about 1.4 kohm,} -500 -745 0 0 0.25 0.25 {}
T {output pole R_L C_L under 0.9 ns at ss} -500 -725 0 0 0.2 0.2 {}
T {M5, M6: 64/0.3, 32 fingers} -680 -235 0 0 0.25 0.25 {}
T {about 4 times the M3 current} -680 -215 0 0 0.2 0.2 {}
