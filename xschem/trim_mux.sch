v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -500 0 0 {name=p1 lab=vinp}
C {ipin.sym} -700 -460 0 0 {name=p2 lab=vinn}
C {ipin.sym} -700 -420 0 0 {name=p3 lab=tapp}
C {ipin.sym} -700 -380 0 0 {name=p4 lab=tapn}
C {ipin.sym} -700 -340 0 0 {name=p5 lab=trim_en}
C {ipin.sym} -700 -300 0 0 {name=p6 lab=clk}
C {opin.sym} -700 -260 0 0 {name=p7 lab=inp}
C {opin.sym} -700 -220 0 0 {name=p8 lab=inn}
C {opin.sym} -700 -180 0 0 {name=p9 lab=refp}
C {opin.sym} -700 -140 0 0 {name=p10 lab=refn}
C {iopin.sym} -700 -100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p12 lab=vss}
T {mode select} 0 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -510 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -540 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -510 0 0 {name=l2 lab=trim_en}
C {lab_pin.sym} 20 -480 0 0 {name=l3 lab=normal}
C {lab_pin.sym} 20 -510 0 0 {name=l4 lab=vdd}
T {small, the select is static} 110 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -410 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -440 0 0 {name=l5 lab=normal}
C {lab_pin.sym} -20 -410 0 0 {name=l6 lab=trim_en}
C {lab_pin.sym} 20 -380 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -410 0 0 {name=l8 lab=vss}
T {as m1} 110 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -310 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -340 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -310 0 0 {name=l10 lab=normal}
C {lab_pin.sym} 20 -280 0 0 {name=l11 lab=trim}
C {lab_pin.sym} 20 -310 0 0 {name=l12 lab=vdd}
T {local copy keeps switch charge off trim_en} 110 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -210 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -240 0 0 {name=l13 lab=trim}
C {lab_pin.sym} -20 -210 0 0 {name=l14 lab=normal}
C {lab_pin.sym} 20 -180 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 -210 0 0 {name=l16 lab=vss}
T {as m2} 110 -220 0 0 0.2 0.2 {}
T {gate boost} 0 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -20 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 20 10 0 0 {name=l19 lab=phase}
C {lab_pin.sym} 20 -20 0 0 {name=l20 lab=vdd}
T {one small gate of load on the slice clock} 110 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l21 lab=phase}
C {lab_pin.sym} -20 80 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 20 110 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 80 0 0 {name=l24 lab=vss}
T {as m5} 110 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 180 0 0 {name=l26 lab=phase}
C {lab_pin.sym} 20 210 0 0 {name=l27 lab=plate}
C {lab_pin.sym} 20 180 0 0 {name=l28 lab=vdd}
T {drives c1, edge well inside the half cycle} 110 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l29 lab=plate}
C {lab_pin.sym} -20 280 0 0 {name=l30 lab=phase}
C {lab_pin.sym} 20 310 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l32 lab=vss}
T {as m7} 110 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 380 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 410 0 0 {name=l35 lab=transfer}
C {lab_pin.sym} 20 380 0 0 {name=l36 lab=vdd}
T {nand of clk and plate: m14 opens only while the plate is up} 110 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l38 lab=plate}
C {lab_pin.sym} 20 510 0 0 {name=l39 lab=transfer}
C {lab_pin.sym} 20 480 0 0 {name=l40 lab=vdd}
T {as m9} 110 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l41 lab=transfer}
C {lab_pin.sym} -20 580 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 20 610 0 0 {name=l43 lab=stack}
C {lab_pin.sym} 20 580 0 0 {name=l44 lab=vss}
T {as m9} 110 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l45 lab=stack}
C {lab_pin.sym} -20 680 0 0 {name=l46 lab=plate}
C {lab_pin.sym} 20 710 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 680 0 0 {name=l48 lab=vss}
T {as m9} 110 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=plate}
C {lab_pin.sym} 20 810 0 0 {name=l51 lab=lift}
C {lab_pin.sym} 20 780 0 0 {name=l52 lab=lift}
T {recharges lift to vdd, well on lift as it rises above vdd} 110 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l53 lab=lift}
C {lab_pin.sym} -20 880 0 0 {name=l54 lab=transfer}
C {lab_pin.sym} 20 910 0 0 {name=l55 lab=boost}
C {lab_pin.sym} 20 880 0 0 {name=l56 lab=boost}
T {passes the lifted level to boost, well on boost} 110 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 980 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 950 0 0 {name=l57 lab=plate}
C {lab_pin.sym} 0 1010 0 0 {name=l58 lab=lift}
T {24 fF lift capacitor} 60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1080 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1050 0 0 {name=l59 lab=lift}
C {lab_pin.sym} 0 1110 0 0 {name=l60 lab=vss}
T {96 fF sets the lift near 0.19 vdd, under 1.6 V at 1.32 V} 60 1070 0 0 0.2 0.2 {}
T {level shift onto boost} 0 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1270 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1240 0 0 {name=l61 lab=boost}
C {lab_pin.sym} -20 1270 0 0 {name=l62 lab=gate_trim}
C {lab_pin.sym} 20 1300 0 0 {name=l63 lab=gate_normal}
C {lab_pin.sym} 20 1270 0 0 {name=l64 lab=boost}
T {weak, the nmos side must win at 1.08 V} 110 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1370 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1340 0 0 {name=l65 lab=boost}
C {lab_pin.sym} -20 1370 0 0 {name=l66 lab=gate_normal}
C {lab_pin.sym} 20 1400 0 0 {name=l67 lab=gate_trim}
C {lab_pin.sym} 20 1370 0 0 {name=l68 lab=boost}
T {as m15} 110 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l69 lab=gate_normal}
C {lab_pin.sym} 1080 -600 0 0 {name=l70 lab=trim}
C {lab_pin.sym} 1120 -570 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1120 -600 0 0 {name=l72 lab=vss}
T {pulls gate_normal low in trim mode} 1210 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l73 lab=gate_trim}
C {lab_pin.sym} 1080 -500 0 0 {name=l74 lab=normal}
C {lab_pin.sym} 1120 -470 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1120 -500 0 0 {name=l76 lab=vss}
T {as m17} 1210 -510 0 0 0.2 0.2 {}
T {signal path} 1100 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -310 0 0 {name=M19 l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -340 0 0 {name=l77 lab=inp}
C {lab_pin.sym} 1080 -310 0 0 {name=l78 lab=gate_normal}
C {lab_pin.sym} 1120 -280 0 0 {name=l79 lab=vinp}
C {lab_pin.sym} 1120 -310 0 0 {name=l80 lab=vss}
T {l=0.35u has the lowest threshold at 0.62 to 0.78 V with a boosted gate} 1210 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -210 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -240 0 0 {name=l81 lab=vinp}
C {lab_pin.sym} 1080 -210 0 0 {name=l82 lab=trim}
C {lab_pin.sym} 1120 -180 0 0 {name=l83 lab=inp}
C {lab_pin.sym} 1120 -210 0 0 {name=l84 lab=vinp}
T {well on the line, carries the top of the range} 1210 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -110 0 0 {name=M21 l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -140 0 0 {name=l85 lab=inn}
C {lab_pin.sym} 1080 -110 0 0 {name=l86 lab=gate_normal}
C {lab_pin.sym} 1120 -80 0 0 {name=l87 lab=vinn}
C {lab_pin.sym} 1120 -110 0 0 {name=l88 lab=vss}
T {same as m19} 1210 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -10 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -40 0 0 {name=l89 lab=vinn}
C {lab_pin.sym} 1080 -10 0 0 {name=l90 lab=trim}
C {lab_pin.sym} 1120 20 0 0 {name=l91 lab=inn}
C {lab_pin.sym} 1120 -10 0 0 {name=l92 lab=vinn}
T {same as m20} 1210 -20 0 0 0.2 0.2 {}
T {trim path} 1100 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 180 0 0 {name=M23 l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 150 0 0 {name=l93 lab=inp}
C {lab_pin.sym} 1080 180 0 0 {name=l94 lab=gate_trim}
C {lab_pin.sym} 1120 210 0 0 {name=l95 lab=tapp}
C {lab_pin.sym} 1120 180 0 0 {name=l96 lab=vss}
T {as m19, so the kick recovers as in normal mode} 1210 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 280 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 250 0 0 {name=l97 lab=tapp}
C {lab_pin.sym} 1080 280 0 0 {name=l98 lab=normal}
C {lab_pin.sym} 1120 310 0 0 {name=l99 lab=inp}
C {lab_pin.sym} 1120 280 0 0 {name=l100 lab=tapp}
T {as m20, well on the tap} 1210 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 380 0 0 {name=M25 l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 350 0 0 {name=l101 lab=inn}
C {lab_pin.sym} 1080 380 0 0 {name=l102 lab=gate_trim}
C {lab_pin.sym} 1120 410 0 0 {name=l103 lab=tapn}
C {lab_pin.sym} 1120 380 0 0 {name=l104 lab=vss}
T {same as m23} 1210 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 480 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 450 0 0 {name=l105 lab=tapn}
C {lab_pin.sym} 1080 480 0 0 {name=l106 lab=normal}
C {lab_pin.sym} 1120 510 0 0 {name=l107 lab=inn}
C {lab_pin.sym} 1120 480 0 0 {name=l108 lab=tapn}
T {same as m24} 1210 470 0 0 0.2 0.2 {}
T {tap path} 1100 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 670 0 0 {name=M27 l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 640 0 0 {name=l109 lab=refp}
C {lab_pin.sym} 1080 670 0 0 {name=l110 lab=boost}
C {lab_pin.sym} 1120 700 0 0 {name=l111 lab=tapp}
C {lab_pin.sym} 1120 670 0 0 {name=l112 lab=vss}
T {always on, as m19, so tap gates see the source impedance of the signal gates} 1210 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 770 0 0 {name=M28 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 740 0 0 {name=l113 lab=tapp}
C {lab_pin.sym} 1080 770 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l115 lab=refp}
C {lab_pin.sym} 1120 770 0 0 {name=l116 lab=tapp}
T {as m20} 1210 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 870 0 0 {name=M29 l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 840 0 0 {name=l117 lab=refp}
C {lab_pin.sym} 1080 870 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1120 900 0 0 {name=l119 lab=tapp}
C {lab_pin.sym} 1120 870 0 0 {name=l120 lab=vss}
T {off, stands for the off path on inp} 1210 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 970 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 940 0 0 {name=l121 lab=tapp}
C {lab_pin.sym} 1080 970 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1120 1000 0 0 {name=l123 lab=refp}
C {lab_pin.sym} 1120 970 0 0 {name=l124 lab=tapp}
T {off, as m29} 1210 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1070 0 0 {name=M31 l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1040 0 0 {name=l125 lab=refn}
C {lab_pin.sym} 1080 1070 0 0 {name=l126 lab=boost}
C {lab_pin.sym} 1120 1100 0 0 {name=l127 lab=tapn}
C {lab_pin.sym} 1120 1070 0 0 {name=l128 lab=vss}
T {same as m27} 1210 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1170 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1140 0 0 {name=l129 lab=tapn}
C {lab_pin.sym} 1080 1170 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1120 1200 0 0 {name=l131 lab=refn}
C {lab_pin.sym} 1120 1170 0 0 {name=l132 lab=tapn}
T {same as m28} 1210 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1270 0 0 {name=M33 l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1240 0 0 {name=l133 lab=refn}
C {lab_pin.sym} 1080 1270 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1120 1300 0 0 {name=l135 lab=tapn}
C {lab_pin.sym} 1120 1270 0 0 {name=l136 lab=vss}
T {same as m29} 1210 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1370 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1340 0 0 {name=l137 lab=tapn}
C {lab_pin.sym} 1080 1370 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1120 1400 0 0 {name=l139 lab=refn}
C {lab_pin.sym} 1120 1370 0 0 {name=l140 lab=tapn}
T {same as m30} 1210 1360 0 0 0.2 0.2 {}
