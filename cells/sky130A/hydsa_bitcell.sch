v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hydsa_bitcell: 6T cell, cell ratio 1.5} -300 -260 0 0 0.4 0.4 {}
N 20 -150 20 -170 {lab=vdd}
N 20 -90 20 -70 {lab=q}
N -20 -120 -40 -120 {lab=qb}
N 20 -120 40 -120 {lab=vdd}
N 20 90 20 70 {lab=q}
N 20 150 20 170 {lab=vss}
N -20 120 -40 120 {lab=qb}
N 20 120 40 120 {lab=vss}
N 320 -150 320 -170 {lab=vdd}
N 320 -90 320 -70 {lab=qb}
N 280 -120 260 -120 {lab=q}
N 320 -120 340 -120 {lab=vdd}
N 320 90 320 70 {lab=qb}
N 320 150 320 170 {lab=vss}
N 280 120 260 120 {lab=q}
N 320 120 340 120 {lab=vss}
N -280 -30 -280 -50 {lab=bl}
N -280 30 -280 50 {lab=q}
N -320 0 -340 0 {lab=wl}
N -280 0 -260 0 {lab=vss}
N 620 -30 620 -50 {lab=blb}
N 620 30 620 50 {lab=qb}
N 580 0 560 0 {lab=wl}
N 620 0 640 0 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MPUL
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MPDL
W=0.64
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=MPUR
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MPDR
W=0.64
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
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MPGL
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MPGR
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
spiceprefix=X
}
C {lab_pin.sym} 20 -170 3 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -70 1 0 {name=l2 lab=q}
C {lab_pin.sym} -40 -120 0 0 {name=l3 lab=qb}
C {lab_pin.sym} 40 -120 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 70 3 1 {name=l5 lab=q}
C {lab_pin.sym} 20 170 1 0 {name=l6 lab=vss}
C {lab_pin.sym} -40 120 0 0 {name=l7 lab=qb}
C {lab_pin.sym} 40 120 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 320 -170 3 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -70 1 0 {name=l10 lab=qb}
C {lab_pin.sym} 260 -120 0 0 {name=l11 lab=q}
C {lab_pin.sym} 340 -120 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 320 70 3 1 {name=l13 lab=qb}
C {lab_pin.sym} 320 170 1 0 {name=l14 lab=vss}
C {lab_pin.sym} 260 120 0 0 {name=l15 lab=q}
C {lab_pin.sym} 340 120 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -280 -50 3 1 {name=l17 lab=bl}
C {lab_pin.sym} -280 50 1 0 {name=l18 lab=q}
C {lab_pin.sym} -340 0 0 0 {name=l19 lab=wl}
C {lab_pin.sym} -260 0 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 620 -50 3 1 {name=l21 lab=blb}
C {lab_pin.sym} 620 50 1 0 {name=l22 lab=qb}
C {lab_pin.sym} 560 0 0 0 {name=l23 lab=wl}
C {lab_pin.sym} 640 0 0 1 {name=l24 lab=vss}
C {iopin.sym} -480 -200 0 0 {name=p1 lab=bl}
C {iopin.sym} -480 -170 0 0 {name=p2 lab=blb}
C {ipin.sym} -480 -140 0 0 {name=p3 lab=wl}
C {iopin.sym} -480 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -480 -80 0 0 {name=p5 lab=vss}
