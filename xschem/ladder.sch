v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vrefp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=en}
C {opin.sym} 1000 -100 0 0 {name=p6 lab=t1}
C {opin.sym} 1000 -60 0 0 {name=p7 lab=t2}
C {opin.sym} 1000 -20 0 0 {name=p8 lab=t3}
C {opin.sym} 1000 20 0 0 {name=p9 lab=t4}
C {opin.sym} 1000 60 0 0 {name=p10 lab=t5}
C {opin.sym} 1000 100 0 0 {name=p11 lab=t6}
C {opin.sym} 1000 140 0 0 {name=p12 lab=t7}
T {STRING} -60 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R8
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l13 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 0 30 0 1 {name=l14 sig_type=std_logic lab=t7}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R7
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l16 sig_type=std_logic lab=t7}
C {lab_pin.sym} 0 130 0 1 {name=l17 sig_type=std_logic lab=t6}
C {lab_pin.sym} -20 100 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R6
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l19 sig_type=std_logic lab=t6}
C {lab_pin.sym} 0 230 0 1 {name=l20 sig_type=std_logic lab=t5}
C {lab_pin.sym} -20 200 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R5
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l22 sig_type=std_logic lab=t5}
C {lab_pin.sym} 0 330 0 1 {name=l23 sig_type=std_logic lab=t4}
C {lab_pin.sym} -20 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R4
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l25 sig_type=std_logic lab=t4}
C {lab_pin.sym} 0 430 0 1 {name=l26 sig_type=std_logic lab=t3}
C {lab_pin.sym} -20 400 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R3
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 470 0 1 {name=l28 sig_type=std_logic lab=t3}
C {lab_pin.sym} 0 530 0 1 {name=l29 sig_type=std_logic lab=t2}
C {lab_pin.sym} -20 500 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R2
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l31 sig_type=std_logic lab=t2}
C {lab_pin.sym} 0 630 0 1 {name=l32 sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 600 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R1
W=1.41
L=11.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 670 0 1 {name=l34 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 730 0 1 {name=l35 sig_type=std_logic lab=bottom}
C {lab_pin.sym} -20 700 0 0 {name=l36 sig_type=std_logic lab=vss}
T {8 x 3 kohm, 12.5 uA at tt} 60 -50 0 0 0.3 0.3 {}
T {POWER-DOWN SWITCH} -60 850 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M1
W=80
L=0.15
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
C {lab_pin.sym} 20 970 0 1 {name=l37 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 20 1030 0 1 {name=l38 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -20 1000 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1000 0 1 {name=l40 sig_type=std_logic lab=vss}
T {at vrefn for full gate drive} 60 1060 0 0 0.3 0.3 {}
T {off with vgs = -0.75 V} 60 1090 0 0 0.3 0.3 {}
T {TAP DECOUPLING} 440 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 100 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=25 spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l41 sig_type=std_logic lab=t1}
C {lab_pin.sym} 560 130 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 100 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=25 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l43 sig_type=std_logic lab=t2}
C {lab_pin.sym} 620 130 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 100 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=25 spiceprefix=X}
C {lab_pin.sym} 680 70 0 1 {name=l45 sig_type=std_logic lab=t3}
C {lab_pin.sym} 680 130 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 100 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=25 spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l47 sig_type=std_logic lab=t4}
C {lab_pin.sym} 740 130 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=25 spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l49 sig_type=std_logic lab=t5}
C {lab_pin.sym} 800 130 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 100 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=25 spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l51 sig_type=std_logic lab=t6}
C {lab_pin.sym} 860 130 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 100 0 0 {name=C7 model=cap_mim_m3_1 W=3 L=3 MF=25 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l53 sig_type=std_logic lab=t7}
C {lab_pin.sym} 920 130 0 1 {name=l54 sig_type=std_logic lab=vss}
T {holds taps against kickback} 500 200 0 0 0.3 0.3 {}
