v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {24 equal units from vrefn to vrefp} -60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tap1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vrefn}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {4.0 kohm at tt, W*L 5 um2 for matching} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=tap2}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=tap1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R3 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=tap3}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=tap2}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R4 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=tap4}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=tap3}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R5 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=tap5}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=tap4}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R6 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l16 lab=tap6}
C {lab_pin.sym} 1000 30 0 0 {name=l17 lab=tap5}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R7 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=tap7}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=tap6}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R8 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l22 lab=tap8}
C {lab_pin.sym} 1400 30 0 0 {name=l23 lab=tap7}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R9 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l25 lab=tap9}
C {lab_pin.sym} 1600 30 0 0 {name=l26 lab=tap8}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R10 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l28 lab=tap10}
C {lab_pin.sym} 1800 30 0 0 {name=l29 lab=tap9}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R11 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l31 lab=tap11}
C {lab_pin.sym} 2000 30 0 0 {name=l32 lab=tap10}
C {lab_pin.sym} 1980 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=R12 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l34 lab=tap12}
C {lab_pin.sym} 2200 30 0 0 {name=l35 lab=tap11}
C {lab_pin.sym} 2180 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R13 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l37 lab=tap13}
C {lab_pin.sym} 0 330 0 0 {name=l38 lab=tap12}
C {lab_pin.sym} -20 300 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R14 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l40 lab=tap14}
C {lab_pin.sym} 200 330 0 0 {name=l41 lab=tap13}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R15 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l43 lab=tap15}
C {lab_pin.sym} 400 330 0 0 {name=l44 lab=tap14}
C {lab_pin.sym} 380 300 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R16 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l46 lab=tap16}
C {lab_pin.sym} 600 330 0 0 {name=l47 lab=tap15}
C {lab_pin.sym} 580 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R17 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l49 lab=tap17}
C {lab_pin.sym} 800 330 0 0 {name=l50 lab=tap16}
C {lab_pin.sym} 780 300 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=R18 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l52 lab=tap18}
C {lab_pin.sym} 1000 330 0 0 {name=l53 lab=tap17}
C {lab_pin.sym} 980 300 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R19 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l55 lab=tap19}
C {lab_pin.sym} 1200 330 0 0 {name=l56 lab=tap18}
C {lab_pin.sym} 1180 300 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 300 0 0 {name=R20 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l58 lab=tap20}
C {lab_pin.sym} 1400 330 0 0 {name=l59 lab=tap19}
C {lab_pin.sym} 1380 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R21 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l61 lab=tap21}
C {lab_pin.sym} 1600 330 0 0 {name=l62 lab=tap20}
C {lab_pin.sym} 1580 300 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R22 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l64 lab=tap22}
C {lab_pin.sym} 1800 330 0 0 {name=l65 lab=tap21}
C {lab_pin.sym} 1780 300 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=R23 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l67 lab=tap23}
C {lab_pin.sym} 2000 330 0 0 {name=l68 lab=tap22}
C {lab_pin.sym} 1980 300 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 300 0 0 {name=R24 W=0.69 L=7.38 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l70 lab=vrefp}
C {lab_pin.sym} 2200 330 0 0 {name=l71 lab=tap23}
C {lab_pin.sym} 2180 300 0 0 {name=l72 lab=vss}
T {flash and +FS/4 taps held by about 1 pF} -60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l73 lab=tap8}
C {lab_pin.sym} 0 630 0 0 {name=l74 lab=vss}
T {~1 pF absorbs the Cs1 kick} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l75 lab=tap12}
C {lab_pin.sym} 200 630 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l77 lab=tap16}
C {lab_pin.sym} 400 630 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l200 lab=tap9}
C {lab_pin.sym} 600 630 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l202 lab=tap15}
C {lab_pin.sym} 800 630 0 0 {name=l203 lab=vss}
T {+FS/4 taps decoupled like the flash taps} 540 645 0 0 0.2 0.2 {}
T {wire loads} -60 780 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=CW1 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 0 870 0 0 {name=l79 lab=tap1}
C {lab_pin.sym} 0 930 0 0 {name=l80 lab=vss}
C {capa.sym} 200 900 0 0 {name=CW2 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 200 870 0 0 {name=l81 lab=tap2}
C {lab_pin.sym} 200 930 0 0 {name=l82 lab=vss}
C {capa.sym} 400 900 0 0 {name=CW3 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 400 870 0 0 {name=l83 lab=tap3}
C {lab_pin.sym} 400 930 0 0 {name=l84 lab=vss}
C {capa.sym} 600 900 0 0 {name=CW4 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 600 870 0 0 {name=l85 lab=tap4}
C {lab_pin.sym} 600 930 0 0 {name=l86 lab=vss}
C {capa.sym} 800 900 0 0 {name=CW5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 870 0 0 {name=l87 lab=tap5}
C {lab_pin.sym} 800 930 0 0 {name=l88 lab=vss}
C {capa.sym} 1000 900 0 0 {name=CW6 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1000 870 0 0 {name=l89 lab=tap6}
C {lab_pin.sym} 1000 930 0 0 {name=l90 lab=vss}
C {capa.sym} 1200 900 0 0 {name=CW7 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1200 870 0 0 {name=l91 lab=tap7}
C {lab_pin.sym} 1200 930 0 0 {name=l92 lab=vss}
C {capa.sym} 1400 900 0 0 {name=CW8 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1400 870 0 0 {name=l93 lab=tap8}
C {lab_pin.sym} 1400 930 0 0 {name=l94 lab=vss}
C {capa.sym} 1600 900 0 0 {name=CW9 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1600 870 0 0 {name=l95 lab=tap9}
C {lab_pin.sym} 1600 930 0 0 {name=l96 lab=vss}
C {capa.sym} 1800 900 0 0 {name=CW10 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1800 870 0 0 {name=l97 lab=tap10}
C {lab_pin.sym} 1800 930 0 0 {name=l98 lab=vss}
C {capa.sym} 2000 900 0 0 {name=CW11 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2000 870 0 0 {name=l99 lab=tap11}
C {lab_pin.sym} 2000 930 0 0 {name=l100 lab=vss}
C {capa.sym} 2200 900 0 0 {name=CW12 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2200 870 0 0 {name=l101 lab=tap12}
C {lab_pin.sym} 2200 930 0 0 {name=l102 lab=vss}
C {capa.sym} 0 1200 0 0 {name=CW13 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 0 1170 0 0 {name=l103 lab=tap13}
C {lab_pin.sym} 0 1230 0 0 {name=l104 lab=vss}
C {capa.sym} 200 1200 0 0 {name=CW14 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 200 1170 0 0 {name=l105 lab=tap14}
C {lab_pin.sym} 200 1230 0 0 {name=l106 lab=vss}
C {capa.sym} 400 1200 0 0 {name=CW15 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 400 1170 0 0 {name=l107 lab=tap15}
C {lab_pin.sym} 400 1230 0 0 {name=l108 lab=vss}
C {capa.sym} 600 1200 0 0 {name=CW16 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 600 1170 0 0 {name=l109 lab=tap16}
C {lab_pin.sym} 600 1230 0 0 {name=l110 lab=vss}
C {capa.sym} 800 1200 0 0 {name=CW17 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 800 1170 0 0 {name=l111 lab=tap17}
C {lab_pin.sym} 800 1230 0 0 {name=l112 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=CW18 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1000 1170 0 0 {name=l113 lab=tap18}
C {lab_pin.sym} 1000 1230 0 0 {name=l114 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=CW19 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1200 1170 0 0 {name=l115 lab=tap19}
C {lab_pin.sym} 1200 1230 0 0 {name=l116 lab=vss}
C {capa.sym} 1400 1200 0 0 {name=CW20 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1400 1170 0 0 {name=l117 lab=tap20}
C {lab_pin.sym} 1400 1230 0 0 {name=l118 lab=vss}
C {capa.sym} 1600 1200 0 0 {name=CW21 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1600 1170 0 0 {name=l119 lab=tap21}
C {lab_pin.sym} 1600 1230 0 0 {name=l120 lab=vss}
C {capa.sym} 1800 1200 0 0 {name=CW22 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1800 1170 0 0 {name=l121 lab=tap22}
C {lab_pin.sym} 1800 1230 0 0 {name=l122 lab=vss}
C {capa.sym} 2000 1200 0 0 {name=CW23 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 2000 1170 0 0 {name=l123 lab=tap23}
C {lab_pin.sym} 2000 1230 0 0 {name=l124 lab=vss}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vrefn}
C {opin.sym} -400 -60 0 0 {name=p3 lab=tap8}
C {opin.sym} -400 -40 0 0 {name=p4 lab=tap9}
C {opin.sym} -400 -20 0 0 {name=p5 lab=tap12}
C {opin.sym} -400 0 0 0 {name=p6 lab=tap15}
C {opin.sym} -400 20 0 0 {name=p7 lab=tap16}
C {iopin.sym} -400 40 0 0 {name=p8 lab=vss}
