v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -100 0 1 {name=p1 lab=a}
C {iopin.sym} 440 100 0 0 {name=p2 lab=b}
C {ipin.sym} -240 -20 0 0 {name=p3 lab=en}
C {ipin.sym} -240 10 0 0 {name=p4 lab=enb}
C {iopin.sym} -240 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} -240 -170 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN L=0.15 W=20 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 2 0 {name=MP L=0.15 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 220 0 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 50 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 150 0 0 0 {name=l4 lab=vdd}
N 20 -30 20 -50 {}
N 20 -50 100 -50 {}
N 180 -30 180 -50 {}
N 180 -50 100 -50 {}
N 20 30 20 50 {}
N 20 50 100 50 {}
N 180 30 180 50 {}
N 180 50 100 50 {}
N 20 0 50 0 {}
N 180 0 150 0 {}
N -240 -100 100 -100 {}
N 100 -100 100 -50 {}
N 100 50 100 100 {}
N 100 100 440 100 {}
T {MN: W=20 carries the summing node near 0.8 V at ss_cold} -60 160 0 0 0.2 0.2 {}
T {MP: well on the vdd pin, which int1 ties to vcm at mid rail} -60 180 0 0 0.2 0.2 {}
