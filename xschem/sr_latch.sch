v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=s}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=r}
C {opin.sym} -600 -320 0 0 {name=p3 lab=d}
C {opin.sym} -600 -280 0 0 {name=p4 lab=db}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
T {set side} -300 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -400 0 0 {name=l2 lab=s}
C {lab_pin.sym} -280 -370 0 0 {name=l3 lab=xs}
C {lab_pin.sym} -280 -400 0 0 {name=l4 lab=vdd}
T {stronger than the n, trip near mid-supply, above the outputs' common bump} -140 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l5 lab=xs}
C {lab_pin.sym} -320 -300 0 0 {name=l6 lab=s}
C {lab_pin.sym} -280 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -300 0 0 {name=l8 lab=vss}
T {pulls the driver gate down soon after s rises} -140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -150 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -320 -150 0 0 {name=l10 lab=xs}
C {lab_pin.sym} -280 -120 0 0 {name=l11 lab=d}
C {lab_pin.sym} -280 -150 0 0 {name=l12 lab=vdd}
T {raises d into the dac gate and 15 ff of wire, two fingers for less drain} -140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -50 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -80 0 0 {name=l13 lab=db}
C {lab_pin.sym} -320 -50 0 0 {name=l14 lab=s}
C {lab_pin.sym} -280 -20 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 -50 0 0 {name=l16 lab=vss}
T {pulls db at once, sized against the keeper and the bump} -140 -60 0 0 0.2 0.2 {}
T {reset side} 500 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l18 lab=r}
C {lab_pin.sym} 520 -370 0 0 {name=l19 lab=xr}
C {lab_pin.sym} 520 -400 0 0 {name=l20 lab=vdd}
T {as on the set side} 660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l21 lab=xr}
C {lab_pin.sym} 480 -300 0 0 {name=l22 lab=r}
C {lab_pin.sym} 520 -270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 -300 0 0 {name=l24 lab=vss}
T {as on the set side} 660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 480 -150 0 0 {name=l26 lab=xr}
C {lab_pin.sym} 520 -120 0 0 {name=l27 lab=db}
C {lab_pin.sym} 520 -150 0 0 {name=l28 lab=vdd}
T {as on the set side} 660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l29 lab=d}
C {lab_pin.sym} 480 -50 0 0 {name=l30 lab=r}
C {lab_pin.sym} 520 -20 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 -50 0 0 {name=l32 lab=vss}
T {as on the set side} 660 -60 0 0 0.2 0.2 {}
T {keeper} -300 70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 150 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 120 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -320 150 0 0 {name=l34 lab=db}
C {lab_pin.sym} -280 180 0 0 {name=l35 lab=d}
C {lab_pin.sym} -280 150 0 0 {name=l36 lab=vdd}
T {weak, holds d through the reset half cycle} -140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 250 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 220 0 0 {name=l37 lab=d}
C {lab_pin.sym} -320 250 0 0 {name=l38 lab=db}
C {lab_pin.sym} -280 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -280 250 0 0 {name=l40 lab=vss}
T {weak, finishes the fall of d} -140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 480 150 0 0 {name=l42 lab=d}
C {lab_pin.sym} 520 180 0 0 {name=l43 lab=db}
C {lab_pin.sym} 520 150 0 0 {name=l44 lab=vdd}
T {same as the d keeper} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l45 lab=db}
C {lab_pin.sym} 480 250 0 0 {name=l46 lab=d}
C {lab_pin.sym} 520 280 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 520 250 0 0 {name=l48 lab=vss}
T {same as the d keeper} 660 240 0 0 0.2 0.2 {}
