v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 3500 0 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -200 0 0 1 {name=p2 lab=vrefn}
C {opin.sym} 3700 -400 0 0 {name=p3 lab=tap8}
C {opin.sym} 3700 -360 0 0 {name=p4 lab=tap9}
C {opin.sym} 3700 -320 0 0 {name=p5 lab=tap12}
C {opin.sym} 3700 -280 0 0 {name=p6 lab=tap15}
C {opin.sym} 3700 -240 0 0 {name=p7 lab=tap16}
C {iopin.sym} -200 40 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 140 0 1 0 {name=R1 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 280 0 1 0 {name=R2 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 420 0 1 0 {name=R3 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 560 0 1 0 {name=R4 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 700 0 1 0 {name=R5 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 840 0 1 0 {name=R6 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 980 0 1 0 {name=R7 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1120 0 1 0 {name=R8 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1260 0 1 0 {name=R9 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1400 0 1 0 {name=R10 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1540 0 1 0 {name=R11 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1680 0 1 0 {name=R12 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1820 0 1 0 {name=R13 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1960 0 1 0 {name=R14 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2100 0 1 0 {name=R15 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2240 0 1 0 {name=R16 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2380 0 1 0 {name=R17 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2520 0 1 0 {name=R18 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2660 0 1 0 {name=R19 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2800 0 1 0 {name=R20 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2940 0 1 0 {name=R21 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3080 0 1 0 {name=R22 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3220 0 1 0 {name=R23 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3360 0 1 0 {name=R24 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1190 170 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 170 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2310 170 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 170 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2170 170 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {capa.sym} 140 480 0 0 {name=CW1 m=1 value=1f lvs_ignore=open}
C {capa.sym} 280 480 0 0 {name=CW2 m=1 value=1f lvs_ignore=open}
C {capa.sym} 420 480 0 0 {name=CW3 m=1 value=1f lvs_ignore=open}
C {capa.sym} 560 480 0 0 {name=CW4 m=1 value=1f lvs_ignore=open}
C {capa.sym} 700 480 0 0 {name=CW5 m=1 value=1f lvs_ignore=open}
C {capa.sym} 840 480 0 0 {name=CW6 m=1 value=1f lvs_ignore=open}
C {capa.sym} 980 480 0 0 {name=CW7 m=1 value=1f lvs_ignore=open}
C {capa.sym} 1120 480 0 0 {name=CW8 m=1 value=1f lvs_ignore=open}
C {capa.sym} 1260 480 0 0 {name=CW9 m=1 value=1f lvs_ignore=open}
C {capa.sym} 1400 480 0 0 {name=CW10 m=1 value=1f lvs_ignore=open}
C {capa.sym} 1540 480 0 0 {name=CW11 m=1 value=1f lvs_ignore=open}
C {capa.sym} 1680 480 0 0 {name=CW12 m=1 value=1f lvs_ignore=open}
C {capa.sym} 1820 480 0 0 {name=CW13 m=1 value=1f lvs_ignore=open}
C {capa.sym} 1960 480 0 0 {name=CW14 m=1 value=1f lvs_ignore=open}
C {capa.sym} 2100 480 0 0 {name=CW15 m=1 value=1f lvs_ignore=open}
C {capa.sym} 2240 480 0 0 {name=CW16 m=1 value=1f lvs_ignore=open}
C {capa.sym} 2380 480 0 0 {name=CW17 m=1 value=1f lvs_ignore=open}
C {capa.sym} 2520 480 0 0 {name=CW18 m=1 value=1f lvs_ignore=open}
C {capa.sym} 2660 480 0 0 {name=CW19 m=1 value=1f lvs_ignore=open}
C {capa.sym} 2800 480 0 0 {name=CW20 m=1 value=1f lvs_ignore=open}
C {capa.sym} 2940 480 0 0 {name=CW21 m=1 value=1f lvs_ignore=open}
C {capa.sym} 3080 480 0 0 {name=CW22 m=1 value=1f lvs_ignore=open}
C {capa.sym} 3220 480 0 0 {name=CW23 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 140 -50 1 0 {name=l1 lab=vss}
C {lab_wire.sym} 210 0 0 0 {name=l2 lab=tap1}
C {lab_pin.sym} 280 -50 1 0 {name=l3 lab=vss}
C {lab_wire.sym} 350 0 0 0 {name=l4 lab=tap2}
C {lab_pin.sym} 420 -50 1 0 {name=l5 lab=vss}
C {lab_wire.sym} 490 0 0 0 {name=l6 lab=tap3}
C {lab_pin.sym} 560 -50 1 0 {name=l7 lab=vss}
C {lab_wire.sym} 630 0 0 0 {name=l8 lab=tap4}
C {lab_pin.sym} 700 -50 1 0 {name=l9 lab=vss}
C {lab_wire.sym} 770 0 0 0 {name=l10 lab=tap5}
C {lab_pin.sym} 840 -50 1 0 {name=l11 lab=vss}
C {lab_wire.sym} 910 0 0 0 {name=l12 lab=tap6}
C {lab_pin.sym} 980 -50 1 0 {name=l13 lab=vss}
C {lab_wire.sym} 1050 0 0 0 {name=l14 lab=tap7}
C {lab_pin.sym} 1120 -50 1 0 {name=l15 lab=vss}
C {lab_pin.sym} 1190 200 3 0 {name=l16 lab=vss}
C {lab_pin.sym} 1260 -50 1 0 {name=l17 lab=vss}
C {lab_pin.sym} 1330 200 3 0 {name=l18 lab=vss}
C {lab_pin.sym} 1400 -50 1 0 {name=l19 lab=vss}
C {lab_wire.sym} 1470 0 0 0 {name=l20 lab=tap10}
C {lab_pin.sym} 1540 -50 1 0 {name=l21 lab=vss}
C {lab_wire.sym} 1610 0 0 0 {name=l22 lab=tap11}
C {lab_pin.sym} 1680 -50 1 0 {name=l23 lab=vss}
C {lab_pin.sym} 1750 200 3 0 {name=l24 lab=vss}
C {lab_pin.sym} 1820 -50 1 0 {name=l25 lab=vss}
C {lab_wire.sym} 1890 0 0 0 {name=l26 lab=tap13}
C {lab_pin.sym} 1960 -50 1 0 {name=l27 lab=vss}
C {lab_wire.sym} 2030 0 0 0 {name=l28 lab=tap14}
C {lab_pin.sym} 2100 -50 1 0 {name=l29 lab=vss}
C {lab_pin.sym} 2170 200 3 0 {name=l30 lab=vss}
C {lab_pin.sym} 2240 -50 1 0 {name=l31 lab=vss}
C {lab_pin.sym} 2310 200 3 0 {name=l32 lab=vss}
C {lab_pin.sym} 2380 -50 1 0 {name=l33 lab=vss}
C {lab_wire.sym} 2450 0 0 0 {name=l34 lab=tap17}
C {lab_pin.sym} 2520 -50 1 0 {name=l35 lab=vss}
C {lab_wire.sym} 2590 0 0 0 {name=l36 lab=tap18}
C {lab_pin.sym} 2660 -50 1 0 {name=l37 lab=vss}
C {lab_wire.sym} 2730 0 0 0 {name=l38 lab=tap19}
C {lab_pin.sym} 2800 -50 1 0 {name=l39 lab=vss}
C {lab_wire.sym} 2870 0 0 0 {name=l40 lab=tap20}
C {lab_pin.sym} 2940 -50 1 0 {name=l41 lab=vss}
C {lab_wire.sym} 3010 0 0 0 {name=l42 lab=tap21}
C {lab_pin.sym} 3080 -50 1 0 {name=l43 lab=vss}
C {lab_wire.sym} 3150 0 0 0 {name=l44 lab=tap22}
C {lab_pin.sym} 3220 -50 1 0 {name=l45 lab=vss}
C {lab_wire.sym} 3290 0 0 0 {name=l46 lab=tap23}
C {lab_pin.sym} 3360 -50 1 0 {name=l47 lab=vss}
C {lab_pin.sym} 140 450 1 0 {name=l48 lab=tap1}
C {lab_pin.sym} 140 510 3 0 {name=l49 lab=vss}
C {lab_pin.sym} 280 450 1 0 {name=l50 lab=tap2}
C {lab_pin.sym} 280 510 3 0 {name=l51 lab=vss}
C {lab_pin.sym} 420 450 1 0 {name=l52 lab=tap3}
C {lab_pin.sym} 420 510 3 0 {name=l53 lab=vss}
C {lab_pin.sym} 560 450 1 0 {name=l54 lab=tap4}
C {lab_pin.sym} 560 510 3 0 {name=l55 lab=vss}
C {lab_pin.sym} 700 450 1 0 {name=l56 lab=tap5}
C {lab_pin.sym} 700 510 3 0 {name=l57 lab=vss}
C {lab_pin.sym} 840 450 1 0 {name=l58 lab=tap6}
C {lab_pin.sym} 840 510 3 0 {name=l59 lab=vss}
C {lab_pin.sym} 980 450 1 0 {name=l60 lab=tap7}
C {lab_pin.sym} 980 510 3 0 {name=l61 lab=vss}
C {lab_pin.sym} 1120 450 1 0 {name=l62 lab=tap8}
C {lab_pin.sym} 1120 510 3 0 {name=l63 lab=vss}
C {lab_pin.sym} 1260 450 1 0 {name=l64 lab=tap9}
C {lab_pin.sym} 1260 510 3 0 {name=l65 lab=vss}
C {lab_pin.sym} 1400 450 1 0 {name=l66 lab=tap10}
C {lab_pin.sym} 1400 510 3 0 {name=l67 lab=vss}
C {lab_pin.sym} 1540 450 1 0 {name=l68 lab=tap11}
C {lab_pin.sym} 1540 510 3 0 {name=l69 lab=vss}
C {lab_pin.sym} 1680 450 1 0 {name=l70 lab=tap12}
C {lab_pin.sym} 1680 510 3 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 450 1 0 {name=l72 lab=tap13}
C {lab_pin.sym} 1820 510 3 0 {name=l73 lab=vss}
C {lab_pin.sym} 1960 450 1 0 {name=l74 lab=tap14}
C {lab_pin.sym} 1960 510 3 0 {name=l75 lab=vss}
C {lab_pin.sym} 2100 450 1 0 {name=l76 lab=tap15}
C {lab_pin.sym} 2100 510 3 0 {name=l77 lab=vss}
C {lab_pin.sym} 2240 450 1 0 {name=l78 lab=tap16}
C {lab_pin.sym} 2240 510 3 0 {name=l79 lab=vss}
C {lab_pin.sym} 2380 450 1 0 {name=l80 lab=tap17}
C {lab_pin.sym} 2380 510 3 0 {name=l81 lab=vss}
C {lab_pin.sym} 2520 450 1 0 {name=l82 lab=tap18}
C {lab_pin.sym} 2520 510 3 0 {name=l83 lab=vss}
C {lab_pin.sym} 2660 450 1 0 {name=l84 lab=tap19}
C {lab_pin.sym} 2660 510 3 0 {name=l85 lab=vss}
C {lab_pin.sym} 2800 450 1 0 {name=l86 lab=tap20}
C {lab_pin.sym} 2800 510 3 0 {name=l87 lab=vss}
C {lab_pin.sym} 2940 450 1 0 {name=l88 lab=tap21}
C {lab_pin.sym} 2940 510 3 0 {name=l89 lab=vss}
C {lab_pin.sym} 3080 450 1 0 {name=l90 lab=tap22}
C {lab_pin.sym} 3080 510 3 0 {name=l91 lab=vss}
C {lab_pin.sym} 3220 450 1 0 {name=l92 lab=tap23}
C {lab_pin.sym} 3220 510 3 0 {name=l93 lab=vss}
N -200 0 110 0 {}
N 140 -20 140 -50 {}
N 170 0 210 0 {}
N 210 0 250 0 {}
N 280 -20 280 -50 {}
N 310 0 350 0 {}
N 350 0 390 0 {}
N 420 -20 420 -50 {}
N 450 0 490 0 {}
N 490 0 530 0 {}
N 560 -20 560 -50 {}
N 590 0 630 0 {}
N 630 0 670 0 {}
N 700 -20 700 -50 {}
N 730 0 770 0 {}
N 770 0 810 0 {}
N 840 -20 840 -50 {}
N 870 0 910 0 {}
N 910 0 950 0 {}
N 980 -20 980 -50 {}
N 1010 0 1050 0 {}
N 1050 0 1090 0 {}
N 1120 -20 1120 -50 {}
N 1150 0 1190 0 {}
N 1190 0 1230 0 {}
N 1190 0 1190 -400 {}
N 1190 -400 3700 -400 {}
N 1190 0 1190 140 {}
N 1260 -20 1260 -50 {}
N 1290 0 1330 0 {}
N 1330 0 1370 0 {}
N 1330 0 1330 -360 {}
N 1330 -360 3700 -360 {}
N 1330 0 1330 140 {}
N 1400 -20 1400 -50 {}
N 1430 0 1470 0 {}
N 1470 0 1510 0 {}
N 1540 -20 1540 -50 {}
N 1570 0 1610 0 {}
N 1610 0 1650 0 {}
N 1680 -20 1680 -50 {}
N 1710 0 1750 0 {}
N 1750 0 1790 0 {}
N 1750 0 1750 -320 {}
N 1750 -320 3700 -320 {}
N 1750 0 1750 140 {}
N 1820 -20 1820 -50 {}
N 1850 0 1890 0 {}
N 1890 0 1930 0 {}
N 1960 -20 1960 -50 {}
N 1990 0 2030 0 {}
N 2030 0 2070 0 {}
N 2100 -20 2100 -50 {}
N 2130 0 2170 0 {}
N 2170 0 2210 0 {}
N 2170 0 2170 -280 {}
N 2170 -280 3700 -280 {}
N 2170 0 2170 140 {}
N 2240 -20 2240 -50 {}
N 2270 0 2310 0 {}
N 2310 0 2350 0 {}
N 2310 0 2310 -240 {}
N 2310 -240 3700 -240 {}
N 2310 0 2310 140 {}
N 2380 -20 2380 -50 {}
N 2410 0 2450 0 {}
N 2450 0 2490 0 {}
N 2520 -20 2520 -50 {}
N 2550 0 2590 0 {}
N 2590 0 2630 0 {}
N 2660 -20 2660 -50 {}
N 2690 0 2730 0 {}
N 2730 0 2770 0 {}
N 2800 -20 2800 -50 {}
N 2830 0 2870 0 {}
N 2870 0 2910 0 {}
N 2940 -20 2940 -50 {}
N 2970 0 3010 0 {}
N 3010 0 3050 0 {}
N 3080 -20 3080 -50 {}
N 3110 0 3150 0 {}
N 3150 0 3190 0 {}
N 3220 -20 3220 -50 {}
N 3250 0 3290 0 {}
N 3290 0 3330 0 {}
N 3360 -20 3360 -50 {}
N 3390 0 3500 0 {}
T {24 equal units from vrefn to vrefp} 40 -560 0 0 0.3 0.3 {}
T {each unit 4.0 kohm at tt, W*L 5 um2 for matching} 40 -520 0 0 0.2 0.2 {}
T {flash and +FS/4 taps held by about 1 pF each, which absorbs the Cs1 kick} 40 300 0 0 0.2 0.2 {}
T {wire loads} 40 380 0 0 0.3 0.3 {}
