v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -800 260 0 1 {name=p2 lab=vss}
C {ipin.sym} -800 -300 0 0 {name=p3 lab=inp}
C {ipin.sym} -800 -270 0 0 {name=p4 lab=inn}
C {ipin.sym} -800 -240 0 0 {name=p5 lab=refp}
C {ipin.sym} -800 -210 0 0 {name=p6 lab=refn}
C {ipin.sym} -800 -180 0 0 {name=p7 lab=clk}
C {opin.sym} 2100 -300 0 0 {name=p8 lab=q}
C {opin.sym} 2100 -270 0 0 {name=p9 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M1 L=2 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 1 {name=M2 L=2 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 0 0 0 {name=M3 L=2 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=M4 L=2 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 160 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 1 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 480 0 0 {name=M7 L=2 W=5.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 480 0 0 {name=M8 L=2 W=5.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 480 0 0 {name=M9 L=2 W=5.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 480 0 0 {name=M10 L=2 W=5.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -180 -180 0 1 {name=M11 L=0.8 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -180 0 0 {name=M12 L=0.8 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -180 -320 0 1 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -320 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -440 -320 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -320 0 1 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -640 -320 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -320 0 1 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} 820 500 0 0 {name=Ctail_a m=1 value=2f lvs_ignore=open}
C {capa.sym} 940 500 0 0 {name=Ctail_b m=1 value=2f lvs_ignore=open}
C {capa.sym} 1060 500 0 0 {name=Cxp m=1 value=2f lvs_ignore=open}
C {capa.sym} 1180 500 0 0 {name=Cxn m=1 value=2f lvs_ignore=open}
C {capa.sym} 1300 500 0 0 {name=Coutn m=1 value=2f lvs_ignore=open}
C {capa.sym} 1420 500 0 0 {name=Coutp m=1 value=2f lvs_ignore=open}
C {capa.sym} 1540 500 0 0 {name=Cset m=1 value=1f lvs_ignore=open}
C {capa.sym} 1660 500 0 0 {name=Cclear m=1 value=1f lvs_ignore=open}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNSETBUF L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -320 0 0 {name=MPSETBUF L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 100 0 0 {name=MNCLEARBUF L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -320 0 0 {name=MPCLEARBUF L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 100 0 0 {name=MNQGATEa L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 100 0 0 {name=MNQGATEb L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -180 0 0 {name=MPQGATEa L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -320 0 0 {name=MPQGATEb L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNQBGATEa L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 100 0 0 {name=MNQBGATEb L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -180 0 0 {name=MPQBGATEa L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -320 0 0 {name=MPQBGATEb L=0.15 W=1.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -320 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 230 -320 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -390 -320 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 390 -320 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -590 -320 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 590 -320 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -460 -320 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 460 -320 0 1 {name=l8 lab=clk}
C {lab_pin.sym} -660 -320 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 660 -320 0 1 {name=l10 lab=clk}
C {lab_pin.sym} -230 -180 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 230 -180 0 1 {name=l12 lab=vss}
C {lab_wire.sym} -300 -250 0 0 {name=l13 lab=outn}
C {lab_wire.sym} 300 -250 0 0 {name=l14 lab=outp}
C {lab_wire.sym} -300 -100 0 0 {name=l15 lab=xp}
C {lab_wire.sym} 300 -100 0 0 {name=l16 lab=xn}
C {lab_pin.sym} -320 0 0 0 {name=l17 lab=inp}
C {lab_pin.sym} -250 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l19 lab=refp}
C {lab_pin.sym} 70 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -140 0 0 0 {name=l21 lab=refn}
C {lab_pin.sym} -70 0 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l23 lab=inn}
C {lab_pin.sym} 250 0 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -440 160 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 440 160 0 1 {name=l26 lab=clk}
C {lab_pin.sym} -370 160 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 370 160 0 0 {name=l28 lab=vss}
C {lab_wire.sym} -40 60 0 0 {name=l29 lab=tail_a}
C {lab_wire.sym} 40 100 0 0 {name=l30 lab=tail_b}
C {lab_pin.sym} -440 480 0 0 {name=l31 lab=inp}
C {lab_pin.sym} -370 480 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -260 480 0 0 {name=l33 lab=inn}
C {lab_pin.sym} -190 480 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 40 480 0 0 {name=l35 lab=refp}
C {lab_pin.sym} 110 480 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l37 lab=refn}
C {lab_pin.sym} 290 480 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -500 480 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 850 -320 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 850 100 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 720 -110 0 0 {name=l42 lab=outn}
C {lab_wire.sym} 820 -40 1 0 {name=l43 lab=set}
C {lab_pin.sym} 1050 -320 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1050 -180 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1050 100 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1230 100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 980 -320 0 0 {name=l48 lab=q}
C {lab_pin.sym} 1160 100 0 0 {name=l49 lab=q}
C {lab_wire.sym} 1020 -250 1 0 {name=l50 lab=qb_stack}
C {lab_wire.sym} 1020 -60 1 0 {name=l51 lab=qb}
C {lab_pin.sym} 1490 -320 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1490 100 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1360 -110 0 0 {name=l54 lab=outp}
C {lab_wire.sym} 1460 -40 1 0 {name=l55 lab=clear}
C {lab_pin.sym} 1690 -320 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1690 -180 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1690 100 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1870 100 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1620 -320 0 0 {name=l60 lab=qb}
C {lab_pin.sym} 1800 100 0 0 {name=l61 lab=qb}
C {lab_wire.sym} 1660 -250 1 0 {name=l62 lab=q_stack}
C {lab_wire.sym} 1660 -60 1 0 {name=l63 lab=q}
C {lab_pin.sym} 820 470 1 0 {name=l64 lab=tail_a}
C {lab_pin.sym} 820 530 3 0 {name=l65 lab=vss}
C {lab_pin.sym} 940 470 1 0 {name=l66 lab=tail_b}
C {lab_pin.sym} 940 530 3 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 470 1 0 {name=l68 lab=xp}
C {lab_pin.sym} 1060 530 3 0 {name=l69 lab=vss}
C {lab_pin.sym} 1180 470 1 0 {name=l70 lab=xn}
C {lab_pin.sym} 1180 530 3 0 {name=l71 lab=vss}
C {lab_pin.sym} 1300 470 1 0 {name=l72 lab=outn}
C {lab_pin.sym} 1300 530 3 0 {name=l73 lab=vss}
C {lab_pin.sym} 1420 470 1 0 {name=l74 lab=outp}
C {lab_pin.sym} 1420 530 3 0 {name=l75 lab=vss}
C {lab_pin.sym} 1540 470 1 0 {name=l76 lab=set}
C {lab_pin.sym} 1540 530 3 0 {name=l77 lab=vss}
C {lab_pin.sym} 1660 470 1 0 {name=l78 lab=clear}
C {lab_pin.sym} 1660 530 3 0 {name=l79 lab=vss}
N -800 -400 -620 -400 {}
N -800 260 -400 260 {}
N -200 -320 -230 -320 {}
N -200 -350 -200 -400 {}
N 200 -320 230 -320 {}
N 200 -350 200 -400 {}
N -420 -320 -390 -320 {}
N -420 -350 -420 -400 {}
N 420 -320 390 -320 {}
N 420 -350 420 -400 {}
N -620 -320 -590 -320 {}
N -620 -350 -620 -400 {}
N 620 -320 590 -320 {}
N 620 -350 620 -400 {}
N -200 -180 -230 -180 {}
N 200 -180 230 -180 {}
N -620 -400 -420 -400 {}
N -420 -400 -200 -400 {}
N -200 -400 200 -400 {}
N 200 -400 420 -400 {}
N 420 -400 620 -400 {}
N -200 -290 -200 -270 {}
N -200 -270 -200 -250 {}
N -200 -250 -200 -210 {}
N 200 -290 200 -270 {}
N 200 -270 200 -250 {}
N 200 -250 200 -230 {}
N 200 -230 200 -210 {}
N -160 -320 -140 -320 {}
N -140 -320 -140 -230 {}
N -140 -230 -140 -180 {}
N -140 -180 -160 -180 {}
N 160 -320 140 -320 {}
N 140 -320 140 -270 {}
N 140 -270 140 -180 {}
N 140 -180 160 -180 {}
N -140 -230 200 -230 {}
N 140 -270 -200 -270 {}
N -420 -290 -420 -250 {}
N -420 -250 -300 -250 {}
N -300 -250 -200 -250 {}
N 420 -290 420 -250 {}
N 420 -250 300 -250 {}
N 300 -250 200 -250 {}
N -200 -150 -200 -100 {}
N -200 -100 -200 -60 {}
N 200 -150 200 -100 {}
N 200 -100 200 -60 {}
N -620 -290 -620 -100 {}
N -620 -100 -300 -100 {}
N -300 -100 -200 -100 {}
N 620 -290 620 -100 {}
N 620 -100 300 -100 {}
N 300 -100 200 -100 {}
N -280 0 -250 0 {}
N 100 0 70 0 {}
N -100 0 -70 0 {}
N 280 0 250 0 {}
N -280 -30 -280 -60 {}
N -280 -60 -200 -60 {}
N -200 -60 -100 -60 {}
N -100 -60 -100 -30 {}
N 100 -30 100 -60 {}
N 100 -60 200 -60 {}
N 200 -60 280 -60 {}
N 280 -60 280 -30 {}
N -280 30 -280 60 {}
N -280 60 -40 60 {}
N -40 60 100 60 {}
N 100 60 100 30 {}
N -100 30 -100 100 {}
N -100 100 40 100 {}
N 40 100 280 100 {}
N 280 100 280 30 {}
N -400 160 -370 160 {}
N 400 160 370 160 {}
N -280 60 -400 60 {}
N -400 60 -400 130 {}
N 280 100 400 100 {}
N 400 100 400 130 {}
N -400 190 -400 260 {}
N 400 190 400 260 {}
N -400 260 400 260 {}
N -400 480 -370 480 {}
N -400 450 -400 410 {}
N -400 510 -400 550 {}
N -220 480 -190 480 {}
N -220 450 -220 410 {}
N -220 510 -220 550 {}
N 80 480 110 480 {}
N 80 450 80 410 {}
N 80 510 80 550 {}
N 260 480 290 480 {}
N 260 450 260 410 {}
N 260 510 260 550 {}
N -500 410 -400 410 {}
N -400 410 -220 410 {}
N -220 410 80 410 {}
N 80 410 260 410 {}
N -500 550 -400 550 {}
N -400 550 -220 550 {}
N -220 550 80 550 {}
N 80 550 260 550 {}
N -500 410 -500 480 {}
N -500 480 -500 550 {}
N 620 -400 820 -400 {}
N 820 -400 1020 -400 {}
N 1020 -400 1460 -400 {}
N 1460 -400 1660 -400 {}
N 400 260 820 260 {}
N 820 260 1020 260 {}
N 1020 260 1200 260 {}
N 1200 260 1460 260 {}
N 1460 260 1660 260 {}
N 1660 260 1840 260 {}
N 820 -320 850 -320 {}
N 820 100 850 100 {}
N 820 -350 820 -400 {}
N 820 130 820 260 {}
N 780 -320 760 -320 {}
N 760 -320 760 -110 {}
N 760 -110 760 100 {}
N 760 100 780 100 {}
N 760 -110 720 -110 {}
N 820 -290 820 -110 {}
N 820 -110 820 -40 {}
N 820 -40 820 70 {}
N 1020 -320 1050 -320 {}
N 1020 -180 1050 -180 {}
N 1020 100 1050 100 {}
N 1200 100 1230 100 {}
N 1020 -350 1020 -400 {}
N 1020 130 1020 260 {}
N 1200 130 1200 260 {}
N 1020 -290 1020 -250 {}
N 1020 -250 1020 -210 {}
N 980 -180 960 -180 {}
N 960 -180 960 -110 {}
N 960 -110 960 100 {}
N 960 100 980 100 {}
N 820 -110 960 -110 {}
N 1020 -150 1020 -60 {}
N 1020 -60 1020 40 {}
N 1020 40 1020 70 {}
N 1020 40 1200 40 {}
N 1200 40 1200 70 {}
N 1460 -320 1490 -320 {}
N 1460 100 1490 100 {}
N 1460 -350 1460 -400 {}
N 1460 130 1460 260 {}
N 1420 -320 1400 -320 {}
N 1400 -320 1400 -110 {}
N 1400 -110 1400 100 {}
N 1400 100 1420 100 {}
N 1400 -110 1360 -110 {}
N 1460 -290 1460 -110 {}
N 1460 -110 1460 -40 {}
N 1460 -40 1460 70 {}
N 1660 -320 1690 -320 {}
N 1660 -180 1690 -180 {}
N 1660 100 1690 100 {}
N 1840 100 1870 100 {}
N 1660 -350 1660 -400 {}
N 1660 130 1660 260 {}
N 1840 130 1840 260 {}
N 1660 -290 1660 -250 {}
N 1660 -250 1660 -210 {}
N 1620 -180 1600 -180 {}
N 1600 -180 1600 -110 {}
N 1600 -110 1600 100 {}
N 1600 100 1620 100 {}
N 1460 -110 1600 -110 {}
N 1660 -150 1660 -60 {}
N 1660 -60 1660 40 {}
N 1660 40 1660 70 {}
N 1660 40 1840 40 {}
N 1840 40 1840 70 {}
T {strongarm latch} -700 -560 0 0 0.3 0.3 {}
T {each tail carries one signal and one reference device, so each group is balanced} -700 -520 0 0 0.2 0.2 {}
T {at the flash threshold and a common-mode kick does not move it} -700 -500 0 0 0.2 0.2 {}
T {M1 to M4: W*L 20 um2 each for offset} -300 200 0 0 0.2 0.2 {}
T {M5, M6: set the decision time} -560 220 0 0 0.2 0.2 {}
T {M11, M12: W*L 2 um2} -130 -170 0 0 0.2 0.2 {}
T {for offset} -130 -150 0 0 0.2 0.2 {}
T {M13, M14: small, fast reset} -130 -380 0 0 0.2 0.2 {}
T {M15 to M18: reset 20 fF} -700 -460 0 0 0.2 0.2 {}
T {well inside 60 ns} -700 -440 0 0 0.2 0.2 {}
T {kickback cancellation} -700 320 0 0 0.3 0.3 {}
T {the dummy source and drain sit on clk, so each dummy channel is released as the input channel forms} -700 360 0 0 0.2 0.2 {}
T {and the input draws little net charge from its source, 0.52 of the input area cancels its kick} -700 380 0 0 0.2 0.2 {}
T {output buffers and set-reset latch} 760 -560 0 0 0.3 0.3 {}
T {buffers isolate the latch nodes, series pmos 3.5x} 760 -520 0 0 0.2 0.2 {}
T {wire loads} 800 400 0 0 0.3 0.3 {}
