v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POWER-DOWN} -640 -620 0 0 0.5 0.5 {}
T {BIAS} -40 -620 0 0 0.5 0.5 {}
T {INPUT QUAD} 1160 -620 0 0 0.5 0.5 {}
T {FOLDING SINKS} 2060 20 0 0 0.5 0.5 {}
T {LOAD AND CASCODES} 2060 -820 0 0 0.5 0.5 {}
T {LOOP FILTER} 2760 -220 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=PD}
C {iopin.sym} -400 -510 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -420 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -500 0 0 {name=MPDP
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -580 -470 0 1 {name=l1 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -620 -500 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} -580 -530 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -580 -500 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -340 0 0 {name=MPDN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -580 -370 0 1 {name=l5 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -620 -340 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} -580 -310 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -340 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -120 0 0 {name=MPBU
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -580 -90 0 1 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -620 -120 0 0 {name=l10 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -580 -150 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -580 -120 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 40 0 0 {name=MPCU
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -580 70 0 1 {name=l13 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -620 40 0 0 {name=l14 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -580 10 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -580 40 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 200 0 0 {name=MPXU
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} -580 230 0 1 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} -620 200 0 0 {name=l18 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -580 170 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -580 200 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 -120 0 0 {name=MNBD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -330 -150 0 1 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -370 -120 0 0 {name=l22 sig_type=std_logic lab=PD}
C {lab_pin.sym} -330 -90 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -330 -120 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 200 0 0 {name=MNTD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -330 170 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -370 200 0 0 {name=l30 sig_type=std_logic lab=PD}
C {lab_pin.sym} -330 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -330 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 360 0 0 {name=MNOD1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -330 330 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -370 360 0 0 {name=l34 sig_type=std_logic lab=PD}
C {lab_pin.sym} -330 390 0 1 {name=l35 sig_type=std_logic lab=NOD}
C {lab_pin.sym} -330 360 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {stacked, hot leakage offsets OUT} -300 400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 520 0 0 {name=MNOD2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} -330 490 0 1 {name=l37 sig_type=std_logic lab=NOD}
C {lab_pin.sym} -370 520 0 0 {name=l38 sig_type=std_logic lab=PD}
C {lab_pin.sym} -330 550 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -330 520 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPB
l=4u
w=8u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l41 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 -500 0 0 {name=l42 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -530 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -500 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {8 units of 48 nA} 50 -460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -500 0 0 {name=MPN
l=4u
w=5u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 270 -470 0 1 {name=l45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 230 -500 0 0 {name=l46 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 270 -530 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 270 -500 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {5 units, sink current} 300 -460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -500 0 0 {name=MPCP
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 770 -470 0 1 {name=l57 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 730 -500 0 0 {name=l58 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 770 -530 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 770 -500 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {sets load drains} 800 -460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -300 0 0 {name=MNCP
l=5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l61 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 730 -300 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 770 -270 0 1 {name=l63 sig_type=std_logic lab=NCP}
C {lab_pin.sym} 770 -300 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {sink density} 800 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -140 0 0 {name=MNCS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 770 -170 0 1 {name=l400 sig_type=std_logic lab=NCP}
C {lab_pin.sym} 730 -140 0 0 {name=l401 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 770 -110 0 1 {name=l402 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -140 0 1 {name=l403 sig_type=std_logic lab=VSS}
T {cuts the VCP leak in power-down} 800 -100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -300 0 0 {name=MBN1
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 270 -330 0 1 {name=l69 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 230 -300 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 -270 0 1 {name=l71 sig_type=std_logic lab=MBN_1}
C {lab_pin.sym} 270 -300 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {replica of the sinks} 300 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -140 0 0 {name=MBN2
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 270 -170 0 1 {name=l73 sig_type=std_logic lab=MBN_1}
C {lab_pin.sym} 230 -140 0 0 {name=l74 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 -110 0 1 {name=l75 sig_type=std_logic lab=MBN_2}
C {lab_pin.sym} 270 -140 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 20 0 0 {name=MBN3
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 270 -10 0 1 {name=l77 sig_type=std_logic lab=MBN_2}
C {lab_pin.sym} 230 20 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 50 0 1 {name=l79 sig_type=std_logic lab=MBN_3}
C {lab_pin.sym} 270 20 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 180 0 0 {name=MBN4
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 270 150 0 1 {name=l81 sig_type=std_logic lab=MBN_3}
C {lab_pin.sym} 230 180 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 210 0 1 {name=l83 sig_type=std_logic lab=MBN_4}
C {lab_pin.sym} 270 180 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 340 0 0 {name=MBN5
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 270 310 0 1 {name=l85 sig_type=std_logic lab=MBN_4}
C {lab_pin.sym} 230 340 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 370 0 1 {name=l87 sig_type=std_logic lab=MBN_5}
C {lab_pin.sym} 270 340 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MBN6
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 270 470 0 1 {name=l89 sig_type=std_logic lab=MBN_5}
C {lab_pin.sym} 230 500 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 270 530 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 500 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=MPT
l=4u
w=6u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l93 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1280 -500 0 0 {name=l94 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1320 -530 0 1 {name=l95 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 -500 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {6 units, gm about 3.9 uS} 1350 -460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MINA1
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l97 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1180 -300 0 0 {name=l98 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1220 -330 0 1 {name=l99 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 -300 0 1 {name=l100 sig_type=std_logic lab=TAIL}
T {row A1 B1 B2 A2, dummies at both ends} 1250 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -300 0 0 {name=MINB1
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1470 -270 0 1 {name=l101 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1430 -300 0 0 {name=l102 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1470 -330 0 1 {name=l103 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1470 -300 0 1 {name=l104 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -140 0 0 {name=MINB2
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l105 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1180 -140 0 0 {name=l106 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 -170 0 1 {name=l107 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 -140 0 1 {name=l108 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -140 0 0 {name=MINA2
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1470 -110 0 1 {name=l109 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1430 -140 0 0 {name=l110 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1470 -170 0 1 {name=l111 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1470 -140 0 1 {name=l112 sig_type=std_logic lab=TAIL}
T {200 um2 per unit} 1500 -100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MSA1
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l117 sig_type=std_logic lab=FA}
C {lab_pin.sym} 2080 100 0 0 {name=l118 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 130 0 1 {name=l119 sig_type=std_logic lab=MSA_1}
C {lab_pin.sym} 2120 100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {stack of six, 840 um2, low VDSAT} 2150 140 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MSA2
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l121 sig_type=std_logic lab=MSA_1}
C {lab_pin.sym} 2080 260 0 0 {name=l122 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 290 0 1 {name=l123 sig_type=std_logic lab=MSA_2}
C {lab_pin.sym} 2120 260 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 420 0 0 {name=MSA3
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 390 0 1 {name=l125 sig_type=std_logic lab=MSA_2}
C {lab_pin.sym} 2080 420 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 450 0 1 {name=l127 sig_type=std_logic lab=MSA_3}
C {lab_pin.sym} 2120 420 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 580 0 0 {name=MSA4
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 550 0 1 {name=l129 sig_type=std_logic lab=MSA_3}
C {lab_pin.sym} 2080 580 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 610 0 1 {name=l131 sig_type=std_logic lab=MSA_4}
C {lab_pin.sym} 2120 580 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 740 0 0 {name=MSA5
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 710 0 1 {name=l133 sig_type=std_logic lab=MSA_4}
C {lab_pin.sym} 2080 740 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 770 0 1 {name=l135 sig_type=std_logic lab=MSA_5}
C {lab_pin.sym} 2120 740 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MSA6
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l137 sig_type=std_logic lab=MSA_5}
C {lab_pin.sym} 2080 900 0 0 {name=l138 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 930 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 900 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MSB1
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l141 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2380 100 0 0 {name=l142 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 130 0 1 {name=l143 sig_type=std_logic lab=MSB_1}
C {lab_pin.sym} 2420 100 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=MSB2
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 230 0 1 {name=l145 sig_type=std_logic lab=MSB_1}
C {lab_pin.sym} 2380 260 0 0 {name=l146 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 290 0 1 {name=l147 sig_type=std_logic lab=MSB_2}
C {lab_pin.sym} 2420 260 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 420 0 0 {name=MSB3
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 390 0 1 {name=l149 sig_type=std_logic lab=MSB_2}
C {lab_pin.sym} 2380 420 0 0 {name=l150 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 450 0 1 {name=l151 sig_type=std_logic lab=MSB_3}
C {lab_pin.sym} 2420 420 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 580 0 0 {name=MSB4
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 550 0 1 {name=l153 sig_type=std_logic lab=MSB_3}
C {lab_pin.sym} 2380 580 0 0 {name=l154 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 610 0 1 {name=l155 sig_type=std_logic lab=MSB_4}
C {lab_pin.sym} 2420 580 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 740 0 0 {name=MSB5
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 710 0 1 {name=l157 sig_type=std_logic lab=MSB_4}
C {lab_pin.sym} 2380 740 0 0 {name=l158 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 770 0 1 {name=l159 sig_type=std_logic lab=MSB_5}
C {lab_pin.sym} 2420 740 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MSB6
l=5u
w=28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l161 sig_type=std_logic lab=MSB_5}
C {lab_pin.sym} 2380 900 0 0 {name=l162 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2420 930 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 900 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -700 0 0 {name=MLA
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 -670 0 1 {name=l165 sig_type=std_logic lab=LA}
C {lab_pin.sym} 2080 -700 0 0 {name=l166 sig_type=std_logic lab=X}
C {lab_pin.sym} 2120 -730 0 1 {name=l167 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 -700 0 1 {name=l168 sig_type=std_logic lab=VDDA}
T {long L for matching} 2150 -660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=MLB
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2420 -670 0 1 {name=l169 sig_type=std_logic lab=LB}
C {lab_pin.sym} 2380 -700 0 0 {name=l170 sig_type=std_logic lab=X}
C {lab_pin.sym} 2420 -730 0 1 {name=l171 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 -700 0 1 {name=l172 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -540 0 0 {name=MPCA
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 1 {name=l173 sig_type=std_logic lab=X}
C {lab_pin.sym} 2080 -540 0 0 {name=l174 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2120 -570 0 1 {name=l175 sig_type=std_logic lab=LA}
C {lab_pin.sym} 2120 -540 0 1 {name=l176 sig_type=std_logic lab=VDDA}
T {weak inversion} 2150 -500 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -540 0 0 {name=MPCB
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2420 -510 0 1 {name=l177 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2380 -540 0 0 {name=l178 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2420 -570 0 1 {name=l179 sig_type=std_logic lab=LB}
C {lab_pin.sym} 2420 -540 0 1 {name=l180 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MNCA
l=10u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l181 sig_type=std_logic lab=X}
C {lab_pin.sym} 2080 -100 0 0 {name=l182 sig_type=std_logic lab=GA}
C {lab_pin.sym} 2120 -70 0 1 {name=l183 sig_type=std_logic lab=FA}
C {lab_pin.sym} 2120 -100 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {gate driven by its booster} 2150 -60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MNCB
l=10u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l185 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2380 -100 0 0 {name=l186 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2420 -70 0 1 {name=l187 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2420 -100 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 -100 0 0 {name=CF
model=cap_cmim
w=58u
l=58u
m=2
spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 1 {name=l189 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2800 -70 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {about 10 pF, loop filter} 2840 -60 0 0 0.2 0.2 {layer=8}
T {CASCODE BOOSTERS} 3160 -820 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -700 0 0 {name=MRTA
l=4u
w=3u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3220 -730 0 1 {name=l300 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3180 -700 0 0 {name=l301 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3220 -670 0 1 {name=l302 sig_type=std_logic lab=RA}
C {lab_pin.sym} 3220 -700 0 1 {name=l303 sig_type=std_logic lab=VDDA}
T {3 units, booster tail} 3250 -660 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 -540 0 0 {name=MRDA
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3070 -570 0 1 {name=l304 sig_type=std_logic lab=RA}
C {lab_pin.sym} 3030 -540 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3070 -510 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3070 -540 0 1 {name=l307 sig_type=std_logic lab=VDDA}
T {reference at VSS} 3100 -500 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -540 0 0 {name=MRBA
l=2u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3320 -570 0 1 {name=l308 sig_type=std_logic lab=RA}
C {lab_pin.sym} 3280 -540 0 0 {name=l309 sig_type=std_logic lab=FA}
C {lab_pin.sym} 3320 -510 0 1 {name=l310 sig_type=std_logic lab=GA}
C {lab_pin.sym} 3320 -540 0 1 {name=l311 sig_type=std_logic lab=VDDA}
T {W/L ten times MRD, holds FA near 0.14 V} 3350 -500 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -340 0 0 {name=MRLA
l=5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3320 -370 0 1 {name=l312 sig_type=std_logic lab=GA}
C {lab_pin.sym} 3280 -340 0 0 {name=l313 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3320 -310 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 -340 0 1 {name=l315 sig_type=std_logic lab=VSS}
T {half the tail current} 3350 -300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -180 0 0 {name=MGDA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {holds GA low in power-down, as MGDB holds GB} 3350 -140 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 3320 -210 0 1 {name=l316 sig_type=std_logic lab=GA}
C {lab_pin.sym} 3280 -180 0 0 {name=l317 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3320 -150 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 -180 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -700 0 0 {name=MRTB
l=4u
w=3u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3770 -730 0 1 {name=l320 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3730 -700 0 0 {name=l321 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3770 -670 0 1 {name=l322 sig_type=std_logic lab=RB}
C {lab_pin.sym} 3770 -700 0 1 {name=l323 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -540 0 0 {name=MRDB
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3620 -570 0 1 {name=l324 sig_type=std_logic lab=RB}
C {lab_pin.sym} 3580 -540 0 0 {name=l325 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -510 0 1 {name=l326 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -540 0 1 {name=l327 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 -540 0 0 {name=MRBB
l=2u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3870 -570 0 1 {name=l328 sig_type=std_logic lab=RB}
C {lab_pin.sym} 3830 -540 0 0 {name=l329 sig_type=std_logic lab=FB}
C {lab_pin.sym} 3870 -510 0 1 {name=l330 sig_type=std_logic lab=GB}
C {lab_pin.sym} 3870 -540 0 1 {name=l331 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 -340 0 0 {name=MRLB
l=5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3870 -370 0 1 {name=l332 sig_type=std_logic lab=GB}
C {lab_pin.sym} 3830 -340 0 0 {name=l333 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3870 -310 0 1 {name=l334 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3870 -340 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 -180 0 0 {name=MGDB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3870 -210 0 1 {name=l336 sig_type=std_logic lab=GB}
C {lab_pin.sym} 3830 -180 0 0 {name=l337 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3870 -150 0 1 {name=l338 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3870 -180 0 1 {name=l339 sig_type=std_logic lab=VSS}
