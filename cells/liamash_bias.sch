v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -800 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 100 0 1 {name=p2 lab=vss}
C {opin.sym} 1100 -380 0 0 {name=p3 lab=ibias1}
C {opin.sym} 1100 -420 0 0 {name=p4 lab=ibias2}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 1 {name=M5 L=1 W=48 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 -560 0 1 {name=M9 L=1 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -220 -420 0 0 {name=R2 W=0.35 L=29 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 -280 0 1 {name=M3 L=1 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 -140 0 1 {name=M1 L=2 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M6 L=1 W=48 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=M10 L=1 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=M4 L=1 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=M2 L=2 W=8 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 220 0 0 0 {name=R1 W=0.5 L=28.9 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -700 0 0 {name=M7 L=1 W=48 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -560 0 0 {name=M11 L=1 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -700 0 0 {name=M8 L=1 W=31.6 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -560 0 0 {name=M12 L=1 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -660 -700 0 0 {name=M13 L=8 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -660 -140 0 0 {name=M14 L=1 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 -280 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} -580 440 0 0 {name=C1 m=1 value=3f lvs_ignore=open}
C {capa.sym} -460 440 0 0 {name=C2 m=1 value=3f lvs_ignore=open}
C {capa.sym} -340 440 0 0 {name=C3 m=1 value=4f lvs_ignore=open}
C {capa.sym} -220 440 0 0 {name=C4 m=1 value=1f lvs_ignore=open}
C {capa.sym} -100 440 0 0 {name=C5 m=1 value=1f lvs_ignore=open}
C {capa.sym} 20 440 0 0 {name=C6 m=1 value=1f lvs_ignore=open}
C {capa.sym} 140 440 0 0 {name=C7 m=1 value=1f lvs_ignore=open}
C {capa.sym} 260 440 0 0 {name=C8 m=1 value=1f lvs_ignore=open}
C {capa.sym} 380 440 0 0 {name=C9 m=1 value=1f lvs_ignore=open}
C {capa.sym} 500 440 0 0 {name=C10 m=1 value=1f lvs_ignore=open}
C {capa.sym} 620 440 0 0 {name=C11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -250 -700 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -250 -560 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -250 -280 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -250 -140 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 250 -700 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 250 -560 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 250 -280 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 250 -140 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -240 -420 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 200 0 0 0 {name=l10 lab=vss}
C {lab_wire.sym} -220 -620 1 0 {name=l11 lab=pdrain1}
C {lab_wire.sym} -160 -490 0 0 {name=l12 lab=ncascode}
C {lab_wire.sym} -220 -350 1 0 {name=l13 lab=ngate}
C {lab_wire.sym} -220 -200 1 0 {name=l14 lab=ndrain1}
C {lab_wire.sym} 220 -620 1 0 {name=l15 lab=pdrain2}
C {lab_wire.sym} 160 -420 0 0 {name=l16 lab=pgate}
C {lab_wire.sym} 220 -200 1 0 {name=l17 lab=ndrain2}
C {lab_wire.sym} 220 -70 1 0 {name=l18 lab=nsource2}
C {lab_pin.sym} -180 -560 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 180 -560 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -180 -140 0 1 {name=l21 lab=ngate}
C {lab_pin.sym} 180 -140 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 500 -700 0 0 {name=l23 lab=pgate}
C {lab_pin.sym} 500 -560 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 570 -700 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 570 -560 0 1 {name=l26 lab=vdd}
C {lab_wire.sym} 540 -620 1 0 {name=l27 lab=pdrain3}
C {lab_pin.sym} 760 -700 0 0 {name=l28 lab=pgate}
C {lab_pin.sym} 760 -560 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 830 -700 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 830 -560 0 1 {name=l31 lab=vdd}
C {lab_wire.sym} 800 -620 1 0 {name=l32 lab=pdrain4}
C {lab_pin.sym} -680 -700 0 0 {name=l33 lab=ncascode}
C {lab_pin.sym} -610 -700 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} -680 -140 0 0 {name=l35 lab=ngate}
C {lab_pin.sym} -610 -140 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -450 -280 0 1 {name=l37 lab=vss}
C {lab_wire.sym} -640 -480 1 0 {name=l38 lab=kick}
C {lab_pin.sym} -480 -360 1 0 {name=l39 lab=pgate}
C {lab_pin.sym} -580 410 1 0 {name=l40 lab=ngate}
C {lab_pin.sym} -580 470 3 0 {name=l41 lab=vss}
C {lab_pin.sym} -460 410 1 0 {name=l42 lab=ncascode}
C {lab_pin.sym} -460 470 3 0 {name=l43 lab=vss}
C {lab_pin.sym} -340 410 1 0 {name=l44 lab=pgate}
C {lab_pin.sym} -340 470 3 0 {name=l45 lab=vss}
C {lab_pin.sym} -220 410 1 0 {name=l46 lab=ndrain1}
C {lab_pin.sym} -220 470 3 0 {name=l47 lab=vss}
C {lab_pin.sym} -100 410 1 0 {name=l48 lab=ndrain2}
C {lab_pin.sym} -100 470 3 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 410 1 0 {name=l50 lab=nsource2}
C {lab_pin.sym} 20 470 3 0 {name=l51 lab=vss}
C {lab_pin.sym} 140 410 1 0 {name=l52 lab=pdrain1}
C {lab_pin.sym} 140 470 3 0 {name=l53 lab=vss}
C {lab_pin.sym} 260 410 1 0 {name=l54 lab=pdrain2}
C {lab_pin.sym} 260 470 3 0 {name=l55 lab=vss}
C {lab_pin.sym} 380 410 1 0 {name=l56 lab=pdrain3}
C {lab_pin.sym} 380 470 3 0 {name=l57 lab=vss}
C {lab_pin.sym} 500 410 1 0 {name=l58 lab=pdrain4}
C {lab_pin.sym} 500 470 3 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 410 1 0 {name=l60 lab=kick}
C {lab_pin.sym} 620 470 3 0 {name=l61 lab=vss}
N -220 -700 -250 -700 {}
N -220 -560 -250 -560 {}
N -220 -280 -250 -280 {}
N -220 -140 -250 -140 {}
N 220 -700 250 -700 {}
N 220 -560 250 -560 {}
N 220 -280 250 -280 {}
N 220 -140 250 -140 {}
N -220 -730 -220 -800 {}
N 220 -730 220 -800 {}
N -220 -110 -220 100 {}
N 220 30 220 100 {}
N -220 -670 -220 -620 {}
N -220 -620 -220 -590 {}
N -220 -530 -220 -490 {}
N -220 -490 -220 -450 {}
N -220 -490 -160 -490 {}
N -160 -490 -100 -490 {}
N -100 -490 -100 -280 {}
N -220 -390 -220 -350 {}
N -220 -350 -220 -310 {}
N -220 -250 -220 -200 {}
N -220 -200 -220 -170 {}
N 220 -670 220 -620 {}
N 220 -620 220 -590 {}
N 220 -530 220 -420 {}
N 220 -420 220 -310 {}
N 220 -420 160 -420 {}
N 160 -420 100 -420 {}
N 100 -420 100 -700 {}
N 220 -250 220 -200 {}
N 220 -200 220 -170 {}
N 220 -110 220 -70 {}
N 220 -70 220 -30 {}
N -180 -700 100 -700 {}
N 100 -700 180 -700 {}
N -180 -280 -100 -280 {}
N -100 -280 180 -280 {}
N 540 -700 570 -700 {}
N 540 -560 570 -560 {}
N 540 -730 540 -800 {}
N 540 -670 540 -620 {}
N 540 -620 540 -590 {}
N 540 -530 540 -380 {}
N 540 -380 1100 -380 {}
N 800 -700 830 -700 {}
N 800 -560 830 -560 {}
N 800 -730 800 -800 {}
N 800 -670 800 -620 {}
N 800 -620 800 -590 {}
N 800 -530 800 -420 {}
N 800 -420 1100 -420 {}
N -640 -700 -610 -700 {}
N -640 -140 -610 -140 {}
N -480 -280 -450 -280 {}
N -640 -730 -640 -800 {}
N -640 -110 -640 100 {}
N -480 -250 -480 100 {}
N -640 -670 -640 -480 {}
N -640 -480 -640 -280 {}
N -640 -280 -640 -170 {}
N -640 -280 -520 -280 {}
N -480 -310 -480 -360 {}
N -640 -800 -220 -800 {}
N -220 -800 220 -800 {}
N 220 -800 540 -800 {}
N 540 -800 800 -800 {}
N -640 100 -480 100 {}
N -480 100 -220 100 {}
N -220 100 220 100 {}
N -900 -800 -640 -800 {}
N -900 100 -640 100 {}
T {beta multiplier} -320 -900 0 0 0.3 0.3 {}
T {outputs} 480 -900 0 0 0.3 0.3 {}
T {start-up} -720 -900 0 0 0.3 0.3 {}
T {M5 to M8: W*L 48 um2 for matching of the output copies, M7 gives 5 uA, M8 W set in simulation for 3.33 uA, near 2/3 of M5} -720 180 0 0 0.2 0.2 {}
T {M9 to M12: gates at vss, the sources settle near 1.33 V and leave M5 to M8 0.28 V at ss_cold, M12 2/3 of M9} -720 200 0 0 0.2 0.2 {}
T {R2: 0.15 V at 5 uA biases the nmos cascodes, M3 and M4 at W/L 8 leave M1 and M2 about 0.2 V of drain voltage} -720 220 0 0 0.2 0.2 {}
T {M1: W/L 1, Vov near 0.17 V at 5 uA, M2 4 x M1 so K = 4, R1 L set in simulation for 5 uA at tt} -720 240 0 0 0.2 0.2 {}
T {M13: long and weak, under 0.1 uA once ncascode is up, M14 sinks microamps once ngate is up, M15 pulls pgate down until the core runs} -720 260 0 0 0.2 0.2 {}
T {wire loads} -720 340 0 0 0.3 0.3 {}
