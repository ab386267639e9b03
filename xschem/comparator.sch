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
C {lab_pin.sym} -280 -570 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -320 -600 0 0 {name=l3 lab=inp}
C {lab_pin.sym} -280 -600 0 0 {name=l4 lab=vss}
T {quad of 3.5 um2 each for the offset budget, l=1u for overdrive at 0.7 v} -160 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=M2 l=1u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 0 {name=l5 lab=xn}
C {lab_pin.sym} -280 -470 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -320 -500 0 0 {name=l7 lab=inn}
C {lab_pin.sym} -280 -500 0 0 {name=l8 lab=vss}
T {as m1} -160 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -400 0 0 {name=M3 l=1u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l9 lab=xn}
C {lab_pin.sym} -280 -370 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -320 -400 0 0 {name=l11 lab=refp}
C {lab_pin.sym} -280 -400 0 0 {name=l12 lab=vss}
T {tap pair drawn equal to the signal pair} -160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M4 l=1u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l13 lab=xp}
C {lab_pin.sym} -280 -270 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -320 -300 0 0 {name=l15 lab=refn}
C {lab_pin.sym} -280 -300 0 0 {name=l16 lab=vss}
T {as m3} -160 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -180 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -210 0 0 {name=l17 lab=dip}
C {lab_pin.sym} -280 -150 0 0 {name=l18 lab=xp}
C {lab_pin.sym} -320 -180 0 0 {name=l19 lab=clk}
C {lab_pin.sym} -280 -180 0 0 {name=l20 lab=vss}
T {drain switch, wide so the quad stays saturated and its mismatch is shielded} -160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -80 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -110 0 0 {name=l21 lab=din}
C {lab_pin.sym} -280 -50 0 0 {name=l22 lab=xn}
C {lab_pin.sym} -320 -80 0 0 {name=l23 lab=clk}
C {lab_pin.sym} -280 -80 0 0 {name=l24 lab=vss}
T {as m5} -160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 40 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 10 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -280 70 0 0 {name=l26 lab=dip}
C {lab_pin.sym} -320 40 0 0 {name=l27 lab=clk}
C {lab_pin.sym} -280 40 0 0 {name=l28 lab=vdd}
T {recharges dip within the reset half cycle} -160 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 140 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 110 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -280 170 0 0 {name=l30 lab=din}
C {lab_pin.sym} -320 140 0 0 {name=l31 lab=clk}
C {lab_pin.sym} -280 140 0 0 {name=l32 lab=vdd}
T {as m7} -160 130 0 0 0.2 0.2 {}
T {kick neutralisation} -300 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 330 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 300 0 0 {name=l33 lab=nd}
C {lab_pin.sym} -280 360 0 0 {name=l34 lab=nd}
C {lab_pin.sym} -320 330 0 0 {name=l35 lab=inp}
C {lab_pin.sym} -280 330 0 0 {name=l36 lab=vss}
T {one third of the quad charge, sign of the kick reversed by clkb} -160 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 430 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 400 0 0 {name=l37 lab=nd}
C {lab_pin.sym} -280 460 0 0 {name=l38 lab=nd}
C {lab_pin.sym} -320 430 0 0 {name=l39 lab=inn}
C {lab_pin.sym} -280 430 0 0 {name=l40 lab=vss}
T {as m9} -160 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 530 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 500 0 0 {name=l41 lab=nd}
C {lab_pin.sym} -280 560 0 0 {name=l42 lab=nd}
C {lab_pin.sym} -320 530 0 0 {name=l43 lab=refp}
C {lab_pin.sym} -280 530 0 0 {name=l44 lab=vss}
T {as m9} -160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 630 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 600 0 0 {name=l45 lab=nd}
C {lab_pin.sym} -280 660 0 0 {name=l46 lab=nd}
C {lab_pin.sym} -320 630 0 0 {name=l47 lab=refn}
C {lab_pin.sym} -280 630 0 0 {name=l48 lab=vss}
T {as m9} -160 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 760 0 0 {name=R1 w=0.5u l=1.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 730 0 0 {name=l49 lab=clkb}
C {lab_pin.sym} -300 790 0 0 {name=l50 lab=nd}
T {about 1 kohm, delays the dummy edge onto the quad kick} -240 750 0 0 0.2 0.2 {}
T {second stage} 700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=M13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 720 -570 0 0 {name=l52 lab=tl}
C {lab_pin.sym} 680 -600 0 0 {name=l53 lab=clkb}
C {lab_pin.sym} 720 -600 0 0 {name=l54 lab=vdd}
T {tail sized for regeneration at ss_cold} 840 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -480 0 0 {name=M14 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 0 {name=l55 lab=tl}
C {lab_pin.sym} 720 -450 0 0 {name=l56 lab=outp}
C {lab_pin.sym} 680 -480 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 720 -480 0 0 {name=l58 lab=vdd}
T {latch p, l=0.2u for matching at little speed cost} 840 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=M15 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -410 0 0 {name=l59 lab=tl}
C {lab_pin.sym} 720 -350 0 0 {name=l60 lab=outn}
C {lab_pin.sym} 680 -380 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 720 -380 0 0 {name=l62 lab=vdd}
T {as m14} 840 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -260 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -290 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 720 -230 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 680 -260 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 720 -260 0 0 {name=l66 lab=vss}
T {latch n, small, least offset weight} 840 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 720 -130 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 680 -160 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 720 -160 0 0 {name=l70 lab=vss}
T {as m16} 840 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=M18 l=0.3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 720 -10 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 680 -40 0 0 {name=l73 lab=dip}
C {lab_pin.sym} 720 -40 0 0 {name=l74 lab=vss}
T {holds outp low until dip is well down, area sets the latch offset} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=M19 l=0.3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 720 90 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 680 60 0 0 {name=l77 lab=din}
C {lab_pin.sym} 720 60 0 0 {name=l78 lab=vss}
T {as m18} 840 50 0 0 0.2 0.2 {}
