v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -330 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -270 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=vrefp}
C {ipin.sym} -300 -210 0 0 {name=p5 lab=vrefn}
C {opin.sym} -300 -180 0 0 {name=p6 lab=vbp}
C {opin.sym} -300 -150 0 0 {name=p7 lab=vcmi}
T {ENABLE} 0 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M2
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
N 120 -270 120 -250 {}
N 120 -250 120 -230 {}
N 120 -250 180 -250 {}
N 80 -300 80 -250 {}
N 80 -250 80 -200 {}
N 80 -250 20 -250 {}
C {lab_pin.sym} 20 -250 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 180 -250 0 1 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 -330 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -170 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -200 0 1 {name=l13 sig_type=std_logic lab=vss}
T {follows en at once} 140 -360 0 0 0.25 0.25 {}
T {CONSTANT-GM CORE} 300 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 1 {name=M3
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
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M4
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 1 {name=M5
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M6
W=8
L=1
nf=4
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
C {sky130_fd_pr/res_high_po.sym} 620 -110 0 0 {name=R1
W=1.41
L=70
model=res_high_po
spiceprefix=X
mult=1}
N 420 -300 500 -300 {}
N 500 -300 580 -300 {}
N 500 -300 500 -240 {}
N 500 -240 620 -240 {}
N 620 -270 620 -240 {}
N 620 -240 620 -230 {}
N 380 -270 380 -250 {}
N 380 -250 380 -230 {}
N 380 -250 450 -250 {}
N 450 -250 450 -200 {}
N 420 -200 450 -200 {}
N 450 -200 580 -200 {}
N 620 -170 620 -140 {}
C {lab_wire.sym} 620 -155 0 0 {name=l14 sig_type=std_logic lab=nr}
N 500 -300 500 -350 {}
N 500 -350 540 -350 {}
N 500 -350 460 -350 {}
C {lab_pin.sym} 460 -350 0 0 {name=l15 sig_type=std_logic lab=np}
C {sky130_fd_pr/pfet_01v8.sym} 520 -400 0 0 {name=M10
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
N 540 -350 540 -370 {}
C {lab_pin.sym} 500 -400 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -400 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 -220 0 0 {name=M14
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
N 380 -250 330 -250 {}
N 330 -250 260 -250 {}
C {lab_pin.sym} 330 -250 0 0 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 -220 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 260 -190 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -220 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -330 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -170 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -200 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -80 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -110 0 0 {name=l31 sig_type=std_logic lab=vss}
T {4/1 mirror, small on np so the core settles fast} 360 -380 0 0 0.25 0.25 {}
T {M6 four units of 2/1, the gm ratio} 720 -230 0 0 0.25 0.25 {}
T {R1 sets the unit current, about 4 uA} 720 -100 0 0 0.25 0.25 {}
T {START-UP} 820 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M7
W=0.42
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M8
W=16
L=0.5
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M9
W=1
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 980 -130 0 0 {name=M15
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
N 920 -270 920 -250 {}
N 920 -250 920 -230 {}
N 920 -250 1000 -250 {}
N 1000 -250 1000 -200 {}
N 1000 -200 1080 -200 {}
C {lab_wire.sym} 960 -250 0 0 {name=l32 sig_type=std_logic lab=su}
N 1000 -200 1000 -160 {}
N 1120 -230 1120 -260 {}
C {lab_pin.sym} 1120 -260 0 1 {name=l33 sig_type=std_logic lab=np}
C {lab_pin.sym} 880 -300 0 0 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 -330 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} 920 -170 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -170 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -200 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -130 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1000 -100 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -130 0 1 {name=l44 sig_type=std_logic lab=vss}
T {weak pull-up, off while en is low; 1 um long so the core starts within 15 ns of en at ss} 960 -390 0 0 0.25 0.25 {}
T {su falls once the core conducts; M8 16/0.5 keeps ten times the pull of M7} 1030 -290 0 0 0.25 0.25 {}
T {M9 pulls np low to kick the core} 1160 -140 0 0 0.25 0.25 {}
T {INPUT BRANCH REPLICA} 0 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 0 {name=M19
W=6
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
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 120 260 0 0 {name=R2
W=0.35
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=M20
W=2
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 140 450 0 1 {name=M21
W=2.7
L=0.4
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
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M22
W=2
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 280 335 0 0 {name=M16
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
C {sky130_fd_pr/nfet_01v8.sym} 280 230 0 0 {name=M17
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
N 120 180 120 200 {}
N 120 200 120 230 {}
N 120 200 40 200 {}
N 40 200 40 350 {}
N 40 350 80 350 {}
N 120 200 300 200 {}
N 300 200 380 200 {}
C {lab_pin.sym} 380 200 0 1 {name=l45 sig_type=std_logic lab=g}
N 120 290 120 305 {}
N 120 305 120 320 {}
C {lab_wire.sym} 120 297 0 0 {name=l46 sig_type=std_logic lab=xr}
N 120 305 200 305 {}
N 200 305 300 305 {}
N 200 305 200 450 {}
N 200 450 280 450 {}
N 160 450 200 450 {}
N 120 380 120 420 {}
C {lab_wire.sym} 120 400 0 0 {name=l47 sig_type=std_logic lab=s1r}
N 320 420 320 390 {}
C {lab_pin.sym} 320 390 0 1 {name=l48 sig_type=std_logic lab=outr}
C {sky130_fd_pr/res_high_po.sym} 440 380 0 0 {name=RL[1:32]
W=1.41
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 440 350 0 1 {name=l49 sig_type=std_logic lab=vdd,rl[1:31]}
C {lab_pin.sym} 440 410 0 1 {name=l50 sig_type=std_logic lab=rl[1:31],outr}
C {lab_pin.sym} 420 380 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 150 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 120 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 150 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 260 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 350 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 480 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 450 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 480 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 335 0 0 {name=l61 sig_type=std_logic lab=enb}
C {lab_pin.sym} 300 365 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 335 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 230 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 300 260 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 230 0 1 {name=l66 sig_type=std_logic lab=vss}
T {one finger each of amplifier M7, M1, M3 and M5} 0 90 0 0 0.25 0.25 {}
T {R2 0.35/16 leaves M3 about 140 mV above saturation} 0 540 0 0 0.25 0.25 {}
T {32 R_L units, as many heads as the amplifier load} 380 500 0 0 0.25 0.25 {}
T {COMMON-MODE LOOP} 680 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 150 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 1 {name=M23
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
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=M24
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 280 0 0 {name=M25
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 280 0 1 {name=M26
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 280 0 0 {name=M27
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 280 0 1 {name=M28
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
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 900 340 3 0 {name=R35
W=0.35
L=53
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 340 3 0 {name=R36
W=0.35
L=53
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=M29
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 1 {name=M30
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1160 400 0 0 {name=M31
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 1 {name=M32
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1520 260 0 0 {name=RT1
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1620 260 0 0 {name=M11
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 340 2 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=26 spiceprefix=X}
N 640 180 640 210 {}
N 640 210 780 210 {}
N 780 180 780 210 {}
N 780 210 780 250 {}
N 820 150 900 150 {}
N 900 150 980 150 {}
N 900 150 900 210 {}
N 780 210 900 210 {}
N 900 210 1180 210 {}
N 1180 210 1180 250 {}
C {lab_wire.sym} 840 210 0 0 {name=l67 sig_type=std_logic lab=dm}
N 1020 180 1020 230 {}
N 1020 230 1020 250 {}
C {lab_wire.sym} 1020 205 0 0 {name=l68 sig_type=std_logic lab=vbpo}
N 1020 230 1420 230 {}
N 1420 230 1420 250 {}
N 1420 230 1520 230 {}
N 780 310 780 340 {}
N 780 340 780 370 {}
N 780 340 870 340 {}
C {lab_wire.sym} 825 340 0 0 {name=l69 sig_type=std_logic lab=sa1}
N 1020 310 1020 340 {}
N 1020 340 1020 370 {}
N 1020 340 930 340 {}
C {lab_wire.sym} 975 340 0 0 {name=l70 sig_type=std_logic lab=sb1}
N 1180 310 1180 340 {}
N 1180 340 1180 370 {}
N 1180 340 1270 340 {}
C {lab_wire.sym} 1225 340 0 0 {name=l71 sig_type=std_logic lab=sa2}
N 1420 310 1420 340 {}
N 1420 340 1420 370 {}
N 1420 340 1330 340 {}
C {lab_wire.sym} 1375 340 0 0 {name=l72 sig_type=std_logic lab=sb2}
N 1520 290 1520 310 {}
N 1520 310 1640 310 {}
N 1640 310 1700 310 {}
N 1700 310 1760 310 {}
N 1640 290 1640 310 {}
C {lab_pin.sym} 1760 310 0 1 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 150 0 0 {name=l74 sig_type=std_logic lab=en}
C {lab_pin.sym} 640 120 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 150 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 120 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 150 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 120 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 150 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 230 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 260 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 260 0 0 {name=l83 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 280 0 0 {name=l84 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1140 280 0 0 {name=l85 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1060 280 0 1 {name=l86 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1460 280 0 1 {name=l87 sig_type=std_logic lab=outr}
C {lab_pin.sym} 780 280 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 280 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 280 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 280 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 400 0 0 {name=l92 sig_type=std_logic lab=nb}
C {lab_pin.sym} 780 430 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 400 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l95 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 430 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 400 0 0 {name=l98 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 430 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 400 0 1 {name=l101 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 430 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 360 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 360 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 260 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 370 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {lvt pairs balance at outr = (vrefp + vrefn)/2} 760 90 0 0 0.25 0.25 {}
T {50 kohm degeneration keeps 300 mV in the linear range} 820 480 0 0 0.25 0.25 {}
T {4/1 tails on nb} 1200 450 0 0 0.25 0.25 {}
T {RT1 loop test point} 1540 190 0 0 0.25 0.25 {}
T {C1 26 MIM units, loop compensation} 1660 390 0 0 0.25 0.25 {}
T {VCMI BUFFER} 1880 60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 150 0 0 {name=M13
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 1 {name=M33
W=80
L=0.5
nf=16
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
C {sky130_fd_pr/pfet_01v8.sym} 2200 150 0 0 {name=M34
W=80
L=0.5
nf=16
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
C {sky130_fd_pr/nfet_01v8.sym} 1960 280 0 0 {name=M35
W=20
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2240 280 0 1 {name=M36
W=20
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=M37
W=96
L=1
nf=48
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
C {sky130_fd_pr/res_high_po.sym} 2350 250 0 0 {name=RT2
W=5.73
L=0.51
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 250 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=25 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2630 250 0 0 {name=M18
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
N 2020 150 2100 150 {}
N 2100 150 2180 150 {}
N 2100 150 2100 210 {}
N 1900 180 1900 210 {}
N 1900 210 1980 210 {}
N 1980 180 1980 210 {}
N 1980 210 1980 250 {}
N 1980 210 2100 210 {}
C {lab_wire.sym} 2040 210 0 0 {name=l108 sig_type=std_logic lab=bm}
N 2220 180 2220 220 {}
N 2220 220 2220 250 {}
N 2220 220 2350 220 {}
N 2350 220 2500 220 {}
N 2500 220 2650 220 {}
N 2650 220 2740 220 {}
N 2260 280 2350 280 {}
C {lab_wire.sym} 2305 280 0 0 {name=l109 sig_type=std_logic lab=vfb}
N 1980 310 1980 340 {}
N 1980 340 2100 340 {}
N 2100 340 2100 370 {}
C {lab_wire.sym} 1980 325 0 0 {name=l110 sig_type=std_logic lab=bt}
N 2220 310 2220 340 {}
N 2220 340 2100 340 {}
C {lab_pin.sym} 2740 220 0 1 {name=l111 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1940 280 0 0 {name=l112 sig_type=std_logic lab=gf}
C {lab_pin.sym} 2060 400 0 0 {name=l113 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1860 150 0 0 {name=l114 sig_type=std_logic lab=en}
C {lab_pin.sym} 1900 120 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 150 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 120 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 150 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 120 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 150 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 280 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 280 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 430 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 400 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2330 250 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 280 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2610 250 0 0 {name=l127 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2650 280 0 1 {name=l128 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2650 250 0 1 {name=l129 sig_type=std_logic lab=vss}
T {80/0.5 in 16 fingers, so M34 stays saturated at 150 uA at ss, -40 C} 1900 90 0 0 0.25 0.25 {}
T {20/0.5 pair and 48 tail units} 2000 460 0 0 0.25 0.25 {}
T {recharge the top plates within a track phase} 2000 480 0 0 0.25 0.25 {}
T {RT2 loop test point} 2300 330 0 0 0.25 0.25 {}
T {C2 25 MIM units} 2480 350 0 0 0.25 0.25 {}
T {vcmi waits at vrefp, near its working level} 2580 150 0 0 0.25 0.25 {}
T {g is held at vss, since at vrefp R2 would draw 40 uA} 0 560 0 0 0.25 0.25 {}
T {TAIL MIRROR} 1880 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 650 0 0 {name=M38
W=6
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1960 770 0 0 {name=M39
W=6
L=1
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 770 0 0 {name=M40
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
N 1980 680 1980 710 {}
N 1980 710 1980 740 {}
N 1980 710 1920 710 {}
N 1920 710 1920 770 {}
N 1920 770 1940 770 {}
N 1980 710 2100 710 {}
N 2100 710 2180 710 {}
N 2180 710 2180 740 {}
C {lab_pin.sym} 2100 710 0 1 {name=l130 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1940 650 0 0 {name=l131 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980 620 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 650 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 770 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 800 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 770 0 0 {name=l136 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2180 770 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 800 0 1 {name=l138 sig_type=std_logic lab=vss}
T {M38 copies M19, so the tail is off until vbp leaves vdd} 1880 590 0 0 0.25 0.25 {}
T {M39 three 2/1 units, 16 times below the tail, so vcmi recharges the plates fast} 1880 830 0 0 0.25 0.25 {}
T {With the tail on nb, vcmi followed g down to 0.6 V at wake-up, and the tail's gate-drain} 1880 860 0 0 0.25 0.25 {}
T {overlap kicked the core. Now vcmi waits near vrefp until the replica conducts.} 1880 880 0 0 0.25 0.25 {}
T {M40 holds nt at vss in power-down} 2240 760 0 0 0.25 0.25 {}
T {FOLLOWER REPLICA} 1880 960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1050 0 0 {name=M41
W=6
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
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 2000 1160 0 0 {name=R37
W=0.35
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1250 0 0 {name=M42
W=2
L=0.3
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
C {sky130_fd_pr/nfet_01v8.sym} 2020 1350 0 1 {name=M43
W=2.7
L=0.4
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 1130 0 0 {name=M44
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
N 2000 1080 2000 1100 {}
N 2000 1100 2000 1130 {}
N 2000 1100 1920 1100 {}
N 1920 1100 1920 1250 {}
N 1920 1250 1960 1250 {}
N 2000 1100 2180 1100 {}
N 2180 1100 2260 1100 {}
N 2000 1190 2000 1205 {}
N 2000 1205 2000 1220 {}
N 2000 1205 2080 1205 {}
N 2080 1205 2080 1350 {}
N 2040 1350 2080 1350 {}
N 2000 1280 2000 1320 {}
C {lab_pin.sym} 2260 1100 0 1 {name=l139 sig_type=std_logic lab=gf}
C {lab_wire.sym} 2000 1197 0 0 {name=l140 sig_type=std_logic lab=xf}
C {lab_wire.sym} 2000 1300 0 0 {name=l141 sig_type=std_logic lab=s1f}
C {lab_pin.sym} 1960 1050 0 0 {name=l142 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2000 1020 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1050 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1160 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1250 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1380 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1350 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 1130 0 0 {name=l149 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2180 1160 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1130 0 1 {name=l151 sig_type=std_logic lab=vss}
T {M41, R37, M42 and M43 copy M19, R2, M20 and M21} 1880 990 0 0 0.25 0.25 {}
T {The follower pair is driven from this copy. On g, the plate recharge} 1880 1440 0 0 0.25 0.25 {}
T {kicked through the pair's gates moved the loop after wake-up.} 1880 1460 0 0 0.25 0.25 {}
T {M44 holds gf at vss in power-down, as M17 holds g} 1880 1480 0 0 0.25 0.25 {}
