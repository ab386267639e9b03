v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=vinp}
C {ipin.sym} -500 -160 0 0 {name=p2 lab=vinn}
C {ipin.sym} -500 -120 0 0 {name=p3 lab=tapp}
C {ipin.sym} -500 -80 0 0 {name=p4 lab=tapn}
C {ipin.sym} -500 -40 0 0 {name=p5 lab=trim_en}
C {opin.sym} -500 0 0 0 {name=p6 lab=inp}
C {opin.sym} -500 40 0 0 {name=p7 lab=inn}
C {iopin.sym} -500 80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -500 120 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=trim_en}
C {lab_pin.sym} -180 30 0 0 {name=l3 lab=normal}
C {lab_pin.sym} -180 0 0 0 {name=l4 lab=vdd}
T {small, the select is static} -90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l5 lab=normal}
C {lab_pin.sym} -220 100 0 0 {name=l6 lab=trim_en}
C {lab_pin.sym} -180 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 100 0 0 {name=l8 lab=vss}
T {small, the select is static} -90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -220 300 0 0 {name=l10 lab=normal}
C {lab_pin.sym} -180 330 0 0 {name=l11 lab=trim}
C {lab_pin.sym} -180 300 0 0 {name=l12 lab=vdd}
T {local copy keeps switch charge off trim_en} -90 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l13 lab=trim}
C {lab_pin.sym} -220 400 0 0 {name=l14 lab=normal}
C {lab_pin.sym} -180 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -180 400 0 0 {name=l16 lab=vss}
T {same as m2} -90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=0.35u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=normal}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=vinp}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vss}
T {one wide finger, narrow ones lose the low end at ss_cold} 410 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M6 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l21 lab=vinp}
C {lab_pin.sym} 280 150 0 0 {name=l22 lab=trim}
C {lab_pin.sym} 320 180 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 320 150 0 0 {name=l24 lab=vinp}
T {well on the line, carries 0.62 to 0.86 v at ss_cold} 410 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M7 l=0.35u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=trim}
C {lab_pin.sym} 320 330 0 0 {name=l27 lab=tapp}
C {lab_pin.sym} 320 300 0 0 {name=l28 lab=vss}
T {as m5, so trim mode recovers the kick as normal mode} 410 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=M8 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l29 lab=tapp}
C {lab_pin.sym} 280 450 0 0 {name=l30 lab=normal}
C {lab_pin.sym} 320 480 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 320 450 0 0 {name=l32 lab=tapp}
T {as m6, well on the tap} 410 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M9 l=0.35u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=normal}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=vinn}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=vss}
T {same as m5} 1110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=M10 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l37 lab=vinn}
C {lab_pin.sym} 980 150 0 0 {name=l38 lab=trim}
C {lab_pin.sym} 1020 180 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 1020 150 0 0 {name=l40 lab=vinn}
T {same as m6} 1110 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M11 l=0.35u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=trim}
C {lab_pin.sym} 1020 330 0 0 {name=l43 lab=tapn}
C {lab_pin.sym} 1020 300 0 0 {name=l44 lab=vss}
T {same as m7} 1110 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=M12 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=l45 lab=tapn}
C {lab_pin.sym} 980 450 0 0 {name=l46 lab=normal}
C {lab_pin.sym} 1020 480 0 0 {name=l47 lab=inn}
C {lab_pin.sym} 1020 450 0 0 {name=l48 lab=tapn}
T {same as m8} 1110 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 650 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 150 620 0 0 {name=l49 lab=vinp}
C {lab_pin.sym} 150 680 0 0 {name=l50 lab=vss}
T {nwell of m6 to substrate, 8 um2 and 12 um} 260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 850 650 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 850 620 0 0 {name=l51 lab=vinn}
C {lab_pin.sym} 850 680 0 0 {name=l52 lab=vss}
T {nwell of m10 to substrate, as c1} 960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 800 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 150 770 0 0 {name=l53 lab=tapp}
C {lab_pin.sym} 150 830 0 0 {name=l54 lab=vss}
T {nwell of m8 to substrate, as c1} 260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 850 800 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 850 770 0 0 {name=l55 lab=tapn}
C {lab_pin.sym} 850 830 0 0 {name=l56 lab=vss}
T {nwell of m12 to substrate, as c1} 960 790 0 0 0.2 0.2 {}
