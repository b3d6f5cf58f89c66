v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=READY}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=RST_N}
C {opin.sym} -400 -350 0 0 {name=p6 lab=CLK_OUT}
T {RESET AND HEADER} -60 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPR
l=0.2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=RST}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=RST_N}
T {always powered} 110 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=RST}
C {lab_pin.sym} 20 180 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l8 lab=RST_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPH
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=VDDL}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=RST}
T {header, off while RST_N is low} 110 280 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 450 0 0 {name=CDEC
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 420 0 1 {name=l13 lab=VDDL}
C {lab_pin.sym} 0 480 0 1 {name=l14 lab=VSS}
T {local supply for the 50 fF edges} 110 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPCI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=CLKN}
C {lab_pin.sym} 20 570 0 1 {name=l16 lab=VDDL}
C {lab_pin.sym} 20 600 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=CLK}
T {local CLK complement} 110 580 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNCI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 720 0 1 {name=l19 lab=CLKN}
C {lab_pin.sym} 20 780 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -20 750 0 0 {name=l22 lab=CLK}
T {LATCH, OPEN WHILE CLK IS LOW} 440 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPRB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=RB}
C {lab_pin.sym} 520 -30 0 1 {name=l24 lab=VDDL}
C {lab_pin.sym} 520 0 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=READY}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=MNRB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 120 0 1 {name=l27 lab=RB}
C {lab_pin.sym} 520 180 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 480 150 0 0 {name=l30 lab=READY}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MPL1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=LP1}
C {lab_pin.sym} 520 270 0 1 {name=l32 lab=VDDL}
C {lab_pin.sym} 520 300 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 480 300 0 0 {name=l34 lab=RB}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 450 0 0 {name=MPL2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 480 0 1 {name=l35 lab=Q}
C {lab_pin.sym} 520 420 0 1 {name=l36 lab=LP1}
C {lab_pin.sym} 520 450 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 480 450 0 0 {name=l38 lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MNL2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 570 0 1 {name=l39 lab=Q}
C {lab_pin.sym} 520 630 0 1 {name=l40 lab=LN1}
C {lab_pin.sym} 520 600 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 480 600 0 0 {name=l42 lab=CLKN}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=MNL1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 720 0 1 {name=l43 lab=LN1}
C {lab_pin.sym} 520 780 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 520 750 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 480 750 0 0 {name=l46 lab=RB}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MNQR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 870 0 1 {name=l47 lab=Q}
C {lab_pin.sym} 520 930 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 520 900 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 480 900 0 0 {name=l50 lab=RST}
T {clears Q, also while the header is off} 610 880 0 0 0.25 0.25 {layer=8}
T {KEEPER WITH CLEAR} 940 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=l51 lab=QB}
C {lab_pin.sym} 1020 -30 0 1 {name=l52 lab=VDDL}
C {lab_pin.sym} 1020 0 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=Q}
T {QB = NAND(Q, RST_N)} 1110 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 180 0 1 {name=l55 lab=QB}
C {lab_pin.sym} 1020 120 0 1 {name=l56 lab=VDDL}
C {lab_pin.sym} 1020 150 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 980 150 0 0 {name=l58 lab=RST_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 1 {name=l59 lab=QB}
C {lab_pin.sym} 1020 330 0 1 {name=l60 lab=KN}
C {lab_pin.sym} 1020 300 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l62 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MNK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 420 0 1 {name=l63 lab=KN}
C {lab_pin.sym} 1020 480 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1020 450 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 980 450 0 0 {name=l66 lab=RST_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPF1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 1 {name=l67 lab=FP1}
C {lab_pin.sym} 1020 570 0 1 {name=l68 lab=VDDL}
C {lab_pin.sym} 1020 600 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 980 600 0 0 {name=l70 lab=QB}
T {feedback, on while CLK is high} 1110 580 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=MPF2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 780 0 1 {name=l71 lab=Q}
C {lab_pin.sym} 1020 720 0 1 {name=l72 lab=FP1}
C {lab_pin.sym} 1020 750 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 980 750 0 0 {name=l74 lab=CLKN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MNF2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 870 0 1 {name=l75 lab=Q}
C {lab_pin.sym} 1020 930 0 1 {name=l76 lab=FN1}
C {lab_pin.sym} 1020 900 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 980 900 0 0 {name=l78 lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1050 0 0 {name=MNF1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1020 0 1 {name=l79 lab=FN1}
C {lab_pin.sym} 1020 1080 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1020 1050 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 980 1050 0 0 {name=l82 lab=QB}
T {GATE AND DRIVER} 1440 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 1 {name=l83 lab=G}
C {lab_pin.sym} 1520 -30 0 1 {name=l84 lab=VDDL}
C {lab_pin.sym} 1520 0 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=l86 lab=Q}
T {G = NAND(Q, CLK)} 1610 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 150 0 0 {name=MPA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 180 0 1 {name=l87 lab=G}
C {lab_pin.sym} 1520 120 0 1 {name=l88 lab=VDDL}
C {lab_pin.sym} 1520 150 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1480 150 0 0 {name=l90 lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 270 0 1 {name=l91 lab=G}
C {lab_pin.sym} 1520 330 0 1 {name=l92 lab=GN}
C {lab_pin.sym} 1520 300 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1480 300 0 0 {name=l94 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=MNA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 420 0 1 {name=l95 lab=GN}
C {lab_pin.sym} 1520 480 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1520 450 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1480 450 0 0 {name=l98 lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPD1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 630 0 1 {name=l99 lab=D1}
C {lab_pin.sym} 1520 570 0 1 {name=l100 lab=VDDL}
C {lab_pin.sym} 1520 600 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 1480 600 0 0 {name=l102 lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=MND1
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 720 0 1 {name=l103 lab=D1}
C {lab_pin.sym} 1520 780 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1480 750 0 0 {name=l106 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MPD2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 930 0 1 {name=l107 lab=D2}
C {lab_pin.sym} 1520 870 0 1 {name=l108 lab=VDDL}
C {lab_pin.sym} 1520 900 0 1 {name=l109 lab=VDDA}
C {lab_pin.sym} 1480 900 0 0 {name=l110 lab=D1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1050 0 0 {name=MND2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1020 0 1 {name=l111 lab=D2}
C {lab_pin.sym} 1520 1080 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1520 1050 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1480 1050 0 0 {name=l114 lab=D1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPD3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1230 0 1 {name=l115 lab=CLK_OUT}
C {lab_pin.sym} 1520 1170 0 1 {name=l116 lab=VDDL}
C {lab_pin.sym} 1520 1200 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 1480 1200 0 0 {name=l118 lab=D2}
T {50 fF load} 1610 1180 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1350 0 0 {name=MND3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1320 0 1 {name=l119 lab=CLK_OUT}
C {lab_pin.sym} 1520 1380 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 1520 1350 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1480 1350 0 0 {name=l122 lab=D2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MNOPD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1470 0 1 {name=l123 lab=CLK_OUT}
C {lab_pin.sym} 1520 1530 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1480 1500 0 0 {name=l126 lab=RST}
T {clears CLK_OUT at once} 1610 1480 0 0 0.25 0.25 {layer=8}
