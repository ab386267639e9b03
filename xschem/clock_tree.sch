v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -800 -360 0 0 {name=p2 lab=clk1}
C {opin.sym} -800 -320 0 0 {name=p3 lab=clk2}
C {opin.sym} -800 -280 0 0 {name=p4 lab=clk3}
C {opin.sym} -800 -240 0 0 {name=p5 lab=clk4}
C {opin.sym} -800 -200 0 0 {name=p6 lab=clk5}
C {opin.sym} -800 -160 0 0 {name=p7 lab=clk6}
C {opin.sym} -800 -120 0 0 {name=p8 lab=clk7}
C {opin.sym} -800 -80 0 0 {name=p9 lab=clk8}
C {opin.sym} -800 -40 0 0 {name=p10 lab=clk9}
C {opin.sym} -800 0 0 0 {name=p11 lab=clk10}
C {opin.sym} -800 40 0 0 {name=p12 lab=clk11}
C {opin.sym} -800 80 0 0 {name=p13 lab=clk12}
C {opin.sym} -800 120 0 0 {name=p14 lab=clk13}
C {opin.sym} -800 160 0 0 {name=p15 lab=clk14}
C {opin.sym} -800 200 0 0 {name=p16 lab=clk15}
C {opin.sym} -800 240 0 0 {name=p17 lab=clkb1}
C {opin.sym} -800 280 0 0 {name=p18 lab=clkb2}
C {opin.sym} -800 320 0 0 {name=p19 lab=clkb3}
C {opin.sym} -800 360 0 0 {name=p20 lab=clkb4}
C {opin.sym} -800 400 0 0 {name=p21 lab=clkb5}
C {opin.sym} -800 440 0 0 {name=p22 lab=clkb6}
C {opin.sym} -800 480 0 0 {name=p23 lab=clkb7}
C {opin.sym} -800 520 0 0 {name=p24 lab=clkb8}
C {opin.sym} -800 560 0 0 {name=p25 lab=clkb9}
C {opin.sym} -800 600 0 0 {name=p26 lab=clkb10}
C {opin.sym} -800 640 0 0 {name=p27 lab=clkb11}
C {opin.sym} -800 680 0 0 {name=p28 lab=clkb12}
C {opin.sym} -800 720 0 0 {name=p29 lab=clkb13}
C {opin.sym} -800 760 0 0 {name=p30 lab=clkb14}
C {opin.sym} -800 800 0 0 {name=p31 lab=clkb15}
C {iopin.sym} -800 840 0 0 {name=p32 lab=vdd}
C {iopin.sym} -800 880 0 0 {name=p33 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 -300 0 0 {name=C1 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} -500 -330 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -500 -270 0 0 {name=l2 lab=vss}
T {spine, 250 um} -380 -310 0 0 0.2 0.2 {}
T {branch 1, slices 1 to 4} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l4 lab=clk}
C {lab_pin.sym} 20 -370 0 0 {name=l5 lab=branch1_pre}
C {lab_pin.sym} 20 -400 0 0 {name=l6 lab=vdd}
T {first of two stages on the clkb side, fanout below two} 160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M2 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l7 lab=branch1_pre}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 20 -270 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l10 lab=vss}
T {half the p, for equal edges} 160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M3 l=0.13u w=10.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l12 lab=branch1_pre}
C {lab_pin.sym} 20 -120 0 0 {name=l13 lab=branch1_true}
C {lab_pin.sym} 20 -150 0 0 {name=l14 lab=vdd}
T {drives four clkb buffers (30 um of gate) and 60 um of branch wire} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M4 l=0.13u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l15 lab=branch1_true}
C {lab_pin.sym} -20 -50 0 0 {name=l16 lab=branch1_pre}
C {lab_pin.sym} 20 -20 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 -50 0 0 {name=l18 lab=vss}
T {half the p, for equal edges} 160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -400 0 0 {name=M5 l=0.13u w=10.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -430 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 730 -400 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 770 -370 0 0 {name=l21 lab=branch1_inv}
C {lab_pin.sym} 770 -400 0 0 {name=l22 lab=vdd}
T {single stage on the clk side, sized slower to meet the two-stage side} 910 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -300 0 0 {name=M6 l=0.13u w=4.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 0 {name=l23 lab=branch1_inv}
C {lab_pin.sym} 730 -300 0 0 {name=l24 lab=clk}
C {lab_pin.sym} 770 -270 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 770 -300 0 0 {name=l26 lab=vss}
T {balances the rise and fall at the slices} 910 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -150 0 0 {name=M7 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -180 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 730 -150 0 0 {name=l28 lab=branch1_true}
C {lab_pin.sym} 770 -120 0 0 {name=l29 lab=branch1_inv}
C {lab_pin.sym} 770 -150 0 0 {name=l30 lab=vdd}
T {weak, holds the branch pair in step} 910 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -50 0 0 {name=M8 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -80 0 0 {name=l31 lab=branch1_inv}
C {lab_pin.sym} 730 -50 0 0 {name=l32 lab=branch1_true}
C {lab_pin.sym} 770 -20 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 770 -50 0 0 {name=l34 lab=vss}
T {half the p} 910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 100 0 0 {name=M9 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 730 100 0 0 {name=l36 lab=branch1_inv}
C {lab_pin.sym} 770 130 0 0 {name=l37 lab=branch1_true}
C {lab_pin.sym} 770 100 0 0 {name=l38 lab=vdd}
T {weak, holds the branch pair in step} 910 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=M10 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l39 lab=branch1_true}
C {lab_pin.sym} 730 200 0 0 {name=l40 lab=branch1_inv}
C {lab_pin.sym} 770 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 770 200 0 0 {name=l42 lab=vss}
T {half the p} 910 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 150 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l43 lab=branch1_true}
C {lab_pin.sym} 0 180 0 0 {name=l44 lab=vss}
T {branch wire, 60 um} 120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l45 lab=branch1_inv}
C {lab_pin.sym} 0 330 0 0 {name=l46 lab=vss}
T {branch wire, 60 um} 120 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=M11 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=l48 lab=branch1_inv}
C {lab_pin.sym} 20 580 0 0 {name=l49 lab=clk1}
C {lab_pin.sym} 20 550 0 0 {name=l50 lab=vdd}
T {29 fF of comparator clock gates and its stub, fanout about three} 160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=M12 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 0 {name=l51 lab=clk1}
C {lab_pin.sym} -20 650 0 0 {name=l52 lab=branch1_inv}
C {lab_pin.sym} 20 680 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 20 650 0 0 {name=l54 lab=vss}
T {half the p, for equal edges} 160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 550 0 0 {name=M13 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 520 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 730 550 0 0 {name=l56 lab=branch1_true}
C {lab_pin.sym} 770 580 0 0 {name=l57 lab=clkb1}
C {lab_pin.sym} 770 550 0 0 {name=l58 lab=vdd}
T {37 fF of tail and dummy gates, fanout about four: a slow clkb starts the latch late} 910 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 650 0 0 {name=M14 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 620 0 0 {name=l59 lab=clkb1}
C {lab_pin.sym} 730 650 0 0 {name=l60 lab=branch1_true}
C {lab_pin.sym} 770 680 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 770 650 0 0 {name=l62 lab=vss}
T {half the p, for equal edges} 910 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l63 lab=clk1}
C {lab_pin.sym} 0 830 0 0 {name=l64 lab=vss}
T {stub, 10 um} 120 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 800 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 770 0 0 {name=l65 lab=clkb1}
C {lab_pin.sym} 750 830 0 0 {name=l66 lab=vss}
T {stub, 10 um} 870 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M15 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l68 lab=branch1_inv}
C {lab_pin.sym} 20 1130 0 0 {name=l69 lab=clk2}
C {lab_pin.sym} 20 1100 0 0 {name=l70 lab=vdd}
T {same as slice 1} 160 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M16 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l71 lab=clk2}
C {lab_pin.sym} -20 1200 0 0 {name=l72 lab=branch1_inv}
C {lab_pin.sym} 20 1230 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l74 lab=vss}
T {same as slice 1} 160 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1100 0 0 {name=M17 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1070 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 730 1100 0 0 {name=l76 lab=branch1_true}
C {lab_pin.sym} 770 1130 0 0 {name=l77 lab=clkb2}
C {lab_pin.sym} 770 1100 0 0 {name=l78 lab=vdd}
T {same as slice 1} 910 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1200 0 0 {name=M18 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1170 0 0 {name=l79 lab=clkb2}
C {lab_pin.sym} 730 1200 0 0 {name=l80 lab=branch1_true}
C {lab_pin.sym} 770 1230 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 770 1200 0 0 {name=l82 lab=vss}
T {same as slice 1} 910 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1350 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1320 0 0 {name=l83 lab=clk2}
C {lab_pin.sym} 0 1380 0 0 {name=l84 lab=vss}
T {stub, 10 um} 120 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 1350 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 1320 0 0 {name=l85 lab=clkb2}
C {lab_pin.sym} 750 1380 0 0 {name=l86 lab=vss}
T {stub, 10 um} 870 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1650 0 0 {name=M19 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1620 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} -20 1650 0 0 {name=l88 lab=branch1_inv}
C {lab_pin.sym} 20 1680 0 0 {name=l89 lab=clk3}
C {lab_pin.sym} 20 1650 0 0 {name=l90 lab=vdd}
T {same as slice 1} 160 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=M20 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l91 lab=clk3}
C {lab_pin.sym} -20 1750 0 0 {name=l92 lab=branch1_inv}
C {lab_pin.sym} 20 1780 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 20 1750 0 0 {name=l94 lab=vss}
T {same as slice 1} 160 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1650 0 0 {name=M21 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1620 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 730 1650 0 0 {name=l96 lab=branch1_true}
C {lab_pin.sym} 770 1680 0 0 {name=l97 lab=clkb3}
C {lab_pin.sym} 770 1650 0 0 {name=l98 lab=vdd}
T {same as slice 1} 910 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1750 0 0 {name=M22 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1720 0 0 {name=l99 lab=clkb3}
C {lab_pin.sym} 730 1750 0 0 {name=l100 lab=branch1_true}
C {lab_pin.sym} 770 1780 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 770 1750 0 0 {name=l102 lab=vss}
T {same as slice 1} 910 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1900 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l103 lab=clk3}
C {lab_pin.sym} 0 1930 0 0 {name=l104 lab=vss}
T {stub, 10 um} 120 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 1900 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 1870 0 0 {name=l105 lab=clkb3}
C {lab_pin.sym} 750 1930 0 0 {name=l106 lab=vss}
T {stub, 10 um} 870 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M23 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} -20 2200 0 0 {name=l108 lab=branch1_inv}
C {lab_pin.sym} 20 2230 0 0 {name=l109 lab=clk4}
C {lab_pin.sym} 20 2200 0 0 {name=l110 lab=vdd}
T {same as slice 1} 160 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=M24 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l111 lab=clk4}
C {lab_pin.sym} -20 2300 0 0 {name=l112 lab=branch1_inv}
C {lab_pin.sym} 20 2330 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 20 2300 0 0 {name=l114 lab=vss}
T {same as slice 1} 160 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2200 0 0 {name=M25 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 2170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 730 2200 0 0 {name=l116 lab=branch1_true}
C {lab_pin.sym} 770 2230 0 0 {name=l117 lab=clkb4}
C {lab_pin.sym} 770 2200 0 0 {name=l118 lab=vdd}
T {same as slice 1} 910 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2300 0 0 {name=M26 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 2270 0 0 {name=l119 lab=clkb4}
C {lab_pin.sym} 730 2300 0 0 {name=l120 lab=branch1_true}
C {lab_pin.sym} 770 2330 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 770 2300 0 0 {name=l122 lab=vss}
T {same as slice 1} 910 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2450 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2420 0 0 {name=l123 lab=clk4}
C {lab_pin.sym} 0 2480 0 0 {name=l124 lab=vss}
T {stub, 10 um} 120 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 2450 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 2420 0 0 {name=l125 lab=clkb4}
C {lab_pin.sym} 750 2480 0 0 {name=l126 lab=vss}
T {stub, 10 um} 870 2440 0 0 0.2 0.2 {}
T {branch 2, slices 5 to 8} 1500 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M27 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l128 lab=clk}
C {lab_pin.sym} 1520 -370 0 0 {name=l129 lab=branch2_pre}
C {lab_pin.sym} 1520 -400 0 0 {name=l130 lab=vdd}
T {same as branch 1} 1660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=M28 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l131 lab=branch2_pre}
C {lab_pin.sym} 1480 -300 0 0 {name=l132 lab=clk}
C {lab_pin.sym} 1520 -270 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1520 -300 0 0 {name=l134 lab=vss}
T {same as branch 1} 1660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=M29 l=0.13u w=10.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1480 -150 0 0 {name=l136 lab=branch2_pre}
C {lab_pin.sym} 1520 -120 0 0 {name=l137 lab=branch2_true}
C {lab_pin.sym} 1520 -150 0 0 {name=l138 lab=vdd}
T {same as branch 1} 1660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -50 0 0 {name=M30 l=0.13u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 0 {name=l139 lab=branch2_true}
C {lab_pin.sym} 1480 -50 0 0 {name=l140 lab=branch2_pre}
C {lab_pin.sym} 1520 -20 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1520 -50 0 0 {name=l142 lab=vss}
T {same as branch 1} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -400 0 0 {name=M31 l=0.13u w=10.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -430 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2230 -400 0 0 {name=l144 lab=clk}
C {lab_pin.sym} 2270 -370 0 0 {name=l145 lab=branch2_inv}
C {lab_pin.sym} 2270 -400 0 0 {name=l146 lab=vdd}
T {same as branch 1} 2410 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -300 0 0 {name=M32 l=0.13u w=4.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -330 0 0 {name=l147 lab=branch2_inv}
C {lab_pin.sym} 2230 -300 0 0 {name=l148 lab=clk}
C {lab_pin.sym} 2270 -270 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 2270 -300 0 0 {name=l150 lab=vss}
T {same as branch 1} 2410 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -150 0 0 {name=M33 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -180 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2230 -150 0 0 {name=l152 lab=branch2_true}
C {lab_pin.sym} 2270 -120 0 0 {name=l153 lab=branch2_inv}
C {lab_pin.sym} 2270 -150 0 0 {name=l154 lab=vdd}
T {same as branch 1} 2410 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -50 0 0 {name=M34 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -80 0 0 {name=l155 lab=branch2_inv}
C {lab_pin.sym} 2230 -50 0 0 {name=l156 lab=branch2_true}
C {lab_pin.sym} 2270 -20 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 2270 -50 0 0 {name=l158 lab=vss}
T {same as branch 1} 2410 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 100 0 0 {name=M35 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 70 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2230 100 0 0 {name=l160 lab=branch2_inv}
C {lab_pin.sym} 2270 130 0 0 {name=l161 lab=branch2_true}
C {lab_pin.sym} 2270 100 0 0 {name=l162 lab=vdd}
T {same as branch 1} 2410 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 200 0 0 {name=M36 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 170 0 0 {name=l163 lab=branch2_true}
C {lab_pin.sym} 2230 200 0 0 {name=l164 lab=branch2_inv}
C {lab_pin.sym} 2270 230 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 2270 200 0 0 {name=l166 lab=vss}
T {same as branch 1} 2410 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 150 0 0 {name=C12 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1500 120 0 0 {name=l167 lab=branch2_true}
C {lab_pin.sym} 1500 180 0 0 {name=l168 lab=vss}
T {branch wire, 60 um} 1620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=C13 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l169 lab=branch2_inv}
C {lab_pin.sym} 1500 330 0 0 {name=l170 lab=vss}
T {branch wire, 60 um} 1620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 550 0 0 {name=M37 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 520 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1480 550 0 0 {name=l172 lab=branch2_inv}
C {lab_pin.sym} 1520 580 0 0 {name=l173 lab=clk5}
C {lab_pin.sym} 1520 550 0 0 {name=l174 lab=vdd}
T {same as slice 1} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 650 0 0 {name=M38 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 620 0 0 {name=l175 lab=clk5}
C {lab_pin.sym} 1480 650 0 0 {name=l176 lab=branch2_inv}
C {lab_pin.sym} 1520 680 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1520 650 0 0 {name=l178 lab=vss}
T {same as slice 1} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 550 0 0 {name=M39 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 520 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 2230 550 0 0 {name=l180 lab=branch2_true}
C {lab_pin.sym} 2270 580 0 0 {name=l181 lab=clkb5}
C {lab_pin.sym} 2270 550 0 0 {name=l182 lab=vdd}
T {same as slice 1} 2410 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 650 0 0 {name=M40 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 620 0 0 {name=l183 lab=clkb5}
C {lab_pin.sym} 2230 650 0 0 {name=l184 lab=branch2_true}
C {lab_pin.sym} 2270 680 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 2270 650 0 0 {name=l186 lab=vss}
T {same as slice 1} 2410 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 800 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l187 lab=clk5}
C {lab_pin.sym} 1500 830 0 0 {name=l188 lab=vss}
T {stub, 10 um} 1620 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2250 800 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2250 770 0 0 {name=l189 lab=clkb5}
C {lab_pin.sym} 2250 830 0 0 {name=l190 lab=vss}
T {stub, 10 um} 2370 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=M41 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1480 1100 0 0 {name=l192 lab=branch2_inv}
C {lab_pin.sym} 1520 1130 0 0 {name=l193 lab=clk6}
C {lab_pin.sym} 1520 1100 0 0 {name=l194 lab=vdd}
T {same as slice 1} 1660 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=M42 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l195 lab=clk6}
C {lab_pin.sym} 1480 1200 0 0 {name=l196 lab=branch2_inv}
C {lab_pin.sym} 1520 1230 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l198 lab=vss}
T {same as slice 1} 1660 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1100 0 0 {name=M43 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 1070 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 2230 1100 0 0 {name=l200 lab=branch2_true}
C {lab_pin.sym} 2270 1130 0 0 {name=l201 lab=clkb6}
C {lab_pin.sym} 2270 1100 0 0 {name=l202 lab=vdd}
T {same as slice 1} 2410 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1200 0 0 {name=M44 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1170 0 0 {name=l203 lab=clkb6}
C {lab_pin.sym} 2230 1200 0 0 {name=l204 lab=branch2_true}
C {lab_pin.sym} 2270 1230 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 2270 1200 0 0 {name=l206 lab=vss}
T {same as slice 1} 2410 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1350 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1320 0 0 {name=l207 lab=clk6}
C {lab_pin.sym} 1500 1380 0 0 {name=l208 lab=vss}
T {stub, 10 um} 1620 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2250 1350 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2250 1320 0 0 {name=l209 lab=clkb6}
C {lab_pin.sym} 2250 1380 0 0 {name=l210 lab=vss}
T {stub, 10 um} 2370 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1650 0 0 {name=M45 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1620 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1480 1650 0 0 {name=l212 lab=branch2_inv}
C {lab_pin.sym} 1520 1680 0 0 {name=l213 lab=clk7}
C {lab_pin.sym} 1520 1650 0 0 {name=l214 lab=vdd}
T {same as slice 1} 1660 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1750 0 0 {name=M46 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 0 {name=l215 lab=clk7}
C {lab_pin.sym} 1480 1750 0 0 {name=l216 lab=branch2_inv}
C {lab_pin.sym} 1520 1780 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1520 1750 0 0 {name=l218 lab=vss}
T {same as slice 1} 1660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1650 0 0 {name=M47 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 1620 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 2230 1650 0 0 {name=l220 lab=branch2_true}
C {lab_pin.sym} 2270 1680 0 0 {name=l221 lab=clkb7}
C {lab_pin.sym} 2270 1650 0 0 {name=l222 lab=vdd}
T {same as slice 1} 2410 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1750 0 0 {name=M48 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1720 0 0 {name=l223 lab=clkb7}
C {lab_pin.sym} 2230 1750 0 0 {name=l224 lab=branch2_true}
C {lab_pin.sym} 2270 1780 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 2270 1750 0 0 {name=l226 lab=vss}
T {same as slice 1} 2410 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1900 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1870 0 0 {name=l227 lab=clk7}
C {lab_pin.sym} 1500 1930 0 0 {name=l228 lab=vss}
T {stub, 10 um} 1620 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2250 1900 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2250 1870 0 0 {name=l229 lab=clkb7}
C {lab_pin.sym} 2250 1930 0 0 {name=l230 lab=vss}
T {stub, 10 um} 2370 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2200 0 0 {name=M49 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1480 2200 0 0 {name=l232 lab=branch2_inv}
C {lab_pin.sym} 1520 2230 0 0 {name=l233 lab=clk8}
C {lab_pin.sym} 1520 2200 0 0 {name=l234 lab=vdd}
T {same as slice 1} 1660 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2300 0 0 {name=M50 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2270 0 0 {name=l235 lab=clk8}
C {lab_pin.sym} 1480 2300 0 0 {name=l236 lab=branch2_inv}
C {lab_pin.sym} 1520 2330 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1520 2300 0 0 {name=l238 lab=vss}
T {same as slice 1} 1660 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 2200 0 0 {name=M51 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 2170 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2230 2200 0 0 {name=l240 lab=branch2_true}
C {lab_pin.sym} 2270 2230 0 0 {name=l241 lab=clkb8}
C {lab_pin.sym} 2270 2200 0 0 {name=l242 lab=vdd}
T {same as slice 1} 2410 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2300 0 0 {name=M52 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 2270 0 0 {name=l243 lab=clkb8}
C {lab_pin.sym} 2230 2300 0 0 {name=l244 lab=branch2_true}
C {lab_pin.sym} 2270 2330 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 2270 2300 0 0 {name=l246 lab=vss}
T {same as slice 1} 2410 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2450 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 2420 0 0 {name=l247 lab=clk8}
C {lab_pin.sym} 1500 2480 0 0 {name=l248 lab=vss}
T {stub, 10 um} 1620 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2250 2450 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2250 2420 0 0 {name=l249 lab=clkb8}
C {lab_pin.sym} 2250 2480 0 0 {name=l250 lab=vss}
T {stub, 10 um} 2370 2440 0 0 0.2 0.2 {}
T {branch 3, slices 9 to 12} 3000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=M53 l=0.13u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 2980 -400 0 0 {name=l252 lab=clk}
C {lab_pin.sym} 3020 -370 0 0 {name=l253 lab=branch3_pre}
C {lab_pin.sym} 3020 -400 0 0 {name=l254 lab=vdd}
T {same as branch 1} 3160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=M54 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l255 lab=branch3_pre}
C {lab_pin.sym} 2980 -300 0 0 {name=l256 lab=clk}
C {lab_pin.sym} 3020 -270 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 3020 -300 0 0 {name=l258 lab=vss}
T {same as branch 1} 3160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -150 0 0 {name=M55 l=0.13u w=10.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 2980 -150 0 0 {name=l260 lab=branch3_pre}
C {lab_pin.sym} 3020 -120 0 0 {name=l261 lab=branch3_true}
C {lab_pin.sym} 3020 -150 0 0 {name=l262 lab=vdd}
T {same as branch 1} 3160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -50 0 0 {name=M56 l=0.13u w=5.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -80 0 0 {name=l263 lab=branch3_true}
C {lab_pin.sym} 2980 -50 0 0 {name=l264 lab=branch3_pre}
C {lab_pin.sym} 3020 -20 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 3020 -50 0 0 {name=l266 lab=vss}
T {same as branch 1} 3160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -400 0 0 {name=M57 l=0.13u w=10.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 -430 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 3730 -400 0 0 {name=l268 lab=clk}
C {lab_pin.sym} 3770 -370 0 0 {name=l269 lab=branch3_inv}
C {lab_pin.sym} 3770 -400 0 0 {name=l270 lab=vdd}
T {same as branch 1} 3910 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 -300 0 0 {name=M58 l=0.13u w=4.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 -330 0 0 {name=l271 lab=branch3_inv}
C {lab_pin.sym} 3730 -300 0 0 {name=l272 lab=clk}
C {lab_pin.sym} 3770 -270 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 3770 -300 0 0 {name=l274 lab=vss}
T {same as branch 1} 3910 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -150 0 0 {name=M59 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 -180 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 3730 -150 0 0 {name=l276 lab=branch3_true}
C {lab_pin.sym} 3770 -120 0 0 {name=l277 lab=branch3_inv}
C {lab_pin.sym} 3770 -150 0 0 {name=l278 lab=vdd}
T {same as branch 1} 3910 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 -50 0 0 {name=M60 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 -80 0 0 {name=l279 lab=branch3_inv}
C {lab_pin.sym} 3730 -50 0 0 {name=l280 lab=branch3_true}
C {lab_pin.sym} 3770 -20 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 3770 -50 0 0 {name=l282 lab=vss}
T {same as branch 1} 3910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 100 0 0 {name=M61 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 70 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 3730 100 0 0 {name=l284 lab=branch3_inv}
C {lab_pin.sym} 3770 130 0 0 {name=l285 lab=branch3_true}
C {lab_pin.sym} 3770 100 0 0 {name=l286 lab=vdd}
T {same as branch 1} 3910 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 200 0 0 {name=M62 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 170 0 0 {name=l287 lab=branch3_true}
C {lab_pin.sym} 3730 200 0 0 {name=l288 lab=branch3_inv}
C {lab_pin.sym} 3770 230 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 3770 200 0 0 {name=l290 lab=vss}
T {same as branch 1} 3910 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 150 0 0 {name=C22 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 3000 120 0 0 {name=l291 lab=branch3_true}
C {lab_pin.sym} 3000 180 0 0 {name=l292 lab=vss}
T {branch wire, 60 um} 3120 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 300 0 0 {name=C23 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 3000 270 0 0 {name=l293 lab=branch3_inv}
C {lab_pin.sym} 3000 330 0 0 {name=l294 lab=vss}
T {branch wire, 60 um} 3120 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 550 0 0 {name=M63 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 520 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 2980 550 0 0 {name=l296 lab=branch3_inv}
C {lab_pin.sym} 3020 580 0 0 {name=l297 lab=clk9}
C {lab_pin.sym} 3020 550 0 0 {name=l298 lab=vdd}
T {same as slice 1} 3160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 650 0 0 {name=M64 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 620 0 0 {name=l299 lab=clk9}
C {lab_pin.sym} 2980 650 0 0 {name=l300 lab=branch3_inv}
C {lab_pin.sym} 3020 680 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 3020 650 0 0 {name=l302 lab=vss}
T {same as slice 1} 3160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 550 0 0 {name=M65 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 520 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 3730 550 0 0 {name=l304 lab=branch3_true}
C {lab_pin.sym} 3770 580 0 0 {name=l305 lab=clkb9}
C {lab_pin.sym} 3770 550 0 0 {name=l306 lab=vdd}
T {same as slice 1} 3910 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 650 0 0 {name=M66 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 620 0 0 {name=l307 lab=clkb9}
C {lab_pin.sym} 3730 650 0 0 {name=l308 lab=branch3_true}
C {lab_pin.sym} 3770 680 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 3770 650 0 0 {name=l310 lab=vss}
T {same as slice 1} 3910 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 800 0 0 {name=C24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 770 0 0 {name=l311 lab=clk9}
C {lab_pin.sym} 3000 830 0 0 {name=l312 lab=vss}
T {stub, 10 um} 3120 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3750 800 0 0 {name=C25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3750 770 0 0 {name=l313 lab=clkb9}
C {lab_pin.sym} 3750 830 0 0 {name=l314 lab=vss}
T {stub, 10 um} 3870 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1100 0 0 {name=M67 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 2980 1100 0 0 {name=l316 lab=branch3_inv}
C {lab_pin.sym} 3020 1130 0 0 {name=l317 lab=clk10}
C {lab_pin.sym} 3020 1100 0 0 {name=l318 lab=vdd}
T {same as slice 1} 3160 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1200 0 0 {name=M68 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l319 lab=clk10}
C {lab_pin.sym} 2980 1200 0 0 {name=l320 lab=branch3_inv}
C {lab_pin.sym} 3020 1230 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 3020 1200 0 0 {name=l322 lab=vss}
T {same as slice 1} 3160 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 1100 0 0 {name=M69 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 1070 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 3730 1100 0 0 {name=l324 lab=branch3_true}
C {lab_pin.sym} 3770 1130 0 0 {name=l325 lab=clkb10}
C {lab_pin.sym} 3770 1100 0 0 {name=l326 lab=vdd}
T {same as slice 1} 3910 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 1200 0 0 {name=M70 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 1170 0 0 {name=l327 lab=clkb10}
C {lab_pin.sym} 3730 1200 0 0 {name=l328 lab=branch3_true}
C {lab_pin.sym} 3770 1230 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 3770 1200 0 0 {name=l330 lab=vss}
T {same as slice 1} 3910 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1350 0 0 {name=C26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1320 0 0 {name=l331 lab=clk10}
C {lab_pin.sym} 3000 1380 0 0 {name=l332 lab=vss}
T {stub, 10 um} 3120 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3750 1350 0 0 {name=C27 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3750 1320 0 0 {name=l333 lab=clkb10}
C {lab_pin.sym} 3750 1380 0 0 {name=l334 lab=vss}
T {stub, 10 um} 3870 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1650 0 0 {name=M71 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1620 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 2980 1650 0 0 {name=l336 lab=branch3_inv}
C {lab_pin.sym} 3020 1680 0 0 {name=l337 lab=clk11}
C {lab_pin.sym} 3020 1650 0 0 {name=l338 lab=vdd}
T {same as slice 1} 3160 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1750 0 0 {name=M72 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1720 0 0 {name=l339 lab=clk11}
C {lab_pin.sym} 2980 1750 0 0 {name=l340 lab=branch3_inv}
C {lab_pin.sym} 3020 1780 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 3020 1750 0 0 {name=l342 lab=vss}
T {same as slice 1} 3160 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 1650 0 0 {name=M73 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 1620 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 3730 1650 0 0 {name=l344 lab=branch3_true}
C {lab_pin.sym} 3770 1680 0 0 {name=l345 lab=clkb11}
C {lab_pin.sym} 3770 1650 0 0 {name=l346 lab=vdd}
T {same as slice 1} 3910 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 1750 0 0 {name=M74 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 1720 0 0 {name=l347 lab=clkb11}
C {lab_pin.sym} 3730 1750 0 0 {name=l348 lab=branch3_true}
C {lab_pin.sym} 3770 1780 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 3770 1750 0 0 {name=l350 lab=vss}
T {same as slice 1} 3910 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1900 0 0 {name=C28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 1870 0 0 {name=l351 lab=clk11}
C {lab_pin.sym} 3000 1930 0 0 {name=l352 lab=vss}
T {stub, 10 um} 3120 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3750 1900 0 0 {name=C29 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3750 1870 0 0 {name=l353 lab=clkb11}
C {lab_pin.sym} 3750 1930 0 0 {name=l354 lab=vss}
T {stub, 10 um} 3870 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2200 0 0 {name=M75 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2170 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 2980 2200 0 0 {name=l356 lab=branch3_inv}
C {lab_pin.sym} 3020 2230 0 0 {name=l357 lab=clk12}
C {lab_pin.sym} 3020 2200 0 0 {name=l358 lab=vdd}
T {same as slice 1} 3160 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2300 0 0 {name=M76 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2270 0 0 {name=l359 lab=clk12}
C {lab_pin.sym} 2980 2300 0 0 {name=l360 lab=branch3_inv}
C {lab_pin.sym} 3020 2330 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 3020 2300 0 0 {name=l362 lab=vss}
T {same as slice 1} 3160 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 2200 0 0 {name=M77 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 2170 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 3730 2200 0 0 {name=l364 lab=branch3_true}
C {lab_pin.sym} 3770 2230 0 0 {name=l365 lab=clkb12}
C {lab_pin.sym} 3770 2200 0 0 {name=l366 lab=vdd}
T {same as slice 1} 3910 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 2300 0 0 {name=M78 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 2270 0 0 {name=l367 lab=clkb12}
C {lab_pin.sym} 3730 2300 0 0 {name=l368 lab=branch3_true}
C {lab_pin.sym} 3770 2330 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 3770 2300 0 0 {name=l370 lab=vss}
T {same as slice 1} 3910 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 2450 0 0 {name=C30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 2420 0 0 {name=l371 lab=clk12}
C {lab_pin.sym} 3000 2480 0 0 {name=l372 lab=vss}
T {stub, 10 um} 3120 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3750 2450 0 0 {name=C31 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3750 2420 0 0 {name=l373 lab=clkb12}
C {lab_pin.sym} 3750 2480 0 0 {name=l374 lab=vss}
T {stub, 10 um} 3870 2440 0 0 0.2 0.2 {}
T {branch 4, slices 13 to 15} 4500 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -400 0 0 {name=M79 l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -430 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 4480 -400 0 0 {name=l376 lab=clk}
C {lab_pin.sym} 4520 -370 0 0 {name=l377 lab=branch4_pre}
C {lab_pin.sym} 4520 -400 0 0 {name=l378 lab=vdd}
T {three quarters of branch 1} 4660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -300 0 0 {name=M80 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -330 0 0 {name=l379 lab=branch4_pre}
C {lab_pin.sym} 4480 -300 0 0 {name=l380 lab=clk}
C {lab_pin.sym} 4520 -270 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 4520 -300 0 0 {name=l382 lab=vss}
T {three quarters of branch 1} 4660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -150 0 0 {name=M81 l=0.13u w=8.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -180 0 0 {name=l383 lab=vdd}
C {lab_pin.sym} 4480 -150 0 0 {name=l384 lab=branch4_pre}
C {lab_pin.sym} 4520 -120 0 0 {name=l385 lab=branch4_true}
C {lab_pin.sym} 4520 -150 0 0 {name=l386 lab=vdd}
T {three quarters of branch 1} 4660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -50 0 0 {name=M82 l=0.13u w=4.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -80 0 0 {name=l387 lab=branch4_true}
C {lab_pin.sym} 4480 -50 0 0 {name=l388 lab=branch4_pre}
C {lab_pin.sym} 4520 -20 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 4520 -50 0 0 {name=l390 lab=vss}
T {three quarters of branch 1} 4660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 -400 0 0 {name=M83 l=0.13u w=7.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 -430 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 5230 -400 0 0 {name=l392 lab=clk}
C {lab_pin.sym} 5270 -370 0 0 {name=l393 lab=branch4_inv}
C {lab_pin.sym} 5270 -400 0 0 {name=l394 lab=vdd}
T {three quarters of branch 1} 5410 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 -300 0 0 {name=M84 l=0.13u w=3.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5270 -330 0 0 {name=l395 lab=branch4_inv}
C {lab_pin.sym} 5230 -300 0 0 {name=l396 lab=clk}
C {lab_pin.sym} 5270 -270 0 0 {name=l397 lab=vss}
C {lab_pin.sym} 5270 -300 0 0 {name=l398 lab=vss}
T {three quarters of branch 1} 5410 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 -150 0 0 {name=M85 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 -180 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 5230 -150 0 0 {name=l400 lab=branch4_true}
C {lab_pin.sym} 5270 -120 0 0 {name=l401 lab=branch4_inv}
C {lab_pin.sym} 5270 -150 0 0 {name=l402 lab=vdd}
T {three quarters of branch 1} 5410 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 -50 0 0 {name=M86 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5270 -80 0 0 {name=l403 lab=branch4_inv}
C {lab_pin.sym} 5230 -50 0 0 {name=l404 lab=branch4_true}
C {lab_pin.sym} 5270 -20 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 5270 -50 0 0 {name=l406 lab=vss}
T {three quarters of branch 1} 5410 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 100 0 0 {name=M87 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 70 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 5230 100 0 0 {name=l408 lab=branch4_inv}
C {lab_pin.sym} 5270 130 0 0 {name=l409 lab=branch4_true}
C {lab_pin.sym} 5270 100 0 0 {name=l410 lab=vdd}
T {three quarters of branch 1} 5410 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 200 0 0 {name=M88 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5270 170 0 0 {name=l411 lab=branch4_true}
C {lab_pin.sym} 5230 200 0 0 {name=l412 lab=branch4_inv}
C {lab_pin.sym} 5270 230 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 5270 200 0 0 {name=l414 lab=vss}
T {three quarters of branch 1} 5410 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 150 0 0 {name=C32 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 4500 120 0 0 {name=l415 lab=branch4_true}
C {lab_pin.sym} 4500 180 0 0 {name=l416 lab=vss}
T {branch wire, 45 um} 4620 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 300 0 0 {name=C33 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 4500 270 0 0 {name=l417 lab=branch4_inv}
C {lab_pin.sym} 4500 330 0 0 {name=l418 lab=vss}
T {branch wire, 45 um} 4620 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 550 0 0 {name=M89 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 520 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 4480 550 0 0 {name=l420 lab=branch4_inv}
C {lab_pin.sym} 4520 580 0 0 {name=l421 lab=clk13}
C {lab_pin.sym} 4520 550 0 0 {name=l422 lab=vdd}
T {same as slice 1} 4660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 650 0 0 {name=M90 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 620 0 0 {name=l423 lab=clk13}
C {lab_pin.sym} 4480 650 0 0 {name=l424 lab=branch4_inv}
C {lab_pin.sym} 4520 680 0 0 {name=l425 lab=vss}
C {lab_pin.sym} 4520 650 0 0 {name=l426 lab=vss}
T {same as slice 1} 4660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 550 0 0 {name=M91 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 520 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 5230 550 0 0 {name=l428 lab=branch4_true}
C {lab_pin.sym} 5270 580 0 0 {name=l429 lab=clkb13}
C {lab_pin.sym} 5270 550 0 0 {name=l430 lab=vdd}
T {same as slice 1} 5410 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 650 0 0 {name=M92 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5270 620 0 0 {name=l431 lab=clkb13}
C {lab_pin.sym} 5230 650 0 0 {name=l432 lab=branch4_true}
C {lab_pin.sym} 5270 680 0 0 {name=l433 lab=vss}
C {lab_pin.sym} 5270 650 0 0 {name=l434 lab=vss}
T {same as slice 1} 5410 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 800 0 0 {name=C34 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4500 770 0 0 {name=l435 lab=clk13}
C {lab_pin.sym} 4500 830 0 0 {name=l436 lab=vss}
T {stub, 10 um} 4620 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5250 800 0 0 {name=C35 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5250 770 0 0 {name=l437 lab=clkb13}
C {lab_pin.sym} 5250 830 0 0 {name=l438 lab=vss}
T {stub, 10 um} 5370 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1100 0 0 {name=M93 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1070 0 0 {name=l439 lab=vdd}
C {lab_pin.sym} 4480 1100 0 0 {name=l440 lab=branch4_inv}
C {lab_pin.sym} 4520 1130 0 0 {name=l441 lab=clk14}
C {lab_pin.sym} 4520 1100 0 0 {name=l442 lab=vdd}
T {same as slice 1} 4660 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1200 0 0 {name=M94 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1170 0 0 {name=l443 lab=clk14}
C {lab_pin.sym} 4480 1200 0 0 {name=l444 lab=branch4_inv}
C {lab_pin.sym} 4520 1230 0 0 {name=l445 lab=vss}
C {lab_pin.sym} 4520 1200 0 0 {name=l446 lab=vss}
T {same as slice 1} 4660 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 1100 0 0 {name=M95 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 1070 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 5230 1100 0 0 {name=l448 lab=branch4_true}
C {lab_pin.sym} 5270 1130 0 0 {name=l449 lab=clkb14}
C {lab_pin.sym} 5270 1100 0 0 {name=l450 lab=vdd}
T {same as slice 1} 5410 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 1200 0 0 {name=M96 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5270 1170 0 0 {name=l451 lab=clkb14}
C {lab_pin.sym} 5230 1200 0 0 {name=l452 lab=branch4_true}
C {lab_pin.sym} 5270 1230 0 0 {name=l453 lab=vss}
C {lab_pin.sym} 5270 1200 0 0 {name=l454 lab=vss}
T {same as slice 1} 5410 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 1350 0 0 {name=C36 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4500 1320 0 0 {name=l455 lab=clk14}
C {lab_pin.sym} 4500 1380 0 0 {name=l456 lab=vss}
T {stub, 10 um} 4620 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5250 1350 0 0 {name=C37 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5250 1320 0 0 {name=l457 lab=clkb14}
C {lab_pin.sym} 5250 1380 0 0 {name=l458 lab=vss}
T {stub, 10 um} 5370 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 1650 0 0 {name=M97 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1620 0 0 {name=l459 lab=vdd}
C {lab_pin.sym} 4480 1650 0 0 {name=l460 lab=branch4_inv}
C {lab_pin.sym} 4520 1680 0 0 {name=l461 lab=clk15}
C {lab_pin.sym} 4520 1650 0 0 {name=l462 lab=vdd}
T {same as slice 1} 4660 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1750 0 0 {name=M98 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1720 0 0 {name=l463 lab=clk15}
C {lab_pin.sym} 4480 1750 0 0 {name=l464 lab=branch4_inv}
C {lab_pin.sym} 4520 1780 0 0 {name=l465 lab=vss}
C {lab_pin.sym} 4520 1750 0 0 {name=l466 lab=vss}
T {same as slice 1} 4660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 1650 0 0 {name=M99 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5270 1620 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 5230 1650 0 0 {name=l468 lab=branch4_true}
C {lab_pin.sym} 5270 1680 0 0 {name=l469 lab=clkb15}
C {lab_pin.sym} 5270 1650 0 0 {name=l470 lab=vdd}
T {same as slice 1} 5410 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 1750 0 0 {name=M100 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5270 1720 0 0 {name=l471 lab=clkb15}
C {lab_pin.sym} 5230 1750 0 0 {name=l472 lab=branch4_true}
C {lab_pin.sym} 5270 1780 0 0 {name=l473 lab=vss}
C {lab_pin.sym} 5270 1750 0 0 {name=l474 lab=vss}
T {same as slice 1} 5410 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 1900 0 0 {name=C38 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4500 1870 0 0 {name=l475 lab=clk15}
C {lab_pin.sym} 4500 1930 0 0 {name=l476 lab=vss}
T {stub, 10 um} 4620 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5250 1900 0 0 {name=C39 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5250 1870 0 0 {name=l477 lab=clkb15}
C {lab_pin.sym} 5250 1930 0 0 {name=l478 lab=vss}
T {stub, 10 um} 5370 1890 0 0 0.2 0.2 {}
