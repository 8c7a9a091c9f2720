v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=enb}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN L=0.15 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W=20: carries the summing node near 0.8 V at ss_cold} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP L=0.15 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {well on the vdd pin, which int1 ties to vcm at mid rail} 340 45 0 0 0.2 0.2 {}
