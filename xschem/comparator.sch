v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=refp}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=refn}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=lat}
C {opin.sym} 1900 -320 0 0 {name=p8 lab=q}
C {opin.sym} 1900 -280 0 0 {name=p9 lab=up}
C {opin.sym} 1900 -240 0 0 {name=p10 lab=down}
T {INPUT PAIRS AND TAIL} -60 330 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M1
W=8
L=0.6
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
C {lab_pin.sym} 20 470 0 1 {name=l9 sig_type=std_logic lab=xl}
C {lab_pin.sym} 20 530 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 500 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 500 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M2
W=8
L=0.6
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
C {lab_pin.sym} 220 470 0 1 {name=l13 sig_type=std_logic lab=xl}
C {lab_pin.sym} 220 530 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 500 0 0 {name=l15 sig_type=std_logic lab=refn}
C {lab_pin.sym} 220 500 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=M3
W=8
L=0.6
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
C {lab_pin.sym} 520 470 0 1 {name=l17 sig_type=std_logic lab=xr}
C {lab_pin.sym} 520 530 0 1 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 500 0 0 {name=l19 sig_type=std_logic lab=refp}
C {lab_pin.sym} 520 500 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=M4
W=8
L=0.6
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
C {lab_pin.sym} 720 470 0 1 {name=l21 sig_type=std_logic lab=xr}
C {lab_pin.sym} 720 530 0 1 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 500 0 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 500 0 1 {name=l24 sig_type=std_logic lab=vss}
T {long L for matching} 40 580 0 0 0.3 0.3 {}
T {KICKBACK DUMMIES} -60 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M25
W=4.8
L=0.6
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
C {lab_pin.sym} 20 970 0 1 {name=l25 sig_type=std_logic lab=lat}
C {lab_pin.sym} 20 1030 0 1 {name=l26 sig_type=std_logic lab=lat}
C {lab_pin.sym} -20 1000 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 1000 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M26
W=4.8
L=0.6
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
C {lab_pin.sym} 220 970 0 1 {name=l29 sig_type=std_logic lab=lat}
C {lab_pin.sym} 220 1030 0 1 {name=l30 sig_type=std_logic lab=lat}
C {lab_pin.sym} 180 1000 0 0 {name=l31 sig_type=std_logic lab=refn}
C {lab_pin.sym} 220 1000 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=M27
W=4.8
L=0.6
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
C {lab_pin.sym} 520 970 0 1 {name=l33 sig_type=std_logic lab=lat}
C {lab_pin.sym} 520 1030 0 1 {name=l34 sig_type=std_logic lab=lat}
C {lab_pin.sym} 480 1000 0 0 {name=l35 sig_type=std_logic lab=refp}
C {lab_pin.sym} 520 1000 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=M28
W=4.8
L=0.6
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
C {lab_pin.sym} 720 970 0 1 {name=l37 sig_type=std_logic lab=lat}
C {lab_pin.sym} 720 1030 0 1 {name=l38 sig_type=std_logic lab=lat}
C {lab_pin.sym} 680 1000 0 0 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 1000 0 1 {name=l40 sig_type=std_logic lab=vss}
T {channel returns charge as lat rises} 40 1080 0 0 0.3 0.3 {}
T {equal on all four gates, which the samplers hold alike} 40 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 700 0 0 {name=M0
W=4
L=0.15
nf=2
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
C {lab_pin.sym} 370 670 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 370 730 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 700 0 0 {name=l43 sig_type=std_logic lab=lat}
C {lab_pin.sym} 370 700 0 1 {name=l44 sig_type=std_logic lab=vss}
T {LATCH AND RESET} -60 -70 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=M5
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
spiceprefix=X
}
C {lab_pin.sym} 120 220 0 1 {name=l45 sig_type=std_logic lab=outl}
C {lab_pin.sym} 120 280 0 1 {name=l46 sig_type=std_logic lab=xl}
C {lab_pin.sym} 80 250 0 0 {name=l47 sig_type=std_logic lab=outr}
C {lab_pin.sym} 120 250 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M6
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
spiceprefix=X
}
C {lab_pin.sym} 620 220 0 1 {name=l49 sig_type=std_logic lab=outr}
C {lab_pin.sym} 620 280 0 1 {name=l50 sig_type=std_logic lab=xr}
C {lab_pin.sym} 580 250 0 0 {name=l51 sig_type=std_logic lab=outl}
C {lab_pin.sym} 620 250 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 50 0 0 {name=M7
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
spiceprefix=X
}
C {lab_pin.sym} 120 80 0 1 {name=l53 sig_type=std_logic lab=outl}
C {lab_pin.sym} 120 20 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 50 0 0 {name=l55 sig_type=std_logic lab=outr}
C {lab_pin.sym} 120 50 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 50 0 0 {name=M8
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
spiceprefix=X
}
C {lab_pin.sym} 620 80 0 1 {name=l57 sig_type=std_logic lab=outr}
C {lab_pin.sym} 620 20 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 50 0 0 {name=l59 sig_type=std_logic lab=outl}
C {lab_pin.sym} 620 50 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 50 0 0 {name=M9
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
spiceprefix=X
}
C {lab_pin.sym} -80 80 0 1 {name=l61 sig_type=std_logic lab=outl}
C {lab_pin.sym} -80 20 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 50 0 0 {name=l63 sig_type=std_logic lab=lat}
C {lab_pin.sym} -80 50 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 50 0 0 {name=M10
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
spiceprefix=X
}
C {lab_pin.sym} 820 80 0 1 {name=l65 sig_type=std_logic lab=outr}
C {lab_pin.sym} 820 20 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 50 0 0 {name=l67 sig_type=std_logic lab=lat}
C {lab_pin.sym} 820 50 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 250 0 0 {name=M11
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
spiceprefix=X
}
C {lab_pin.sym} -80 280 0 1 {name=l69 sig_type=std_logic lab=xl}
C {lab_pin.sym} -80 220 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 250 0 0 {name=l71 sig_type=std_logic lab=lat}
C {lab_pin.sym} -80 250 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=M12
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
spiceprefix=X
}
C {lab_pin.sym} 820 280 0 1 {name=l73 sig_type=std_logic lab=xr}
C {lab_pin.sym} 820 220 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 250 0 0 {name=l75 sig_type=std_logic lab=lat}
C {lab_pin.sym} 820 250 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {OUTPUT LATCH} 1040 -70 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 50 0 0 {name=M13
W=1.5
L=0.25
nf=1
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
C {lab_pin.sym} 1120 80 0 1 {name=l77 sig_type=std_logic lab=up}
C {lab_pin.sym} 1120 20 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 50 0 0 {name=l79 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1120 50 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=M14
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
spiceprefix=X
}
C {lab_pin.sym} 1120 220 0 1 {name=l81 sig_type=std_logic lab=up}
C {lab_pin.sym} 1120 280 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 250 0 0 {name=l83 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1120 250 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 50 0 0 {name=M15
W=1.5
L=0.25
nf=1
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
C {lab_pin.sym} 1320 80 0 1 {name=l85 sig_type=std_logic lab=down}
C {lab_pin.sym} 1320 20 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 50 0 0 {name=l87 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1320 50 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=M16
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
spiceprefix=X
}
C {lab_pin.sym} 1320 220 0 1 {name=l89 sig_type=std_logic lab=down}
C {lab_pin.sym} 1320 280 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 250 0 0 {name=l91 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1320 250 0 1 {name=l92 sig_type=std_logic lab=vss}
T {equal loads on outl, outr} 1040 330 0 0 0.3 0.3 {}
T {pfet L 0.25 for ff leakage} 1040 360 0 0 0.3 0.3 {}
T {up and down drive the DAC directly: both stay low until this conversion decides} 1040 390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 50 0 0 {name=M17
W=3
L=0.25
nf=1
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
C {lab_pin.sym} 1520 80 0 1 {name=l93 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1520 20 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 50 0 0 {name=l95 sig_type=std_logic lab=down}
C {lab_pin.sym} 1520 50 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M18
W=3
L=0.25
nf=1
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
C {lab_pin.sym} 1520 280 0 1 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 220 0 1 {name=l98 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1480 250 0 0 {name=l99 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 250 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=M19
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
C {lab_pin.sym} 1520 420 0 1 {name=l101 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 480 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 450 0 0 {name=l103 sig_type=std_logic lab=down}
C {lab_pin.sym} 1520 450 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 650 0 0 {name=M20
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
C {lab_pin.sym} 1520 620 0 1 {name=l105 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 680 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 650 0 0 {name=l107 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 650 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 50 0 0 {name=M21
W=3
L=0.25
nf=1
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
C {lab_pin.sym} 1720 80 0 1 {name=l109 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 1720 20 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 50 0 0 {name=l111 sig_type=std_logic lab=up}
C {lab_pin.sym} 1720 50 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 250 0 0 {name=M22
W=3
L=0.25
nf=1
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
C {lab_pin.sym} 1720 280 0 1 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1720 220 0 1 {name=l114 sig_type=std_logic lab=nqb}
C {lab_pin.sym} 1680 250 0 0 {name=l115 sig_type=std_logic lab=q}
C {lab_pin.sym} 1720 250 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 450 0 0 {name=M23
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
C {lab_pin.sym} 1720 420 0 1 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1720 480 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 450 0 0 {name=l119 sig_type=std_logic lab=up}
C {lab_pin.sym} 1720 450 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 650 0 0 {name=M24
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
C {lab_pin.sym} 1720 620 0 1 {name=l121 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1720 680 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 650 0 0 {name=l123 sig_type=std_logic lab=q}
C {lab_pin.sym} 1720 650 0 1 {name=l124 sig_type=std_logic lab=vss}
