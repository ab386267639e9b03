v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=dip}
C {iopin.sym} -900 -560 0 0 {name=p2 lab=din}
C {ipin.sym} -900 -520 0 0 {name=p3 lab=sign}
C {ipin.sym} -900 -480 0 0 {name=p4 lab=mag0}
C {ipin.sym} -900 -440 0 0 {name=p5 lab=mag1}
C {ipin.sym} -900 -400 0 0 {name=p6 lab=mag2}
C {ipin.sym} -900 -360 0 0 {name=p7 lab=mag3}
C {ipin.sym} -900 -320 0 0 {name=p8 lab=trim_en}
C {iopin.sym} -900 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -900 -240 0 0 {name=p10 lab=vss}
T {decode} -300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -570 0 0 {name=l2 lab=signb}
C {lab_pin.sym} -320 -600 0 0 {name=l3 lab=sign}
C {lab_pin.sym} -280 -600 0 0 {name=l4 lab=vdd}
T {sign inverter, drives five gates} -160 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 0 {name=l5 lab=signb}
C {lab_pin.sym} -280 -470 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -320 -500 0 0 {name=l7 lab=sign}
C {lab_pin.sym} -280 -500 0 0 {name=l8 lab=vss}
T {as m1} -160 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -380 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -410 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -280 -350 0 0 {name=l10 lab=cp0}
C {lab_pin.sym} -320 -380 0 0 {name=l11 lab=mag0}
C {lab_pin.sym} -280 -380 0 0 {name=l12 lab=vdd}
T {strong pull-up on the bit input, both sides alike at code 0} -160 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -280 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -310 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -280 -250 0 0 {name=l14 lab=cp0}
C {lab_pin.sym} -320 -280 0 0 {name=l15 lab=sign}
C {lab_pin.sym} -280 -280 0 0 {name=l16 lab=vdd}
T {side select pull-up, minimum so the sides differ little} -160 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -180 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -210 0 0 {name=l17 lab=cp0}
C {lab_pin.sym} -280 -150 0 0 {name=l18 lab=mcp0}
C {lab_pin.sym} -320 -180 0 0 {name=l19 lab=mag0}
C {lab_pin.sym} -280 -180 0 0 {name=l20 lab=vss}
T {bit input on top, off on both sides at code 0} -160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -80 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -110 0 0 {name=l21 lab=mcp0}
C {lab_pin.sym} -280 -50 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -320 -80 0 0 {name=l23 lab=sign}
C {lab_pin.sym} -280 -80 0 0 {name=l24 lab=vss}
T {holds the cap channel low against the dip swing} -160 -90 0 0 0.2 0.2 {}
T {nand to cp0} -400 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 60 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -280 90 0 0 {name=l26 lab=cp1}
C {lab_pin.sym} -320 60 0 0 {name=l27 lab=mag1}
C {lab_pin.sym} -280 60 0 0 {name=l28 lab=vdd}
T {as m3} -160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 160 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 130 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -280 190 0 0 {name=l30 lab=cp1}
C {lab_pin.sym} -320 160 0 0 {name=l31 lab=sign}
C {lab_pin.sym} -280 160 0 0 {name=l32 lab=vdd}
T {as m4} -160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 260 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 230 0 0 {name=l33 lab=cp1}
C {lab_pin.sym} -280 290 0 0 {name=l34 lab=mcp1}
C {lab_pin.sym} -320 260 0 0 {name=l35 lab=mag1}
C {lab_pin.sym} -280 260 0 0 {name=l36 lab=vss}
T {as m5} -160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 360 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 330 0 0 {name=l37 lab=mcp1}
C {lab_pin.sym} -280 390 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -320 360 0 0 {name=l39 lab=sign}
C {lab_pin.sym} -280 360 0 0 {name=l40 lab=vss}
T {as m6} -160 350 0 0 0.2 0.2 {}
T {nand to cp1} -400 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 500 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 470 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -280 530 0 0 {name=l42 lab=cp2}
C {lab_pin.sym} -320 500 0 0 {name=l43 lab=mag2}
C {lab_pin.sym} -280 500 0 0 {name=l44 lab=vdd}
T {as m3} -160 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 600 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -280 630 0 0 {name=l46 lab=cp2}
C {lab_pin.sym} -320 600 0 0 {name=l47 lab=sign}
C {lab_pin.sym} -280 600 0 0 {name=l48 lab=vdd}
T {as m4} -160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 670 0 0 {name=l49 lab=cp2}
C {lab_pin.sym} -280 730 0 0 {name=l50 lab=mcp2}
C {lab_pin.sym} -320 700 0 0 {name=l51 lab=mag2}
C {lab_pin.sym} -280 700 0 0 {name=l52 lab=vss}
T {as m5} -160 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 770 0 0 {name=l53 lab=mcp2}
C {lab_pin.sym} -280 830 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -320 800 0 0 {name=l55 lab=sign}
C {lab_pin.sym} -280 800 0 0 {name=l56 lab=vss}
T {as m6} -160 790 0 0 0.2 0.2 {}
T {nand to cp2} -400 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 940 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 910 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -280 970 0 0 {name=l58 lab=cp3}
C {lab_pin.sym} -320 940 0 0 {name=l59 lab=mag3}
C {lab_pin.sym} -280 940 0 0 {name=l60 lab=vdd}
T {as m3} -160 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1040 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1010 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -280 1070 0 0 {name=l62 lab=cp3}
C {lab_pin.sym} -320 1040 0 0 {name=l63 lab=sign}
C {lab_pin.sym} -280 1040 0 0 {name=l64 lab=vdd}
T {as m4} -160 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1140 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1110 0 0 {name=l65 lab=cp3}
C {lab_pin.sym} -280 1170 0 0 {name=l66 lab=mcp3}
C {lab_pin.sym} -320 1140 0 0 {name=l67 lab=mag3}
C {lab_pin.sym} -280 1140 0 0 {name=l68 lab=vss}
T {as m5} -160 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1240 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1210 0 0 {name=l69 lab=mcp3}
C {lab_pin.sym} -280 1270 0 0 {name=l70 lab=vss}
C {lab_pin.sym} -320 1240 0 0 {name=l71 lab=sign}
C {lab_pin.sym} -280 1240 0 0 {name=l72 lab=vss}
T {as m6} -160 1230 0 0 0.2 0.2 {}
T {nand to cp3} -400 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1380 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1350 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -280 1410 0 0 {name=l74 lab=cn0}
C {lab_pin.sym} -320 1380 0 0 {name=l75 lab=mag0}
C {lab_pin.sym} -280 1380 0 0 {name=l76 lab=vdd}
T {as m3} -160 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1480 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1450 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -280 1510 0 0 {name=l78 lab=cn0}
C {lab_pin.sym} -320 1480 0 0 {name=l79 lab=signb}
C {lab_pin.sym} -280 1480 0 0 {name=l80 lab=vdd}
T {as m4} -160 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1580 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1550 0 0 {name=l81 lab=cn0}
C {lab_pin.sym} -280 1610 0 0 {name=l82 lab=mcn0}
C {lab_pin.sym} -320 1580 0 0 {name=l83 lab=mag0}
C {lab_pin.sym} -280 1580 0 0 {name=l84 lab=vss}
T {as m5} -160 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1680 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1650 0 0 {name=l85 lab=mcn0}
C {lab_pin.sym} -280 1710 0 0 {name=l86 lab=vss}
C {lab_pin.sym} -320 1680 0 0 {name=l87 lab=signb}
C {lab_pin.sym} -280 1680 0 0 {name=l88 lab=vss}
T {as m6} -160 1670 0 0 0.2 0.2 {}
T {nand to cn0} -400 1330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=M23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 220 -350 0 0 {name=l90 lab=cn1}
C {lab_pin.sym} 180 -380 0 0 {name=l91 lab=mag1}
C {lab_pin.sym} 220 -380 0 0 {name=l92 lab=vdd}
T {as m3} 340 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -280 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -310 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 220 -250 0 0 {name=l94 lab=cn1}
C {lab_pin.sym} 180 -280 0 0 {name=l95 lab=signb}
C {lab_pin.sym} 220 -280 0 0 {name=l96 lab=vdd}
T {as m4} 340 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -180 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 0 {name=l97 lab=cn1}
C {lab_pin.sym} 220 -150 0 0 {name=l98 lab=mcn1}
C {lab_pin.sym} 180 -180 0 0 {name=l99 lab=mag1}
C {lab_pin.sym} 220 -180 0 0 {name=l100 lab=vss}
T {as m5} 340 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 0 {name=l101 lab=mcn1}
C {lab_pin.sym} 220 -50 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 180 -80 0 0 {name=l103 lab=signb}
C {lab_pin.sym} 220 -80 0 0 {name=l104 lab=vss}
T {as m6} 340 -90 0 0 0.2 0.2 {}
T {nand to cn1} 100 -430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=M27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 220 90 0 0 {name=l106 lab=cn2}
C {lab_pin.sym} 180 60 0 0 {name=l107 lab=mag2}
C {lab_pin.sym} 220 60 0 0 {name=l108 lab=vdd}
T {as m3} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 220 190 0 0 {name=l110 lab=cn2}
C {lab_pin.sym} 180 160 0 0 {name=l111 lab=signb}
C {lab_pin.sym} 220 160 0 0 {name=l112 lab=vdd}
T {as m4} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l113 lab=cn2}
C {lab_pin.sym} 220 290 0 0 {name=l114 lab=mcn2}
C {lab_pin.sym} 180 260 0 0 {name=l115 lab=mag2}
C {lab_pin.sym} 220 260 0 0 {name=l116 lab=vss}
T {as m5} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l117 lab=mcn2}
C {lab_pin.sym} 220 390 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 180 360 0 0 {name=l119 lab=signb}
C {lab_pin.sym} 220 360 0 0 {name=l120 lab=vss}
T {as m6} 340 350 0 0 0.2 0.2 {}
T {nand to cn2} 100 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M31 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 220 530 0 0 {name=l122 lab=cn3}
C {lab_pin.sym} 180 500 0 0 {name=l123 lab=mag3}
C {lab_pin.sym} 220 500 0 0 {name=l124 lab=vdd}
T {as m3} 340 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 220 630 0 0 {name=l126 lab=cn3}
C {lab_pin.sym} 180 600 0 0 {name=l127 lab=signb}
C {lab_pin.sym} 220 600 0 0 {name=l128 lab=vdd}
T {as m4} 340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l129 lab=cn3}
C {lab_pin.sym} 220 730 0 0 {name=l130 lab=mcn3}
C {lab_pin.sym} 180 700 0 0 {name=l131 lab=mag3}
C {lab_pin.sym} 220 700 0 0 {name=l132 lab=vss}
T {as m5} 340 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l133 lab=mcn3}
C {lab_pin.sym} 220 830 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 180 800 0 0 {name=l135 lab=signb}
C {lab_pin.sym} 220 800 0 0 {name=l136 lab=vss}
T {as m6} 340 790 0 0 0.2 0.2 {}
T {nand to cn3} 100 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=M35 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 220 970 0 0 {name=l138 lab=hp}
C {lab_pin.sym} 180 940 0 0 {name=l139 lab=trim_en}
C {lab_pin.sym} 220 940 0 0 {name=l140 lab=vdd}
T {as m3} 340 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 220 1070 0 0 {name=l142 lab=hp}
C {lab_pin.sym} 180 1040 0 0 {name=l143 lab=signb}
C {lab_pin.sym} 220 1040 0 0 {name=l144 lab=vdd}
T {as m4} 340 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1140 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1110 0 0 {name=l145 lab=hp}
C {lab_pin.sym} 220 1170 0 0 {name=l146 lab=mhp}
C {lab_pin.sym} 180 1140 0 0 {name=l147 lab=trim_en}
C {lab_pin.sym} 220 1140 0 0 {name=l148 lab=vss}
T {as m5} 340 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1240 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1210 0 0 {name=l149 lab=mhp}
C {lab_pin.sym} 220 1270 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 180 1240 0 0 {name=l151 lab=signb}
C {lab_pin.sym} 220 1240 0 0 {name=l152 lab=vss}
T {as m6} 340 1230 0 0 0.2 0.2 {}
T {nand to hp} 100 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1380 0 0 {name=M39 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1350 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 220 1410 0 0 {name=l154 lab=hn}
C {lab_pin.sym} 180 1380 0 0 {name=l155 lab=trim_en}
C {lab_pin.sym} 220 1380 0 0 {name=l156 lab=vdd}
T {as m3} 340 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1480 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1450 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 220 1510 0 0 {name=l158 lab=hn}
C {lab_pin.sym} 180 1480 0 0 {name=l159 lab=sign}
C {lab_pin.sym} 220 1480 0 0 {name=l160 lab=vdd}
T {as m4} 340 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1580 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1550 0 0 {name=l161 lab=hn}
C {lab_pin.sym} 220 1610 0 0 {name=l162 lab=mhn}
C {lab_pin.sym} 180 1580 0 0 {name=l163 lab=trim_en}
C {lab_pin.sym} 220 1580 0 0 {name=l164 lab=vss}
T {as m5} 340 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1680 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=l165 lab=mhn}
C {lab_pin.sym} 220 1710 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 180 1680 0 0 {name=l167 lab=sign}
C {lab_pin.sym} 220 1680 0 0 {name=l168 lab=vss}
T {as m6} 340 1670 0 0 0.2 0.2 {}
T {nand to hn} 100 1330 0 0 0.25 0.25 {}
T {switched mos capacitors} 1100 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=M43 l=0.14u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l169 lab=cp0}
C {lab_pin.sym} 1120 -570 0 0 {name=l170 lab=cp0}
C {lab_pin.sym} 1080 -600 0 0 {name=l171 lab=dip}
C {lab_pin.sym} 1120 -600 0 0 {name=l172 lab=vss}
T {unit, about 2 mV at slice 8 with the drawn wiring on dip, on while its control is low} 1240 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -490 0 0 {name=M44 l=0.14u w=0.72u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -520 0 0 {name=l173 lab=cp1}
C {lab_pin.sym} 1120 -460 0 0 {name=l174 lab=cp1}
C {lab_pin.sym} 1080 -490 0 0 {name=l175 lab=dip}
C {lab_pin.sym} 1120 -490 0 0 {name=l176 lab=vss}
T {two units} 1240 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -380 0 0 {name=M45 l=0.14u w=0.72u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 0 {name=l177 lab=cp2}
C {lab_pin.sym} 1120 -350 0 0 {name=l178 lab=cp2}
C {lab_pin.sym} 1080 -380 0 0 {name=l179 lab=dip}
C {lab_pin.sym} 1120 -380 0 0 {name=l180 lab=vss}
T {four units} 1240 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -270 0 0 {name=M46 l=0.14u w=0.72u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -300 0 0 {name=l181 lab=cp3}
C {lab_pin.sym} 1120 -240 0 0 {name=l182 lab=cp3}
C {lab_pin.sym} 1080 -270 0 0 {name=l183 lab=dip}
C {lab_pin.sym} 1120 -270 0 0 {name=l184 lab=vss}
T {eight units} 1240 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -160 0 0 {name=M47 l=0.165u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -190 0 0 {name=l185 lab=hp}
C {lab_pin.sym} 1120 -130 0 0 {name=l186 lab=hp}
C {lab_pin.sym} 1080 -160 0 0 {name=l187 lab=dip}
C {lab_pin.sym} 1120 -160 0 0 {name=l188 lab=vss}
T {half unit net of m48 on din} 1240 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -50 0 0 {name=M48 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 0 {name=l189 lab=hp}
C {lab_pin.sym} 1120 -20 0 0 {name=l190 lab=hp}
C {lab_pin.sym} 1080 -50 0 0 {name=l191 lab=din}
C {lab_pin.sym} 1120 -50 0 0 {name=l192 lab=vss}
T {minimum device, takes half a unit off m47} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=M49 l=0.14u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l193 lab=cn0}
C {lab_pin.sym} 1120 90 0 0 {name=l194 lab=cn0}
C {lab_pin.sym} 1080 60 0 0 {name=l195 lab=din}
C {lab_pin.sym} 1120 60 0 0 {name=l196 lab=vss}
T {as m43} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 170 0 0 {name=M50 l=0.14u w=0.72u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 140 0 0 {name=l197 lab=cn1}
C {lab_pin.sym} 1120 200 0 0 {name=l198 lab=cn1}
C {lab_pin.sym} 1080 170 0 0 {name=l199 lab=din}
C {lab_pin.sym} 1120 170 0 0 {name=l200 lab=vss}
T {as m44} 1240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 280 0 0 {name=M51 l=0.14u w=0.72u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 250 0 0 {name=l201 lab=cn2}
C {lab_pin.sym} 1120 310 0 0 {name=l202 lab=cn2}
C {lab_pin.sym} 1080 280 0 0 {name=l203 lab=din}
C {lab_pin.sym} 1120 280 0 0 {name=l204 lab=vss}
T {as m45} 1240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 390 0 0 {name=M52 l=0.14u w=0.72u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 360 0 0 {name=l205 lab=cn3}
C {lab_pin.sym} 1120 420 0 0 {name=l206 lab=cn3}
C {lab_pin.sym} 1080 390 0 0 {name=l207 lab=din}
C {lab_pin.sym} 1120 390 0 0 {name=l208 lab=vss}
T {as m46} 1240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=M53 l=0.165u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l209 lab=hn}
C {lab_pin.sym} 1120 530 0 0 {name=l210 lab=hn}
C {lab_pin.sym} 1080 500 0 0 {name=l211 lab=din}
C {lab_pin.sym} 1120 500 0 0 {name=l212 lab=vss}
T {as m47} 1240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 610 0 0 {name=M54 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 580 0 0 {name=l213 lab=hn}
C {lab_pin.sym} 1120 640 0 0 {name=l214 lab=hn}
C {lab_pin.sym} 1080 610 0 0 {name=l215 lab=dip}
C {lab_pin.sym} 1120 610 0 0 {name=l216 lab=vss}
T {as m48} 1240 600 0 0 0.2 0.2 {}
