v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -130 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -90 0 0 {name=p3 lab=phi2d}
C {ipin.sym} -400 -60 0 0 {name=p4 lab=phi2db}
C {ipin.sym} -400 180 0 0 {name=p5 lab=bit}
C {opin.sym} 3100 -160 0 0 {name=p6 lab=selp}
C {opin.sym} 3100 -130 0 0 {name=p7 lab=selpb}
C {opin.sym} 3100 -100 0 0 {name=p8 lab=seln}
C {opin.sym} 3100 -70 0 0 {name=p9 lab=selnb}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 80 0 0 {name=MI2 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} -180 740 0 0 {name=C1 m=1 value=2f lvs_ignore=open}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 80 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 80 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} -60 740 0 0 {name=C2 m=1 value=1f lvs_ignore=open}
C {sky130_fd_pr/nfet_01v8.sym} 860 400 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 260 0 0 {name=M7 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 80 0 0 {name=M8 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 60 740 0 0 {name=C3 m=1 value=1f lvs_ignore=open}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 80 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 80 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 180 740 0 0 {name=C4 m=1 value=1f lvs_ignore=open}
C {sky130_fd_pr/nfet_01v8.sym} 2280 400 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 400 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2280 260 0 0 {name=M15 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2280 80 0 0 {name=M16 L=0.15 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 300 740 0 0 {name=C5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} -150 80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -150 400 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -140 180 0 1 {name=l3 lab=bitb}
C {lab_pin.sym} 100 180 0 0 {name=l4 lab=phi2d}
C {lab_pin.sym} 310 80 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 590 80 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 310 260 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 310 400 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 520 80 0 0 {name=l9 lab=bit}
C {lab_pin.sym} 240 400 0 0 {name=l10 lab=bit}
C {lab_wire.sym} 280 330 1 0 {name=l11 lab=nandp}
C {lab_pin.sym} 320 180 0 1 {name=l12 lab=selpb}
C {lab_pin.sym} 700 180 0 0 {name=l13 lab=phi2db}
C {lab_pin.sym} 910 80 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 910 260 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 910 400 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1190 400 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 840 80 0 0 {name=l18 lab=bitb}
C {lab_pin.sym} 1120 400 0 0 {name=l19 lab=bitb}
C {lab_wire.sym} 880 200 1 0 {name=l20 lab=norp}
C {lab_pin.sym} 1280 180 0 1 {name=l21 lab=selp}
C {lab_pin.sym} 1520 180 0 0 {name=l22 lab=phi2d}
C {lab_pin.sym} 1730 80 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2010 80 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1730 260 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1730 400 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1940 80 0 0 {name=l27 lab=bitb}
C {lab_pin.sym} 1660 400 0 0 {name=l28 lab=bitb}
C {lab_wire.sym} 1700 330 1 0 {name=l29 lab=nandn}
C {lab_pin.sym} 1740 180 0 1 {name=l30 lab=selnb}
C {lab_pin.sym} 2120 180 0 0 {name=l31 lab=phi2db}
C {lab_pin.sym} 2330 80 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 2330 260 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2330 400 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 2610 400 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2260 80 0 0 {name=l36 lab=bit}
C {lab_pin.sym} 2540 400 0 0 {name=l37 lab=bit}
C {lab_wire.sym} 2300 200 1 0 {name=l38 lab=norn}
C {lab_pin.sym} 2700 180 0 1 {name=l39 lab=seln}
C {lab_pin.sym} -240 0 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} -240 480 0 0 {name=l41 lab=vss}
C {lab_pin.sym} -180 710 1 0 {name=l42 lab=bitb}
C {lab_pin.sym} -180 770 3 0 {name=l43 lab=vss}
C {lab_pin.sym} -60 710 1 0 {name=l44 lab=nandp}
C {lab_pin.sym} -60 770 3 0 {name=l45 lab=vss}
C {lab_pin.sym} 60 710 1 0 {name=l46 lab=norp}
C {lab_pin.sym} 60 770 3 0 {name=l47 lab=vss}
C {lab_pin.sym} 180 710 1 0 {name=l48 lab=nandn}
C {lab_pin.sym} 180 770 3 0 {name=l49 lab=vss}
C {lab_pin.sym} 300 710 1 0 {name=l50 lab=norn}
C {lab_pin.sym} 300 770 3 0 {name=l51 lab=vss}
N -400 180 -300 180 {}
N -180 80 -150 80 {}
N -180 400 -150 400 {}
N -180 50 -180 0 {}
N -180 430 -180 480 {}
N -220 80 -240 80 {}
N -240 80 -240 180 {}
N -240 180 -240 400 {}
N -240 400 -220 400 {}
N -300 180 -240 180 {}
N -180 110 -180 180 {}
N -180 180 -180 370 {}
N -180 180 -140 180 {}
N 280 80 310 80 {}
N 560 80 590 80 {}
N 280 260 310 260 {}
N 280 400 310 400 {}
N 280 50 280 0 {}
N 560 50 560 0 {}
N 280 430 280 480 {}
N 240 80 220 80 {}
N 220 80 220 180 {}
N 220 180 220 260 {}
N 220 260 240 260 {}
N 100 180 220 180 {}
N 280 110 280 140 {}
N 280 140 280 180 {}
N 280 180 280 230 {}
N 560 110 560 140 {}
N 560 140 280 140 {}
N 280 290 280 330 {}
N 280 330 280 370 {}
N 280 180 320 180 {}
N 880 80 910 80 {}
N 880 260 910 260 {}
N 880 400 910 400 {}
N 1160 400 1190 400 {}
N 880 50 880 0 {}
N 880 430 880 480 {}
N 1160 430 1160 480 {}
N 820 180 820 260 {}
N 820 260 820 400 {}
N 820 400 840 400 {}
N 840 260 820 260 {}
N 700 180 820 180 {}
N 880 110 880 200 {}
N 880 200 880 230 {}
N 880 290 880 340 {}
N 880 340 880 370 {}
N 880 340 1160 340 {}
N 1160 340 1160 370 {}
N 1160 340 1240 340 {}
N 1240 340 1240 180 {}
N 1240 180 1280 180 {}
N 1700 80 1730 80 {}
N 1980 80 2010 80 {}
N 1700 260 1730 260 {}
N 1700 400 1730 400 {}
N 1700 50 1700 0 {}
N 1980 50 1980 0 {}
N 1700 430 1700 480 {}
N 1660 80 1640 80 {}
N 1640 80 1640 180 {}
N 1640 180 1640 260 {}
N 1640 260 1660 260 {}
N 1520 180 1640 180 {}
N 1700 110 1700 140 {}
N 1700 140 1700 180 {}
N 1700 180 1700 230 {}
N 1980 110 1980 140 {}
N 1980 140 1700 140 {}
N 1700 290 1700 330 {}
N 1700 330 1700 370 {}
N 1700 180 1740 180 {}
N 2300 80 2330 80 {}
N 2300 260 2330 260 {}
N 2300 400 2330 400 {}
N 2580 400 2610 400 {}
N 2300 50 2300 0 {}
N 2300 430 2300 480 {}
N 2580 430 2580 480 {}
N 2240 180 2240 260 {}
N 2240 260 2240 400 {}
N 2240 400 2260 400 {}
N 2260 260 2240 260 {}
N 2120 180 2240 180 {}
N 2300 110 2300 200 {}
N 2300 200 2300 230 {}
N 2300 290 2300 340 {}
N 2300 340 2300 370 {}
N 2300 340 2580 340 {}
N 2580 340 2580 370 {}
N 2580 340 2660 340 {}
N 2660 340 2660 180 {}
N 2660 180 2700 180 {}
N -240 0 -180 0 {}
N -180 0 280 0 {}
N 280 0 560 0 {}
N 560 0 880 0 {}
N 880 0 1700 0 {}
N 1700 0 1980 0 {}
N 1980 0 2300 0 {}
N -240 480 -180 480 {}
N -180 480 280 480 {}
N 280 480 880 480 {}
N 880 480 1160 480 {}
N 1160 480 1700 480 {}
N 1700 480 2300 480 {}
N 2300 480 2580 480 {}
T {bit complement,} -260 500 0 0 0.2 0.2 {}
T {two gate pairs,} -260 520 0 0 0.2 0.2 {}
T {off the critical edge} -260 540 0 0 0.2 0.2 {}
T {selpb = nand(phi2d, bit)} 200 500 0 0 0.2 0.2 {}
T {nmos for two pmos gates of 10 um,} 200 520 0 0 0.2 0.2 {}
T {M3 rises while the dac is off} 200 540 0 0 0.2 0.2 {}
T {selp = nor(phi2db, bitb)} 800 500 0 0 0.2 0.2 {}
T {M5 turns the gates off at phi2d fall,} 800 520 0 0 0.2 0.2 {}
T {pmos for two nmos gates of 20 um} 800 540 0 0 0.2 0.2 {}
T {selnb = nand(phi2d, bitb)} 1620 500 0 0 0.2 0.2 {}
T {nmos for two pmos gates of 10 um,} 1620 520 0 0 0.2 0.2 {}
T {M11 rises while the dac is off} 1620 540 0 0 0.2 0.2 {}
T {seln = nor(phi2db, bit)} 2220 500 0 0 0.2 0.2 {}
T {M13 turns the gates off at phi2d fall,} 2220 520 0 0 0.2 0.2 {}
T {pmos for two nmos gates of 20 um} 2220 540 0 0 0.2 0.2 {}
T {wire loads} -200 640 0 0 0.3 0.3 {}
