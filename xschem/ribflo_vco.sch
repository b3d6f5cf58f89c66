v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=VCTRL}
C {opin.sym} -400 -380 0 0 {name=p5 lab=CLK}
T {POWER-DOWN AND BIAS} -60 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPPDI
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=PDB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=PD}
T {PD inverter, always powered, L=0.3u for leakage} 110 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNPDI
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} 20 180 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l8 lab=PD}
T {short L leaks least} 110 130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPSUM
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=l12 lab=VBP}
T {sums offset and V-to-I current} 110 280 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MPBPU
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 480 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 20 420 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} -20 450 0 0 {name=l16 lab=PDB}
T {parks VBP at VDDA in power-down} 110 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNEN0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=RB0}
C {lab_pin.sym} 20 630 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l20 lab=PDB}
T {opens R0 in power-down} 110 580 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPEN0T
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 780 0 1 {name=l21 lab=RT0}
C {lab_pin.sym} 20 720 0 1 {name=l22 lab=VBP}
C {lab_pin.sym} 20 750 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} -20 750 0 0 {name=l24 lab=PD}
T {R0 floats in power-down and keeps its charge} 110 730 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPEN1
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=DV}
C {lab_pin.sym} 20 870 0 1 {name=l26 lab=VBP}
C {lab_pin.sym} 20 900 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} -20 900 0 0 {name=l28 lab=PD}
T {PMOS passes VBP at 1.1 V, L=0.3u for leakage} 110 880 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MPBN
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1080 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 20 1020 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 20 1050 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} -20 1050 0 0 {name=l32 lab=VBP}
T {copies the sum to the NMOS side} 110 1030 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNBN
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 1 {name=l33 lab=VBN}
C {lab_pin.sym} 20 1230 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l36 lab=VBN}
T {L=1u, same as ring sinks} 110 1180 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MNBNPD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1320 0 1 {name=l37 lab=VBN}
C {lab_pin.sym} 20 1380 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 20 1350 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -20 1350 0 0 {name=l40 lab=PD}
C {capa.sym} 0 1500 0 0 {name=CWBP
m=1
value=4f}
C {lab_pin.sym} 0 1470 0 1 {name=l41 lab=VBP}
C {lab_pin.sym} 0 1530 0 1 {name=l42 lab=VDDA}
T {wire estimate} 110 1480 0 0 0.25 0.25 {layer=8}
C {capa.sym} 0 1650 0 0 {name=CWBN
m=1
value=4f}
C {lab_pin.sym} 0 1620 0 1 {name=l43 lab=VBN}
C {lab_pin.sym} 0 1680 0 1 {name=l44 lab=VSS}
T {wire estimate} 110 1630 0 0 0.25 0.25 {layer=8}
T {OFFSET CURRENT} 440 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R00
w=0.5u
l=1150u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -30 0 1 {name=l45 lab=RT0}
C {lab_pin.sym} 500 30 0 1 {name=l46 lab=R0_1}
T {rppd, low TC and spread} 610 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 500 150 0 0 {name=R01
w=0.5u
l=1150u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 120 0 1 {name=l47 lab=R0_1}
C {lab_pin.sym} 500 180 0 1 {name=l48 lab=R0_2}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=R02
w=0.5u
l=1150u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 270 0 1 {name=l49 lab=R0_2}
C {lab_pin.sym} 500 330 0 1 {name=l50 lab=R0_3}
C {sg13g2_pr/rppd.sym} 500 450 0 0 {name=R03
w=0.5u
l=1150u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 420 0 1 {name=l51 lab=R0_3}
C {lab_pin.sym} 500 480 0 1 {name=l52 lab=R0_4}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=R04
w=0.5u
l=1150u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 570 0 1 {name=l53 lab=R0_4}
C {lab_pin.sym} 500 630 0 1 {name=l54 lab=R0_5}
C {sg13g2_pr/rppd.sym} 500 750 0 0 {name=R05
w=0.5u
l=1150u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 720 0 1 {name=l55 lab=R0_5}
C {lab_pin.sym} 500 780 0 1 {name=l56 lab=R0_6}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=R06
w=0.5u
l=1150u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 870 0 1 {name=l57 lab=R0_6}
C {lab_pin.sym} 500 930 0 1 {name=l58 lab=R0_7}
C {sg13g2_pr/rppd.sym} 500 1050 0 0 {name=R07
w=0.5u
l=1150u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 1020 0 1 {name=l59 lab=R0_7}
C {lab_pin.sym} 500 1080 0 1 {name=l60 lab=R0_8}
C {sg13g2_pr/rppd.sym} 500 1200 0 0 {name=R08
w=0.5u
l=1150u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 1170 0 1 {name=l61 lab=R0_8}
C {lab_pin.sym} 500 1230 0 1 {name=l62 lab=R0_9}
C {sg13g2_pr/rppd.sym} 500 1350 0 0 {name=R09
w=0.5u
l=1150u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 1320 0 1 {name=l63 lab=R0_9}
C {lab_pin.sym} 500 1380 0 1 {name=l64 lab=RB0}
T {V-TO-I} 840 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNV2I
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l65 lab=DV}
C {lab_pin.sym} 920 30 0 1 {name=l66 lab=RV}
C {lab_pin.sym} 920 0 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l68 lab=VCTRL}
T {weak inversion, low Vgs} 1010 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 900 150 0 0 {name=R10
w=0.5u
l=770u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 120 0 1 {name=l69 lab=RV}
C {lab_pin.sym} 900 180 0 1 {name=l70 lab=R1_1}
T {degeneration sets K_V/f} 1010 130 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R11
w=0.5u
l=770u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 270 0 1 {name=l71 lab=R1_1}
C {lab_pin.sym} 900 330 0 1 {name=l72 lab=R1_2}
C {sg13g2_pr/rppd.sym} 900 450 0 0 {name=R12
w=0.5u
l=770u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 420 0 1 {name=l73 lab=R1_2}
C {lab_pin.sym} 900 480 0 1 {name=l74 lab=VSS}
T {RING STAGE 1} 1240 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPS1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 30 0 1 {name=l75 lab=PS1}
C {lab_pin.sym} 1320 -30 0 1 {name=l76 lab=VDDA}
C {lab_pin.sym} 1320 0 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 1280 0 0 0 {name=l78 lab=VBP}
T {starving source} 1410 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=MPW1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 180 0 1 {name=l79 lab=N1}
C {lab_pin.sym} 1320 120 0 1 {name=l80 lab=PS1}
C {lab_pin.sym} 1320 150 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 1280 150 0 0 {name=l82 lab=N5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MNW1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 270 0 1 {name=l83 lab=N1}
C {lab_pin.sym} 1320 330 0 1 {name=l84 lab=NS1}
C {lab_pin.sym} 1320 300 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1280 300 0 0 {name=l86 lab=N5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 450 0 0 {name=MNS1
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 420 0 1 {name=l87 lab=NS1}
C {lab_pin.sym} 1320 480 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1320 450 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1280 450 0 0 {name=l90 lab=VBN}
T {starving sink} 1410 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=CR1
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l91 lab=N1}
C {lab_pin.sym} 1300 630 0 1 {name=l92 lab=VSS}
T {sets the stage delay} 1410 580 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 750 0 0 {name=MNG1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 720 0 1 {name=l93 lab=N1}
C {lab_pin.sym} 1320 780 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1320 750 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1280 750 0 0 {name=l96 lab=PD}
T {gates stage 1, N1 low in power-down} 1410 730 0 0 0.25 0.25 {layer=8}
T {RING STAGE 2} 1640 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPS2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 30 0 1 {name=l97 lab=PS2}
C {lab_pin.sym} 1720 -30 0 1 {name=l98 lab=VDDA}
C {lab_pin.sym} 1720 0 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 1680 0 0 0 {name=l100 lab=VBP}
T {starving source} 1810 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 150 0 0 {name=MPW2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 180 0 1 {name=l101 lab=N2}
C {lab_pin.sym} 1720 120 0 1 {name=l102 lab=PS2}
C {lab_pin.sym} 1720 150 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 1680 150 0 0 {name=l104 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MNW2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 270 0 1 {name=l105 lab=N2}
C {lab_pin.sym} 1720 330 0 1 {name=l106 lab=NS2}
C {lab_pin.sym} 1720 300 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1680 300 0 0 {name=l108 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 450 0 0 {name=MNS2
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 420 0 1 {name=l109 lab=NS2}
C {lab_pin.sym} 1720 480 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1720 450 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1680 450 0 0 {name=l112 lab=VBN}
T {starving sink} 1810 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1700 600 0 0 {name=CR2
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l113 lab=N2}
C {lab_pin.sym} 1700 630 0 1 {name=l114 lab=VSS}
T {sets the stage delay} 1810 580 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 750 0 0 {name=MPK2
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 780 0 1 {name=l115 lab=N2}
C {lab_pin.sym} 1720 720 0 1 {name=l116 lab=VDDA}
C {lab_pin.sym} 1720 750 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 1680 750 0 0 {name=l118 lab=PDB}
T {holds node high in power-down} 1810 730 0 0 0.25 0.25 {layer=8}
T {RING STAGE 3} 2040 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPS3
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 30 0 1 {name=l119 lab=PS3}
C {lab_pin.sym} 2120 -30 0 1 {name=l120 lab=VDDA}
C {lab_pin.sym} 2120 0 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 2080 0 0 0 {name=l122 lab=VBP}
T {starving source} 2210 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 150 0 0 {name=MPW3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 180 0 1 {name=l123 lab=N3}
C {lab_pin.sym} 2120 120 0 1 {name=l124 lab=PS3}
C {lab_pin.sym} 2120 150 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 2080 150 0 0 {name=l126 lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNW3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 270 0 1 {name=l127 lab=N3}
C {lab_pin.sym} 2120 330 0 1 {name=l128 lab=NS3}
C {lab_pin.sym} 2120 300 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2080 300 0 0 {name=l130 lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 450 0 0 {name=MNS3
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 420 0 1 {name=l131 lab=NS3}
C {lab_pin.sym} 2120 480 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 2120 450 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2080 450 0 0 {name=l134 lab=VBN}
T {starving sink} 2210 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=CR3
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l135 lab=N3}
C {lab_pin.sym} 2100 630 0 1 {name=l136 lab=VSS}
T {sets the stage delay} 2210 580 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 750 0 0 {name=MNK3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 720 0 1 {name=l137 lab=N3}
C {lab_pin.sym} 2120 780 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 2120 750 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2080 750 0 0 {name=l140 lab=PD}
T {holds node low in power-down} 2210 730 0 0 0.25 0.25 {layer=8}
T {RING STAGE 4} 2440 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MPS4
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 30 0 1 {name=l141 lab=PS4}
C {lab_pin.sym} 2520 -30 0 1 {name=l142 lab=VDDA}
C {lab_pin.sym} 2520 0 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 2480 0 0 0 {name=l144 lab=VBP}
T {starving source} 2610 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 150 0 0 {name=MPW4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 180 0 1 {name=l145 lab=N4}
C {lab_pin.sym} 2520 120 0 1 {name=l146 lab=PS4}
C {lab_pin.sym} 2520 150 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 2480 150 0 0 {name=l148 lab=N3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=MNW4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 270 0 1 {name=l149 lab=N4}
C {lab_pin.sym} 2520 330 0 1 {name=l150 lab=NS4}
C {lab_pin.sym} 2520 300 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2480 300 0 0 {name=l152 lab=N3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 450 0 0 {name=MNS4
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 420 0 1 {name=l153 lab=NS4}
C {lab_pin.sym} 2520 480 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 2520 450 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2480 450 0 0 {name=l156 lab=VBN}
T {starving sink} 2610 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2500 600 0 0 {name=CR4
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 2500 570 0 1 {name=l157 lab=N4}
C {lab_pin.sym} 2500 630 0 1 {name=l158 lab=VSS}
T {sets the stage delay} 2610 580 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 750 0 0 {name=MPK4
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 780 0 1 {name=l159 lab=N4}
C {lab_pin.sym} 2520 720 0 1 {name=l160 lab=VDDA}
C {lab_pin.sym} 2520 750 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 2480 750 0 0 {name=l162 lab=PDB}
T {holds node high in power-down} 2610 730 0 0 0.25 0.25 {layer=8}
T {RING STAGE 5} 2840 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=MPS5
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 30 0 1 {name=l163 lab=PS5}
C {lab_pin.sym} 2920 -30 0 1 {name=l164 lab=VDDA}
C {lab_pin.sym} 2920 0 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 2880 0 0 0 {name=l166 lab=VBP}
T {starving source} 3010 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 150 0 0 {name=MPW5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 180 0 1 {name=l167 lab=N5}
C {lab_pin.sym} 2920 120 0 1 {name=l168 lab=PS5}
C {lab_pin.sym} 2920 150 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} 2880 150 0 0 {name=l170 lab=N4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 300 0 0 {name=MNW5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 270 0 1 {name=l171 lab=N5}
C {lab_pin.sym} 2920 330 0 1 {name=l172 lab=NS5}
C {lab_pin.sym} 2920 300 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 2880 300 0 0 {name=l174 lab=N4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 450 0 0 {name=MNS5
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 420 0 1 {name=l175 lab=NS5}
C {lab_pin.sym} 2920 480 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 2920 450 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 2880 450 0 0 {name=l178 lab=VBN}
T {starving sink} 3010 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2900 600 0 0 {name=CR5
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 2900 570 0 1 {name=l179 lab=N5}
C {lab_pin.sym} 2900 630 0 1 {name=l180 lab=VSS}
T {sets the stage delay} 3010 580 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 750 0 0 {name=MNK5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 720 0 1 {name=l181 lab=N5}
C {lab_pin.sym} 2920 780 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 2920 750 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2880 750 0 0 {name=l184 lab=PD}
T {holds node low in power-down} 3010 730 0 0 0.25 0.25 {layer=8}
T {RESTORING STAGE} 3340 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MPRS
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3420 30 0 1 {name=l185 lab=RP}
C {lab_pin.sym} 3420 -30 0 1 {name=l186 lab=VDDA}
C {lab_pin.sym} 3420 0 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 3380 0 0 0 {name=l188 lab=VBP}
T {starved, limits crowbar current} 3510 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 150 0 0 {name=MPRW
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3420 180 0 1 {name=l189 lab=SQ}
C {lab_pin.sym} 3420 120 0 1 {name=l190 lab=RP}
C {lab_pin.sym} 3420 150 0 1 {name=l191 lab=VDDA}
C {lab_pin.sym} 3380 150 0 0 {name=l192 lab=N5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=MNRW
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 270 0 1 {name=l193 lab=SQ}
C {lab_pin.sym} 3420 330 0 1 {name=l194 lab=RN}
C {lab_pin.sym} 3420 300 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 3380 300 0 0 {name=l196 lab=N5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 450 0 0 {name=MNRS
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 420 0 1 {name=l197 lab=RN}
C {lab_pin.sym} 3420 480 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 3420 450 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 3380 450 0 0 {name=l200 lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 600 0 0 {name=MNRPD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 570 0 1 {name=l201 lab=SQ}
C {lab_pin.sym} 3420 630 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 3420 600 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 3380 600 0 0 {name=l204 lab=PD}
T {gated by PD} 3510 580 0 0 0.25 0.25 {layer=8}
T {OUTPUT DRIVER} 3740 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MPH
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3820 30 0 1 {name=l205 lab=VDDL}
C {lab_pin.sym} 3820 -30 0 1 {name=l206 lab=VDDA}
C {lab_pin.sym} 3820 0 0 1 {name=l207 lab=VDDA}
C {lab_pin.sym} 3780 0 0 0 {name=l208 lab=PD}
T {header, L=0.3u for low leakage} 3910 -20 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 150 0 0 {name=MPI1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3820 180 0 1 {name=l209 lab=SQB}
C {lab_pin.sym} 3820 120 0 1 {name=l210 lab=VDDL}
C {lab_pin.sym} 3820 150 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} 3780 150 0 0 {name=l212 lab=SQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 300 0 0 {name=MNI1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 270 0 1 {name=l213 lab=SQB}
C {lab_pin.sym} 3820 330 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 3820 300 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 3780 300 0 0 {name=l216 lab=SQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 450 0 0 {name=MPI2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3820 480 0 1 {name=l217 lab=CLK}
C {lab_pin.sym} 3820 420 0 1 {name=l218 lab=VDDL}
C {lab_pin.sym} 3820 450 0 1 {name=l219 lab=VDDA}
C {lab_pin.sym} 3780 450 0 0 {name=l220 lab=SQB}
T {drives phases and output gate} 3910 430 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 600 0 0 {name=MNI2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 570 0 1 {name=l221 lab=CLK}
C {lab_pin.sym} 3820 630 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 3820 600 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 3780 600 0 0 {name=l224 lab=SQB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 750 0 0 {name=MNCPD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 720 0 1 {name=l225 lab=CLK}
C {lab_pin.sym} 3820 780 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 3820 750 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 3780 750 0 0 {name=l228 lab=PD}
T {CLK low in power-down} 3910 730 0 0 0.25 0.25 {layer=8}
