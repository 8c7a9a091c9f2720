v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock input} -60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNCLK_IN L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {small load on the 1 kohm source} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPCLK_IN L=0.15 W=1.2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=clkn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {capa.sym} 400 0 0 0 {name=Cclkn m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=clkn}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
T {phi1 gate and drivers} -60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNPHI1_GATEa L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=phi1_en}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=clkn}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l14 lab=vss}
T {series pmos, 4x} -60 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNPHI1_GATEb L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l15 lab=phi1_en}
C {lab_pin.sym} 180 300 0 0 {name=l16 lab=phi2d_delayed}
C {lab_pin.sym} 220 330 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPPHI1_GATEa L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l19 lab=phi1_en}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=clkn}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=phi1_en_stack}
C {lab_pin.sym} 420 300 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPPHI1_GATEb L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l23 lab=phi1_en_stack}
C {lab_pin.sym} 580 300 0 0 {name=l24 lab=phi2d_delayed}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l26 lab=vdd}
C {capa.sym} 800 300 0 0 {name=Cphi1en m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 270 0 0 {name=l27 lab=phi1_en}
C {lab_pin.sym} 800 330 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MNPHI1_PRE L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l29 lab=phi1_inv}
C {lab_pin.sym} 980 300 0 0 {name=l30 lab=phi1_en}
C {lab_pin.sym} 1020 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l32 lab=vss}
T {delay equal to the pass gate} 940 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPPHI1_PRE L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l33 lab=phi1_inv}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=phi1_en}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MNPHI1_PASS L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l37 lab=phi1_pass}
C {lab_pin.sym} 1380 300 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1420 330 0 0 {name=l39 lab=phi1_en}
C {lab_pin.sym} 1420 300 0 0 {name=l40 lab=vss}
T {delay equal to the pre-driver} 1340 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPPHI1_PASS L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=phi1_pass}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=phi1_en}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNPHI1_OUT1 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l45 lab=phi1}
C {lab_pin.sym} 1780 300 0 0 {name=l46 lab=phi1_inv}
C {lab_pin.sym} 1820 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l48 lab=vss}
T {200 fF in ~0.2 ns, same stage delay} 1740 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPPHI1_OUT1 L=0.15 W=7.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l49 lab=phi1}
C {lab_pin.sym} 1980 300 0 0 {name=l50 lab=phi1_inv}
C {lab_pin.sym} 2020 270 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MNPHI1_OUT2 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l53 lab=phi1b}
C {lab_pin.sym} 2180 300 0 0 {name=l54 lab=phi1_pass}
C {lab_pin.sym} 2220 330 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2220 300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPPHI1_OUT2 L=0.15 W=7.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l57 lab=phi1b}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=phi1_pass}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vdd}
C {capa.sym} 200 600 0 0 {name=Cphi1_inv m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 570 0 0 {name=l61 lab=phi1_inv}
C {lab_pin.sym} 200 630 0 0 {name=l62 lab=vss}
C {capa.sym} 400 600 0 0 {name=Cphi1_pass m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 570 0 0 {name=l63 lab=phi1_pass}
C {lab_pin.sym} 400 630 0 0 {name=l64 lab=vss}
T {phi2 gate and drivers} -60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNPHI2_GATEa L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l65 lab=phi2_en_n}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=clkn}
C {lab_pin.sym} 20 930 0 0 {name=l67 lab=phi2_en_n_stack}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=vss}
T {series nmos, 2x} -60 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MNPHI2_GATEb L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l69 lab=phi2_en_n_stack}
C {lab_pin.sym} 180 900 0 0 {name=l70 lab=phi1db_delayed}
C {lab_pin.sym} 220 930 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPPHI2_GATEa L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l73 lab=phi2_en_n}
C {lab_pin.sym} 380 900 0 0 {name=l74 lab=clkn}
C {lab_pin.sym} 420 870 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MPPHI2_GATEb L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l77 lab=phi2_en_n}
C {lab_pin.sym} 580 900 0 0 {name=l78 lab=phi1db_delayed}
C {lab_pin.sym} 620 870 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l80 lab=vdd}
C {capa.sym} 800 900 0 0 {name=Cphi2en m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 870 0 0 {name=l81 lab=phi2_en_n}
C {lab_pin.sym} 800 930 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MNPHI2_PRE L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l83 lab=phi2_inv}
C {lab_pin.sym} 980 900 0 0 {name=l84 lab=phi2_en_n}
C {lab_pin.sym} 1020 930 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l86 lab=vss}
T {delay equal to the pass gate} 940 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPPHI2_PRE L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=phi2_inv}
C {lab_pin.sym} 1180 900 0 0 {name=l88 lab=phi2_en_n}
C {lab_pin.sym} 1220 870 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MNPHI2_PASS L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l91 lab=phi2_pass}
C {lab_pin.sym} 1380 900 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1420 930 0 0 {name=l93 lab=phi2_en_n}
C {lab_pin.sym} 1420 900 0 0 {name=l94 lab=vss}
T {delay equal to the pre-driver} 1340 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MPPHI2_PASS L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l95 lab=phi2_pass}
C {lab_pin.sym} 1580 900 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1620 870 0 0 {name=l97 lab=phi2_en_n}
C {lab_pin.sym} 1620 900 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MNPHI2_OUT1 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l99 lab=phi2b}
C {lab_pin.sym} 1780 900 0 0 {name=l100 lab=phi2_inv}
C {lab_pin.sym} 1820 930 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l102 lab=vss}
T {200 fF in ~0.2 ns, same stage delay} 1740 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MPPHI2_OUT1 L=0.15 W=7.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l103 lab=phi2b}
C {lab_pin.sym} 1980 900 0 0 {name=l104 lab=phi2_inv}
C {lab_pin.sym} 2020 870 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2020 900 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=MNPHI2_OUT2 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=l107 lab=phi2}
C {lab_pin.sym} 2180 900 0 0 {name=l108 lab=phi2_pass}
C {lab_pin.sym} 2220 930 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2220 900 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPPHI2_OUT2 L=0.15 W=7.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l111 lab=phi2}
C {lab_pin.sym} -20 1200 0 0 {name=l112 lab=phi2_pass}
C {lab_pin.sym} 20 1170 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l114 lab=vdd}
C {capa.sym} 200 1200 0 0 {name=Cphi2_inv m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 1170 0 0 {name=l115 lab=phi2_inv}
C {lab_pin.sym} 200 1230 0 0 {name=l116 lab=vss}
C {capa.sym} 400 1200 0 0 {name=Cphi2_pass m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 1170 0 0 {name=l117 lab=phi2_pass}
C {lab_pin.sym} 400 1230 0 0 {name=l118 lab=vss}
T {phi1d rise and fall delays} -60 1380 0 0 0.2 0.2 {}
T {the delayed phases rise after the short chain and fall after the long one, so the integration window loses only the short delay} -60 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNPHI1_SHORT1 L=0.3 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l119 lab=phi1_short1}
C {lab_pin.sym} -20 1500 0 0 {name=l120 lab=phi1_en}
C {lab_pin.sym} 20 1530 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l122 lab=vss}
T {L sets the short delay} -60 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MPPHI1_SHORT1 L=0.3 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l123 lab=phi1_short1}
C {lab_pin.sym} 180 1500 0 0 {name=l124 lab=phi1_en}
C {lab_pin.sym} 220 1470 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 220 1500 0 0 {name=l126 lab=vdd}
C {capa.sym} 400 1500 0 0 {name=Cphi1_short1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 1470 0 0 {name=l127 lab=phi1_short1}
C {lab_pin.sym} 400 1530 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MNPHI1_SHORT2 L=0.3 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l129 lab=phi1_short}
C {lab_pin.sym} 580 1500 0 0 {name=l130 lab=phi1_short1}
C {lab_pin.sym} 620 1530 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MPPHI1_SHORT2 L=0.3 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l133 lab=phi1_short}
C {lab_pin.sym} 780 1500 0 0 {name=l134 lab=phi1_short1}
C {lab_pin.sym} 820 1470 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MNPHI1_LONG1 L=0.8 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l137 lab=phi1_long1}
C {lab_pin.sym} 980 1500 0 0 {name=l138 lab=phi1_short}
C {lab_pin.sym} 1020 1530 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l140 lab=vss}
T {L sets the long delay} 940 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPPHI1_LONG1 L=0.8 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l141 lab=phi1_long1}
C {lab_pin.sym} 1180 1500 0 0 {name=l142 lab=phi1_short}
C {lab_pin.sym} 1220 1470 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1220 1500 0 0 {name=l144 lab=vdd}
C {capa.sym} 1400 1500 0 0 {name=Cphi1_long1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1400 1470 0 0 {name=l145 lab=phi1_long1}
C {lab_pin.sym} 1400 1530 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MNPHI1_LONG2 L=0.8 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l147 lab=phi1_long}
C {lab_pin.sym} 1580 1500 0 0 {name=l148 lab=phi1_long1}
C {lab_pin.sym} 1620 1530 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MPPHI1_LONG2 L=0.8 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l151 lab=phi1_long}
C {lab_pin.sym} 1780 1500 0 0 {name=l152 lab=phi1_long1}
C {lab_pin.sym} 1820 1470 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1820 1500 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNPHI1D_GATEa L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l155 lab=phi1d_n}
C {lab_pin.sym} 1980 1500 0 0 {name=l156 lab=phi1_short}
C {lab_pin.sym} 2020 1530 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l158 lab=vss}
T {series pmos, 4x} 1940 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=MNPHI1D_GATEb L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 0 {name=l159 lab=phi1d_n}
C {lab_pin.sym} 2180 1500 0 0 {name=l160 lab=phi1_long}
C {lab_pin.sym} 2220 1530 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 2220 1500 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPPHI1D_GATEa L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l163 lab=phi1d_n}
C {lab_pin.sym} -20 1800 0 0 {name=l164 lab=phi1_short}
C {lab_pin.sym} 20 1770 0 0 {name=l165 lab=phi1d_n_stack}
C {lab_pin.sym} 20 1800 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MPPHI1D_GATEb L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l167 lab=phi1d_n_stack}
C {lab_pin.sym} 180 1800 0 0 {name=l168 lab=phi1_long}
C {lab_pin.sym} 220 1770 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 220 1800 0 0 {name=l170 lab=vdd}
C {capa.sym} 400 1800 0 0 {name=Cphi1dn m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 1770 0 0 {name=l171 lab=phi1d_n}
C {lab_pin.sym} 400 1830 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MNPHI1D_PRE L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l173 lab=phi1d_inv}
C {lab_pin.sym} 580 1800 0 0 {name=l174 lab=phi1d_n}
C {lab_pin.sym} 620 1830 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l176 lab=vss}
T {delay equal to the pass gate} 540 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MPPHI1D_PRE L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1830 0 0 {name=l177 lab=phi1d_inv}
C {lab_pin.sym} 780 1800 0 0 {name=l178 lab=phi1d_n}
C {lab_pin.sym} 820 1770 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 820 1800 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MNPHI1D_PASS L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l181 lab=phi1d_pass}
C {lab_pin.sym} 980 1800 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 1020 1830 0 0 {name=l183 lab=phi1d_n}
C {lab_pin.sym} 1020 1800 0 0 {name=l184 lab=vss}
T {delay equal to the pre-driver} 940 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MPPHI1D_PASS L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l185 lab=phi1d_pass}
C {lab_pin.sym} 1180 1800 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1220 1770 0 0 {name=l187 lab=phi1d_n}
C {lab_pin.sym} 1220 1800 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MNPHI1D_OUT1 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l189 lab=phi1db}
C {lab_pin.sym} 1380 1800 0 0 {name=l190 lab=phi1d_inv}
C {lab_pin.sym} 1420 1830 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1420 1800 0 0 {name=l192 lab=vss}
T {200 fF in ~0.2 ns, same stage delay} 1340 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MPPHI1D_OUT1 L=0.15 W=7.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 0 {name=l193 lab=phi1db}
C {lab_pin.sym} 1580 1800 0 0 {name=l194 lab=phi1d_inv}
C {lab_pin.sym} 1620 1770 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1620 1800 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MNPHI1D_OUT2 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l197 lab=phi1d}
C {lab_pin.sym} 1780 1800 0 0 {name=l198 lab=phi1d_pass}
C {lab_pin.sym} 1820 1830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1820 1800 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MPPHI1D_OUT2 L=0.15 W=7.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 0 {name=l201 lab=phi1d}
C {lab_pin.sym} 1980 1800 0 0 {name=l202 lab=phi1d_pass}
C {lab_pin.sym} 2020 1770 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 2020 1800 0 0 {name=l204 lab=vdd}
C {capa.sym} 2200 1800 0 0 {name=Cphi1d_inv m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2200 1770 0 0 {name=l205 lab=phi1d_inv}
C {lab_pin.sym} 2200 1830 0 0 {name=l206 lab=vss}
C {capa.sym} 0 2100 0 0 {name=Cphi1d_pass m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2070 0 0 {name=l207 lab=phi1d_pass}
C {lab_pin.sym} 0 2130 0 0 {name=l208 lab=vss}
T {phi2d rise and fall delays} -60 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNPHI2_SHORT1 L=0.3 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l209 lab=phi2_short1}
C {lab_pin.sym} -20 2400 0 0 {name=l210 lab=phi2_en_n}
C {lab_pin.sym} 20 2430 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l212 lab=vss}
T {L sets the short delay} -60 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MPPHI2_SHORT1 L=0.3 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2430 0 0 {name=l213 lab=phi2_short1}
C {lab_pin.sym} 180 2400 0 0 {name=l214 lab=phi2_en_n}
C {lab_pin.sym} 220 2370 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 220 2400 0 0 {name=l216 lab=vdd}
C {capa.sym} 400 2400 0 0 {name=Cphi2_short1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 2370 0 0 {name=l217 lab=phi2_short1}
C {lab_pin.sym} 400 2430 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MNPHI2_SHORT2 L=0.3 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l219 lab=phi2_short_n}
C {lab_pin.sym} 580 2400 0 0 {name=l220 lab=phi2_short1}
C {lab_pin.sym} 620 2430 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MPPHI2_SHORT2 L=0.3 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2430 0 0 {name=l223 lab=phi2_short_n}
C {lab_pin.sym} 780 2400 0 0 {name=l224 lab=phi2_short1}
C {lab_pin.sym} 820 2370 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 820 2400 0 0 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=MNPHI2_LONG1 L=0.8 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l227 lab=phi2_long1}
C {lab_pin.sym} 980 2400 0 0 {name=l228 lab=phi2_short_n}
C {lab_pin.sym} 1020 2430 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 1020 2400 0 0 {name=l230 lab=vss}
T {L sets the long delay} 940 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2400 0 0 {name=MPPHI2_LONG1 L=0.8 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 0 {name=l231 lab=phi2_long1}
C {lab_pin.sym} 1180 2400 0 0 {name=l232 lab=phi2_short_n}
C {lab_pin.sym} 1220 2370 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1220 2400 0 0 {name=l234 lab=vdd}
C {capa.sym} 1400 2400 0 0 {name=Cphi2_long1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1400 2370 0 0 {name=l235 lab=phi2_long1}
C {lab_pin.sym} 1400 2430 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MNPHI2_LONG2 L=0.8 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l237 lab=phi2_long_n}
C {lab_pin.sym} 1580 2400 0 0 {name=l238 lab=phi2_long1}
C {lab_pin.sym} 1620 2430 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1620 2400 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=MPPHI2_LONG2 L=0.8 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2430 0 0 {name=l241 lab=phi2_long_n}
C {lab_pin.sym} 1780 2400 0 0 {name=l242 lab=phi2_long1}
C {lab_pin.sym} 1820 2370 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1820 2400 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MNPHI2D_GATEa L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l245 lab=phi2d_p}
C {lab_pin.sym} 1980 2400 0 0 {name=l246 lab=phi2_short_n}
C {lab_pin.sym} 2020 2430 0 0 {name=l247 lab=phi2d_p_stack}
C {lab_pin.sym} 2020 2400 0 0 {name=l248 lab=vss}
T {series nmos, 2x} 1940 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2400 0 0 {name=MNPHI2D_GATEb L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2370 0 0 {name=l249 lab=phi2d_p_stack}
C {lab_pin.sym} 2180 2400 0 0 {name=l250 lab=phi2_long_n}
C {lab_pin.sym} 2220 2430 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2220 2400 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MPPHI2D_GATEa L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2730 0 0 {name=l253 lab=phi2d_p}
C {lab_pin.sym} -20 2700 0 0 {name=l254 lab=phi2_short_n}
C {lab_pin.sym} 20 2670 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 20 2700 0 0 {name=l256 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2700 0 0 {name=MPPHI2D_GATEb L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2730 0 0 {name=l257 lab=phi2d_p}
C {lab_pin.sym} 180 2700 0 0 {name=l258 lab=phi2_long_n}
C {lab_pin.sym} 220 2670 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 220 2700 0 0 {name=l260 lab=vdd}
C {capa.sym} 400 2700 0 0 {name=Cphi2dp m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 2670 0 0 {name=l261 lab=phi2d_p}
C {lab_pin.sym} 400 2730 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2700 0 0 {name=MNPHI2D_PRE L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2670 0 0 {name=l263 lab=phi2d_inv}
C {lab_pin.sym} 580 2700 0 0 {name=l264 lab=phi2d_p}
C {lab_pin.sym} 620 2730 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 620 2700 0 0 {name=l266 lab=vss}
T {delay equal to the pass gate} 540 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2700 0 0 {name=MPPHI2D_PRE L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2730 0 0 {name=l267 lab=phi2d_inv}
C {lab_pin.sym} 780 2700 0 0 {name=l268 lab=phi2d_p}
C {lab_pin.sym} 820 2670 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 820 2700 0 0 {name=l270 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2700 0 0 {name=MNPHI2D_PASS L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 0 {name=l271 lab=phi2d_pass}
C {lab_pin.sym} 980 2700 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 1020 2730 0 0 {name=l273 lab=phi2d_p}
C {lab_pin.sym} 1020 2700 0 0 {name=l274 lab=vss}
T {delay equal to the pre-driver} 940 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2700 0 0 {name=MPPHI2D_PASS L=0.15 W=1.0 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2730 0 0 {name=l275 lab=phi2d_pass}
C {lab_pin.sym} 1180 2700 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 1220 2670 0 0 {name=l277 lab=phi2d_p}
C {lab_pin.sym} 1220 2700 0 0 {name=l278 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2700 0 0 {name=MNPHI2D_OUT1 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 0 {name=l279 lab=phi2d}
C {lab_pin.sym} 1380 2700 0 0 {name=l280 lab=phi2d_inv}
C {lab_pin.sym} 1420 2730 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 1420 2700 0 0 {name=l282 lab=vss}
T {200 fF in ~0.2 ns, same stage delay} 1340 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2700 0 0 {name=MPPHI2D_OUT1 L=0.15 W=7.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2730 0 0 {name=l283 lab=phi2d}
C {lab_pin.sym} 1580 2700 0 0 {name=l284 lab=phi2d_inv}
C {lab_pin.sym} 1620 2670 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 1620 2700 0 0 {name=l286 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2700 0 0 {name=MNPHI2D_OUT2 L=0.15 W=3 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 0 {name=l287 lab=phi2db}
C {lab_pin.sym} 1780 2700 0 0 {name=l288 lab=phi2d_pass}
C {lab_pin.sym} 1820 2730 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 1820 2700 0 0 {name=l290 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2700 0 0 {name=MPPHI2D_OUT2 L=0.15 W=7.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2730 0 0 {name=l291 lab=phi2db}
C {lab_pin.sym} 1980 2700 0 0 {name=l292 lab=phi2d_pass}
C {lab_pin.sym} 2020 2670 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 2020 2700 0 0 {name=l294 lab=vdd}
C {capa.sym} 2200 2700 0 0 {name=Cphi2d_inv m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2200 2670 0 0 {name=l295 lab=phi2d_inv}
C {lab_pin.sym} 2200 2730 0 0 {name=l296 lab=vss}
C {capa.sym} 0 3000 0 0 {name=Cphi2d_pass m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 2970 0 0 {name=l297 lab=phi2d_pass}
C {lab_pin.sym} 0 3030 0 0 {name=l298 lab=vss}
T {non-overlap feedback delays} -60 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=MNPHI1DB_GAP1 L=0.6 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l299 lab=phi1db_gap1}
C {lab_pin.sym} -20 3300 0 0 {name=l300 lab=phi1db}
C {lab_pin.sym} 20 3330 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 20 3300 0 0 {name=l302 lab=vss}
T {L sets the gap, 1.2 ns at ff_hot} -60 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3300 0 0 {name=MPPHI1DB_GAP1 L=0.6 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3330 0 0 {name=l303 lab=phi1db_gap1}
C {lab_pin.sym} 180 3300 0 0 {name=l304 lab=phi1db}
C {lab_pin.sym} 220 3270 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 220 3300 0 0 {name=l306 lab=vdd}
C {capa.sym} 400 3300 0 0 {name=Cphi1db_gap1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 3270 0 0 {name=l307 lab=phi1db_gap1}
C {lab_pin.sym} 400 3330 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 3300 0 0 {name=MNPHI1DB_GAP2 L=0.6 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3270 0 0 {name=l309 lab=phi1db_gap2}
C {lab_pin.sym} 580 3300 0 0 {name=l310 lab=phi1db_gap1}
C {lab_pin.sym} 620 3330 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 620 3300 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 3300 0 0 {name=MPPHI1DB_GAP2 L=0.6 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3330 0 0 {name=l313 lab=phi1db_gap2}
C {lab_pin.sym} 780 3300 0 0 {name=l314 lab=phi1db_gap1}
C {lab_pin.sym} 820 3270 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 820 3300 0 0 {name=l316 lab=vdd}
C {capa.sym} 1000 3300 0 0 {name=Cphi1db_gap2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1000 3270 0 0 {name=l317 lab=phi1db_gap2}
C {lab_pin.sym} 1000 3330 0 0 {name=l318 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3300 0 0 {name=MNPHI1DB_GAP3 L=0.6 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 0 {name=l319 lab=phi1db_gap3}
C {lab_pin.sym} 1180 3300 0 0 {name=l320 lab=phi1db_gap2}
C {lab_pin.sym} 1220 3330 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 1220 3300 0 0 {name=l322 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3300 0 0 {name=MPPHI1DB_GAP3 L=0.6 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3330 0 0 {name=l323 lab=phi1db_gap3}
C {lab_pin.sym} 1380 3300 0 0 {name=l324 lab=phi1db_gap2}
C {lab_pin.sym} 1420 3270 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 1420 3300 0 0 {name=l326 lab=vdd}
C {capa.sym} 1600 3300 0 0 {name=Cphi1db_gap3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1600 3270 0 0 {name=l327 lab=phi1db_gap3}
C {lab_pin.sym} 1600 3330 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3300 0 0 {name=MNPHI1DB_GAP4 L=0.6 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3270 0 0 {name=l329 lab=phi1db_delayed}
C {lab_pin.sym} 1780 3300 0 0 {name=l330 lab=phi1db_gap3}
C {lab_pin.sym} 1820 3330 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 1820 3300 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3300 0 0 {name=MPPHI1DB_GAP4 L=0.6 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3330 0 0 {name=l333 lab=phi1db_delayed}
C {lab_pin.sym} 1980 3300 0 0 {name=l334 lab=phi1db_gap3}
C {lab_pin.sym} 2020 3270 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 2020 3300 0 0 {name=l336 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3300 0 0 {name=MNPHI2D_GAP1 L=0.6 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3270 0 0 {name=l337 lab=phi2d_gap1}
C {lab_pin.sym} 2180 3300 0 0 {name=l338 lab=phi2d}
C {lab_pin.sym} 2220 3330 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 2220 3300 0 0 {name=l340 lab=vss}
T {L sets the gap, 1.2 ns at ff_hot} 2140 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MPPHI2D_GAP1 L=0.6 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l341 lab=phi2d_gap1}
C {lab_pin.sym} -20 3600 0 0 {name=l342 lab=phi2d}
C {lab_pin.sym} 20 3570 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 20 3600 0 0 {name=l344 lab=vdd}
C {capa.sym} 200 3600 0 0 {name=Cphi2d_gap1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 3570 0 0 {name=l345 lab=phi2d_gap1}
C {lab_pin.sym} 200 3630 0 0 {name=l346 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 3600 0 0 {name=MNPHI2D_GAP2 L=0.6 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l347 lab=phi2d_gap2}
C {lab_pin.sym} 380 3600 0 0 {name=l348 lab=phi2d_gap1}
C {lab_pin.sym} 420 3630 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 420 3600 0 0 {name=l350 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 3600 0 0 {name=MPPHI2D_GAP2 L=0.6 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3630 0 0 {name=l351 lab=phi2d_gap2}
C {lab_pin.sym} 580 3600 0 0 {name=l352 lab=phi2d_gap1}
C {lab_pin.sym} 620 3570 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 620 3600 0 0 {name=l354 lab=vdd}
C {capa.sym} 800 3600 0 0 {name=Cphi2d_gap2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 3570 0 0 {name=l355 lab=phi2d_gap2}
C {lab_pin.sym} 800 3630 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3600 0 0 {name=MNPHI2D_GAP3 L=0.6 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3570 0 0 {name=l357 lab=phi2d_gap3}
C {lab_pin.sym} 980 3600 0 0 {name=l358 lab=phi2d_gap2}
C {lab_pin.sym} 1020 3630 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 1020 3600 0 0 {name=l360 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3600 0 0 {name=MPPHI2D_GAP3 L=0.6 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3630 0 0 {name=l361 lab=phi2d_gap3}
C {lab_pin.sym} 1180 3600 0 0 {name=l362 lab=phi2d_gap2}
C {lab_pin.sym} 1220 3570 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 1220 3600 0 0 {name=l364 lab=vdd}
C {capa.sym} 1400 3600 0 0 {name=Cphi2d_gap3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1400 3570 0 0 {name=l365 lab=phi2d_gap3}
C {lab_pin.sym} 1400 3630 0 0 {name=l366 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3600 0 0 {name=MNPHI2D_GAP4 L=0.6 W=0.42 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3570 0 0 {name=l367 lab=phi2d_delayed}
C {lab_pin.sym} 1580 3600 0 0 {name=l368 lab=phi2d_gap3}
C {lab_pin.sym} 1620 3630 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 1620 3600 0 0 {name=l370 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3600 0 0 {name=MPPHI2D_GAP4 L=0.6 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3630 0 0 {name=l371 lab=phi2d_delayed}
C {lab_pin.sym} 1780 3600 0 0 {name=l372 lab=phi2d_gap3}
C {lab_pin.sym} 1820 3570 0 0 {name=l373 lab=vdd}
C {lab_pin.sym} 1820 3600 0 0 {name=l374 lab=vdd}
T {comparator clock} -60 3780 0 0 0.2 0.2 {}
T {clkc is high only while clk is high and phi2d is low, so the comparators sample after phi2d opens and reset before phi2 rises} -60 3810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3900 0 0 {name=MNCLKC_GATEa L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l375 lab=clkc_en}
C {lab_pin.sym} -20 3900 0 0 {name=l376 lab=clkn}
C {lab_pin.sym} 20 3930 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 20 3900 0 0 {name=l378 lab=vss}
T {series pmos, 4x} -60 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3900 0 0 {name=MNCLKC_GATEb L=0.15 W=0.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3870 0 0 {name=l379 lab=clkc_en}
C {lab_pin.sym} 180 3900 0 0 {name=l380 lab=phi2d}
C {lab_pin.sym} 220 3930 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 220 3900 0 0 {name=l382 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3900 0 0 {name=MPCLKC_GATEa L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3930 0 0 {name=l383 lab=clkc_en}
C {lab_pin.sym} 380 3900 0 0 {name=l384 lab=clkn}
C {lab_pin.sym} 420 3870 0 0 {name=l385 lab=clkc_en_stack}
C {lab_pin.sym} 420 3900 0 0 {name=l386 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3900 0 0 {name=MPCLKC_GATEb L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3930 0 0 {name=l387 lab=clkc_en_stack}
C {lab_pin.sym} 580 3900 0 0 {name=l388 lab=phi2d}
C {lab_pin.sym} 620 3870 0 0 {name=l389 lab=vdd}
C {lab_pin.sym} 620 3900 0 0 {name=l390 lab=vdd}
C {capa.sym} 800 3900 0 0 {name=Cclkcen m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 3870 0 0 {name=l391 lab=clkc_en}
C {lab_pin.sym} 800 3930 0 0 {name=l392 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3900 0 0 {name=MNCLKC_PRE L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3870 0 0 {name=l393 lab=clkc_n}
C {lab_pin.sym} 980 3900 0 0 {name=l394 lab=clkc_en}
C {lab_pin.sym} 1020 3930 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 1020 3900 0 0 {name=l396 lab=vss}
T {fanout 4 into the driver} 940 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3900 0 0 {name=MPCLKC_PRE L=0.15 W=2.5 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3930 0 0 {name=l397 lab=clkc_n}
C {lab_pin.sym} 1180 3900 0 0 {name=l398 lab=clkc_en}
C {lab_pin.sym} 1220 3870 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 1220 3900 0 0 {name=l400 lab=vdd}
C {capa.sym} 1400 3900 0 0 {name=Cclkcn m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1400 3870 0 0 {name=l401 lab=clkc_n}
C {lab_pin.sym} 1400 3930 0 0 {name=l402 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3900 0 0 {name=MNCLKC_OUT L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3870 0 0 {name=l403 lab=clkc}
C {lab_pin.sym} 1580 3900 0 0 {name=l404 lab=clkc_n}
C {lab_pin.sym} 1620 3930 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 1620 3900 0 0 {name=l406 lab=vss}
T {four comparators, ~1 pF} 1540 3945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3900 0 0 {name=MPCLKC_OUT L=0.15 W=10 nf=1 mult=1 ad="'W * 0.29'" pd="'2 * (W + 0.29)'" as="'W * 0.29'" ps="'2 * (W + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3930 0 0 {name=l407 lab=clkc}
C {lab_pin.sym} 1780 3900 0 0 {name=l408 lab=clkc_n}
C {lab_pin.sym} 1820 3870 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 1820 3900 0 0 {name=l410 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -40 0 0 {name=p4 lab=phi1}
C {opin.sym} -400 -20 0 0 {name=p5 lab=phi1b}
C {opin.sym} -400 0 0 0 {name=p6 lab=phi1d}
C {opin.sym} -400 20 0 0 {name=p7 lab=phi1db}
C {opin.sym} -400 40 0 0 {name=p8 lab=phi2}
C {opin.sym} -400 60 0 0 {name=p9 lab=phi2b}
C {opin.sym} -400 80 0 0 {name=p10 lab=phi2d}
C {opin.sym} -400 100 0 0 {name=p11 lab=phi2db}
C {opin.sym} -400 120 0 0 {name=p12 lab=clkc}
