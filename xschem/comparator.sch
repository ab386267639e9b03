v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -560 0 0 {name=p2 lab=inn}
C {ipin.sym} -900 -520 0 0 {name=p3 lab=refp}
C {ipin.sym} -900 -480 0 0 {name=p4 lab=refn}
C {ipin.sym} -900 -440 0 0 {name=p5 lab=clk}
C {ipin.sym} -900 -400 0 0 {name=p6 lab=clkb}
C {iopin.sym} -900 -360 0 0 {name=p7 lab=dip}
C {iopin.sym} -900 -320 0 0 {name=p8 lab=din}
C {opin.sym} -900 -280 0 0 {name=p9 lab=outp}
C {opin.sym} -900 -240 0 0 {name=p10 lab=outn}
C {iopin.sym} -900 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -900 -160 0 0 {name=p12 lab=vss}
T {first stage} -300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -600 0 0 {name=M1 l=1u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l1 lab=xp}
C {lab_pin.sym} -320 -600 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -280 -570 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -280 -600 0 0 {name=l4 lab=vss}
T {quad of 3.5 um2 each, one of four equal two-finger devices for a common-centroid layout} -160 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=M2 l=1u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 0 {name=l5 lab=xn}
C {lab_pin.sym} -320 -500 0 0 {name=l6 lab=inn}
C {lab_pin.sym} -280 -470 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -500 0 0 {name=l8 lab=vss}
T {as m1} -160 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -400 0 0 {name=M3 l=1u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l9 lab=xn}
C {lab_pin.sym} -320 -400 0 0 {name=l10 lab=refp}
C {lab_pin.sym} -280 -370 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -280 -400 0 0 {name=l12 lab=vss}
T {tap pair drawn equal to the signal pair} -160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M4 l=1u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l13 lab=xp}
C {lab_pin.sym} -320 -300 0 0 {name=l14 lab=refn}
C {lab_pin.sym} -280 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 -300 0 0 {name=l16 lab=vss}
T {as m3} -160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l17 lab=dip}
C {lab_pin.sym} -320 -200 0 0 {name=l18 lab=clk}
C {lab_pin.sym} -280 -170 0 0 {name=l19 lab=xp}
C {lab_pin.sym} -280 -200 0 0 {name=l20 lab=vss}
T {drain switch, wide so the quad stays saturated and keeps its channel through reset} -160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l21 lab=din}
C {lab_pin.sym} -320 -100 0 0 {name=l22 lab=clk}
C {lab_pin.sym} -280 -70 0 0 {name=l23 lab=xn}
C {lab_pin.sym} -280 -100 0 0 {name=l24 lab=vss}
T {as m5} -160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -320 0 0 0 {name=l26 lab=clk}
C {lab_pin.sym} -280 30 0 0 {name=l27 lab=dip}
C {lab_pin.sym} -280 0 0 0 {name=l28 lab=vdd}
T {recharges dip and the feedback drains fully at ss_cold} -160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=M8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -320 100 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -280 130 0 0 {name=l31 lab=din}
C {lab_pin.sym} -280 100 0 0 {name=l32 lab=vdd}
T {as m7} -160 90 0 0 0.2 0.2 {}
T {positive feedback} 700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=M20 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 0 {name=l33 lab=fs}
C {lab_pin.sym} 680 -600 0 0 {name=l34 lab=din}
C {lab_pin.sym} 720 -570 0 0 {name=l35 lab=dip}
C {lab_pin.sym} 720 -600 0 0 {name=l36 lab=vdd}
T {cross-coupled, regenerates dip - din once both have fallen a threshold below vdd} 840 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=M21 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l37 lab=fs}
C {lab_pin.sym} 680 -500 0 0 {name=l38 lab=dip}
C {lab_pin.sym} 720 -470 0 0 {name=l39 lab=din}
C {lab_pin.sym} 720 -500 0 0 {name=l40 lab=vdd}
T {as m20} 840 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M22 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l42 lab=cut}
C {lab_pin.sym} 720 -370 0 0 {name=l43 lab=fs}
C {lab_pin.sym} 720 -400 0 0 {name=l44 lab=vdd}
T {off once a latch output has risen, so the side held high draws no current} 840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 680 -300 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 720 -270 0 0 {name=l47 lab=outp_low}
C {lab_pin.sym} 720 -300 0 0 {name=l48 lab=vdd}
T {skewed to trip high, the cut waits for the latch} 840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l49 lab=outp_low}
C {lab_pin.sym} 680 -200 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 720 -170 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 720 -200 0 0 {name=l52 lab=vss}
T {minimum} 840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 720 -70 0 0 {name=l55 lab=outn_low}
C {lab_pin.sym} 720 -100 0 0 {name=l56 lab=vdd}
T {as m23} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l57 lab=outn_low}
C {lab_pin.sym} 680 0 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 720 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l60 lab=vss}
T {as m24} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=l62 lab=outp_low}
C {lab_pin.sym} 720 130 0 0 {name=l63 lab=cut}
C {lab_pin.sym} 720 100 0 0 {name=l64 lab=vdd}
T {nand, cut rises when either output has risen} 840 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l66 lab=outn_low}
C {lab_pin.sym} 720 230 0 0 {name=l67 lab=cut}
C {lab_pin.sym} 720 200 0 0 {name=l68 lab=vdd}
T {as m27} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l69 lab=cut}
C {lab_pin.sym} 680 300 0 0 {name=l70 lab=outp_low}
C {lab_pin.sym} 720 330 0 0 {name=l71 lab=cut_mid}
C {lab_pin.sym} 720 300 0 0 {name=l72 lab=vss}
T {series pair of the nand} 840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l73 lab=cut_mid}
C {lab_pin.sym} 680 400 0 0 {name=l74 lab=outn_low}
C {lab_pin.sym} 720 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l76 lab=vss}
T {as m29} 840 390 0 0 0.2 0.2 {}
T {kick neutralisation} 1700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -600 0 0 {name=M9 l=1u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 0 {name=l77 lab=nd}
C {lab_pin.sym} 1680 -600 0 0 {name=l78 lab=inp}
C {lab_pin.sym} 1720 -570 0 0 {name=l79 lab=nd}
C {lab_pin.sym} 1720 -600 0 0 {name=l80 lab=vss}
T {sign of the kick reversed by clkb; 1.35 um, so that the fifteen slices' level-dependent edge kick on the shared input lines nearly cancels} 1840 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 0 {name=M10 l=1u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 0 {name=l81 lab=nd}
C {lab_pin.sym} 1680 -500 0 0 {name=l82 lab=inn}
C {lab_pin.sym} 1720 -470 0 0 {name=l83 lab=nd}
C {lab_pin.sym} 1720 -500 0 0 {name=l84 lab=vss}
T {as m9} 1840 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -400 0 0 {name=M11 l=1u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 0 {name=l85 lab=nd}
C {lab_pin.sym} 1680 -400 0 0 {name=l86 lab=refp}
C {lab_pin.sym} 1720 -370 0 0 {name=l87 lab=nd}
C {lab_pin.sym} 1720 -400 0 0 {name=l88 lab=vss}
T {as m9} 1840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=M12 l=1u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 0 {name=l89 lab=nd}
C {lab_pin.sym} 1680 -300 0 0 {name=l90 lab=refn}
C {lab_pin.sym} 1720 -270 0 0 {name=l91 lab=nd}
C {lab_pin.sym} 1720 -300 0 0 {name=l92 lab=vss}
T {as m9} 1840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -200 0 0 {name=R1 w=0.5u l=1.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -230 0 0 {name=l93 lab=clkb}
C {lab_pin.sym} 1700 -170 0 0 {name=l94 lab=nd}
T {about 1 kohm, delays the dummy edge onto the quad kick} 1840 -210 0 0 0.2 0.2 {}
T {second stage} 2700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -600 0 0 {name=M13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2680 -600 0 0 {name=l112 lab=clkb}
C {lab_pin.sym} 2720 -570 0 0 {name=l113 lab=tl}
C {lab_pin.sym} 2720 -600 0 0 {name=l114 lab=vdd}
T {tail sized for regeneration at ss_cold} 2840 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -500 0 0 {name=M14 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 0 {name=l115 lab=tl}
C {lab_pin.sym} 2680 -500 0 0 {name=l116 lab=outn}
C {lab_pin.sym} 2720 -470 0 0 {name=l117 lab=outp}
C {lab_pin.sym} 2720 -500 0 0 {name=l118 lab=vdd}
T {latch p, l=0.2u keeps the take-over late enough for the gain at ss_cold and 85 C} 2840 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=M15 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 0 {name=l119 lab=tl}
C {lab_pin.sym} 2680 -400 0 0 {name=l120 lab=outp}
C {lab_pin.sym} 2720 -370 0 0 {name=l121 lab=outn}
C {lab_pin.sym} 2720 -400 0 0 {name=l122 lab=vdd}
T {as m14} 2840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -300 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 0 {name=l123 lab=outp}
C {lab_pin.sym} 2680 -300 0 0 {name=l124 lab=outn}
C {lab_pin.sym} 2720 -270 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2720 -300 0 0 {name=l126 lab=vss}
T {latch n, small, least offset weight} 2840 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 2680 -200 0 0 {name=l128 lab=outp}
C {lab_pin.sym} 2720 -170 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2720 -200 0 0 {name=l130 lab=vss}
T {as m16} 2840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=M18 l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 0 {name=l131 lab=outp}
C {lab_pin.sym} 2680 -100 0 0 {name=l132 lab=dip}
C {lab_pin.sym} 2720 -70 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2720 -100 0 0 {name=l134 lab=vss}
T {holds outp low against the tail until dip and din have fallen far, so the feedback has time to regenerate; 4 um hands over too early, 6 um draws more tail current} 2840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=M19 l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l135 lab=outn}
C {lab_pin.sym} 2680 0 0 0 {name=l136 lab=din}
C {lab_pin.sym} 2720 30 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l138 lab=vss}
T {as m18} 2840 -10 0 0 0.2 0.2 {}
