v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 -470 0 0 {name=p4 lab=CLK}
C {opin.sym} -400 -440 0 0 {name=p5 lab=PH1}
C {opin.sym} -400 -410 0 0 {name=p6 lab=PH1B}
C {opin.sym} -400 -380 0 0 {name=p7 lab=PH2}
C {opin.sym} -400 -350 0 0 {name=p8 lab=PH2B}
T {HEADER AND INPUT} -60 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPH
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=PD}
T {header, L=0.3u for low leakage} 110 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MPI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 180 0 1 {name=l5 lab=CLKB}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=VDDL}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} -20 150 0 0 {name=l8 lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=CLKB}
C {lab_pin.sym} 20 330 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=CLK}
C {sg13g2_pr/cap_cmim.sym} 0 450 0 0 {name=CDEC
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 420 0 1 {name=l13 lab=VDDL}
C {lab_pin.sym} 0 480 0 1 {name=l14 lab=VSS}
T {local supply for the output edges} 110 430 0 0 0.25 0.25 {layer=8}
T {PHASE 1} 440 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPN1A
l=1.2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=AM1}
C {lab_pin.sym} 520 -30 0 1 {name=l16 lab=VDDL}
C {lab_pin.sym} 520 0 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=CLKB}
T {NOR rise sets the gap} 610 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=MPN1B
l=1.2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 180 0 1 {name=l19 lab=A1}
C {lab_pin.sym} 520 120 0 1 {name=l20 lab=AM1}
C {lab_pin.sym} 520 150 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 480 150 0 0 {name=l22 lab=PH2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNN1A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 270 0 1 {name=l23 lab=A1}
C {lab_pin.sym} 520 330 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 480 300 0 0 {name=l26 lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=MNN1B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 420 0 1 {name=l27 lab=A1}
C {lab_pin.sym} 520 480 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 520 450 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 480 450 0 0 {name=l30 lab=PH2}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MPB1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 630 0 1 {name=l31 lab=PH1B}
C {lab_pin.sym} 520 570 0 1 {name=l32 lab=VDDL}
C {lab_pin.sym} 520 600 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 480 600 0 0 {name=l34 lab=A1}
T {drives PH1B and the last inverter} 610 580 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=MNB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 720 0 1 {name=l35 lab=PH1B}
C {lab_pin.sym} 520 780 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 520 750 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 480 750 0 0 {name=l38 lab=A1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MPD1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 930 0 1 {name=l39 lab=PH1}
C {lab_pin.sym} 520 870 0 1 {name=l40 lab=VDDL}
C {lab_pin.sym} 520 900 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 480 900 0 0 {name=l42 lab=PH1B}
T {30 fF of switch gates} 610 880 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1050 0 0 {name=MND1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1020 0 1 {name=l43 lab=PH1}
C {lab_pin.sym} 520 1080 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 520 1050 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 480 1050 0 0 {name=l46 lab=PH1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MNP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1170 0 1 {name=l47 lab=PH1}
C {lab_pin.sym} 520 1230 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 520 1200 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 480 1200 0 0 {name=l50 lab=PD}
T {low in power-down} 610 1180 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1350 0 0 {name=MNQ1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1320 0 1 {name=l51 lab=PH1B}
C {lab_pin.sym} 520 1380 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 520 1350 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 480 1350 0 0 {name=l54 lab=PD}
T {PHASE 2} 940 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPN2A
l=1.2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=l55 lab=AM2}
C {lab_pin.sym} 1020 -30 0 1 {name=l56 lab=VDDL}
C {lab_pin.sym} 1020 0 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 980 0 0 0 {name=l58 lab=CLK}
T {NOR rise sets the gap} 1110 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPN2B
l=1.2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 180 0 1 {name=l59 lab=A2}
C {lab_pin.sym} 1020 120 0 1 {name=l60 lab=AM2}
C {lab_pin.sym} 1020 150 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 980 150 0 0 {name=l62 lab=PH1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNN2A
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 1 {name=l63 lab=A2}
C {lab_pin.sym} 1020 330 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l66 lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=MNN2B
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 420 0 1 {name=l67 lab=A2}
C {lab_pin.sym} 1020 480 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1020 450 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 980 450 0 0 {name=l70 lab=PH1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPB2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 1 {name=l71 lab=PH2B}
C {lab_pin.sym} 1020 570 0 1 {name=l72 lab=VDDL}
C {lab_pin.sym} 1020 600 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 980 600 0 0 {name=l74 lab=A2}
T {drives PH2B and the last inverter} 1110 580 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=MNB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 720 0 1 {name=l75 lab=PH2B}
C {lab_pin.sym} 1020 780 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1020 750 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 980 750 0 0 {name=l78 lab=A2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MPD2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 930 0 1 {name=l79 lab=PH2}
C {lab_pin.sym} 1020 870 0 1 {name=l80 lab=VDDL}
C {lab_pin.sym} 1020 900 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 980 900 0 0 {name=l82 lab=PH2B}
T {30 fF of switch gates} 1110 880 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1050 0 0 {name=MND2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1020 0 1 {name=l83 lab=PH2}
C {lab_pin.sym} 1020 1080 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1020 1050 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 980 1050 0 0 {name=l86 lab=PH2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1170 0 1 {name=l87 lab=PH2}
C {lab_pin.sym} 1020 1230 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l90 lab=PD}
T {low in power-down} 1110 1180 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1350 0 0 {name=MNQ2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1320 0 1 {name=l91 lab=PH2B}
C {lab_pin.sym} 1020 1380 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1020 1350 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 980 1350 0 0 {name=l94 lab=PD}
