v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POWER-DOWN} -40 -420 0 0 0.5 0.5 {}
T {BETA MULTIPLIER} 360 -420 0 0 0.5 0.5 {}
T {OUTPUT SINKS} 1010 -420 0 0 0.5 0.5 {}
T {START-UP} 1560 -420 0 0 0.5 0.5 {}
T {RESET DELAY} 2210 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=PD}
C {iopin.sym} -400 -510 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=IOTA}
C {opin.sym} -400 -450 0 0 {name=p5 lab=RST_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPDP
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -140 0 0 {name=MPDN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -20 -140 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -110 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -140 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPH
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l9 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -20 60 0 0 {name=l10 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 60 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {header, blocks leakage} 50 100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 220 0 0 {name=MNGP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 270 190 0 1 {name=l13 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 230 220 0 0 {name=l14 sig_type=std_logic lab=PD}
C {lab_pin.sym} 270 250 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 220 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {pulls VGP to VSS} 300 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNG
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=VGN}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {pulls VGN to VSS} 50 260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP1
l=8u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l21 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 380 -300 0 0 {name=l22 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 420 -330 0 1 {name=l23 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 420 -300 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -300 0 0 {name=MP2
l=8u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 670 -270 0 1 {name=l25 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 630 -300 0 0 {name=l26 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 670 -330 0 1 {name=l27 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 670 -300 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=MN1
l=8u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l29 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 380 -80 0 0 {name=l30 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 420 -50 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -80 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {2 units, weak inversion} 450 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -80 0 0 {name=MN2
l=8u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 670 -110 0 1 {name=l33 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 630 -80 0 0 {name=l34 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 670 -50 0 1 {name=l35 sig_type=std_logic lab=NR}
C {lab_pin.sym} 670 -80 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {16 units, K = 8} 700 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 670 120 0 0 {name=RB
w=0.5u
l=185u
model=rppd
body=VSS
spiceprefix=X
b=7
m=1}
C {lab_pin.sym} 670 90 0 1 {name=l37 sig_type=std_logic lab=NR}
C {lab_pin.sym} 670 150 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {about 100 nA, PTAT} 710 160 0 0 0.2 0.2 {layer=8}
C {capa.sym} 850 -300 0 0 {name=CW1
m=1
value=8f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 850 -330 0 1 {name=l39 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 850 -270 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {wire estimate} 890 -260 0 0 0.2 0.2 {layer=8}
C {capa.sym} 850 -80 0 0 {name=CW2
m=1
value=8f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 850 -110 0 1 {name=l41 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 850 -50 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {wire estimate} 890 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -80 0 0 {name=MNREF
l=8u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1070 -110 0 1 {name=l43 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1030 -80 0 0 {name=l44 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1070 -50 0 1 {name=l45 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1070 -80 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {4 units, 0.25 uA} 1100 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 120 0 0 {name=MNSR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1070 90 0 1 {name=l47 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1030 120 0 0 {name=l48 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1070 150 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 120 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {short L leaks least when hot} 1100 160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -80 0 0 {name=MNOTA
l=8u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -110 0 1 {name=l51 sig_type=std_logic lab=IOTA}
C {lab_pin.sym} 1280 -80 0 0 {name=l52 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1320 -50 0 1 {name=l53 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1320 -80 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {6 units, 0.37 uA, sets OTA slew} 1350 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MNSO
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l55 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1280 120 0 0 {name=l56 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1320 150 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 120 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MS3A
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l59 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1580 -300 0 0 {name=l60 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1620 -330 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 -300 0 1 {name=l62 sig_type=std_logic lab=VDDA}
T {weak pull-up} 1650 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -140 0 0 {name=MS3B
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1620 -110 0 1 {name=l63 sig_type=std_logic lab=A}
C {lab_pin.sym} 1580 -140 0 0 {name=l64 sig_type=std_logic lab=D}
C {lab_pin.sym} 1620 -170 0 1 {name=l65 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1620 -140 0 1 {name=l66 sig_type=std_logic lab=VDDA}
T {off once D is high} 1650 -100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 60 0 0 {name=MS2
l=8u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1870 30 0 1 {name=l67 sig_type=std_logic lab=A}
C {lab_pin.sym} 1830 60 0 0 {name=l68 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1870 90 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 60 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {4 units, outruns MS3} 1900 100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=MS4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l71 sig_type=std_logic lab=A}
C {lab_pin.sym} 1580 60 0 0 {name=l72 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1620 90 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 60 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -300 0 0 {name=MS1
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1870 -330 0 1 {name=l75 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1830 -300 0 0 {name=l76 sig_type=std_logic lab=A}
C {lab_pin.sym} 1870 -270 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 -300 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {kick} 1900 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -300 0 0 {name=MP3
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2270 -270 0 1 {name=l79 sig_type=std_logic lab=D}
C {lab_pin.sym} 2230 -300 0 0 {name=l80 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 2270 -330 0 1 {name=l81 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 2270 -300 0 1 {name=l82 sig_type=std_logic lab=VDDA}
T {quarter unit charges CD} 2300 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2270 -100 0 0 {name=CD
model=cap_cmim
w=22u
l=22u
m=1
spiceprefix=X}
C {lab_pin.sym} 2270 -130 0 1 {name=l83 sig_type=std_logic lab=D}
C {lab_pin.sym} 2270 -70 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {0.7 pF, sets the RST_N delay} 2310 -60 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 60 0 0 {name=MRD
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2270 30 0 1 {name=l85 sig_type=std_logic lab=D}
C {lab_pin.sym} 2230 60 0 0 {name=l86 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2270 90 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2270 60 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -300 0 0 {name=MI1P
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2570 -270 0 1 {name=l89 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2530 -300 0 0 {name=l90 sig_type=std_logic lab=D}
C {lab_pin.sym} 2570 -330 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2570 -300 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {long L, slow input} 2600 -260 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -140 0 0 {name=MI1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2570 -170 0 1 {name=l93 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2530 -140 0 0 {name=l94 sig_type=std_logic lab=D}
C {lab_pin.sym} 2570 -110 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2570 -140 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MI2P
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 1 {name=l97 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 2780 -300 0 0 {name=l98 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2820 -330 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2820 -300 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -140 0 0 {name=MI2N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2820 -170 0 1 {name=l101 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 2780 -140 0 0 {name=l102 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2820 -110 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -140 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 -300 0 0 {name=MDK
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3070 -270 0 1 {name=l200 sig_type=std_logic lab=D}
C {lab_pin.sym} 3030 -300 0 0 {name=l201 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3070 -330 0 1 {name=l202 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3070 -300 0 1 {name=l203 sig_type=std_logic lab=VDDA}
T {snaps D to the rail, weaker than MRD} 3100 -260 0 0 0.2 0.2 {layer=8}
