v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=clk}
C {opin.sym} -900 -560 0 0 {name=p2 lab=true}
C {opin.sym} -900 -520 0 0 {name=p3 lab=inv}
C {iopin.sym} -900 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -900 -440 0 0 {name=p5 lab=vss}
T {clkb side} -300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=M1 l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -280 -570 0 0 {name=l3 lab=pre}
C {lab_pin.sym} -280 -600 0 0 {name=l4 lab=vdd}
T {three quarters of clock_branch, for three slices} -160 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=M2 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 0 {name=l5 lab=pre}
C {lab_pin.sym} -320 -500 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -280 -470 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -500 0 0 {name=l8 lab=vss}
T {half the p} -160 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=M3 l=0.13u w=8.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -320 -400 0 0 {name=l10 lab=pre}
C {lab_pin.sym} -280 -370 0 0 {name=l11 lab=true}
C {lab_pin.sym} -280 -400 0 0 {name=l12 lab=vdd}
T {three clkb buffers and 45 um of branch wire} -160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M4 l=0.13u w=4.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 0 {name=l13 lab=true}
C {lab_pin.sym} -320 -300 0 0 {name=l14 lab=pre}
C {lab_pin.sym} -280 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 -300 0 0 {name=l16 lab=vss}
T {half the p} -160 -310 0 0 0.2 0.2 {}
T {clk side} 700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=M5 l=0.13u w=7.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -600 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 720 -570 0 0 {name=l19 lab=inv}
C {lab_pin.sym} 720 -600 0 0 {name=l20 lab=vdd}
T {three quarters of clock_branch} 840 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=M6 l=0.13u w=3.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l21 lab=inv}
C {lab_pin.sym} 680 -500 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 720 -470 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 -500 0 0 {name=l24 lab=vss}
T {three quarters of clock_branch} 840 -510 0 0 0.2 0.2 {}
T {pair keeper} 1700 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=M7 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1680 -600 0 0 {name=l26 lab=true}
C {lab_pin.sym} 1720 -570 0 0 {name=l27 lab=inv}
C {lab_pin.sym} 1720 -600 0 0 {name=l28 lab=vdd}
T {weak, holds the branch pair in step} 1840 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -500 0 0 {name=M8 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 0 {name=l29 lab=inv}
C {lab_pin.sym} 1680 -500 0 0 {name=l30 lab=true}
C {lab_pin.sym} 1720 -470 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1720 -500 0 0 {name=l32 lab=vss}
T {half the p} 1840 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=M9 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1680 -400 0 0 {name=l34 lab=inv}
C {lab_pin.sym} 1720 -370 0 0 {name=l35 lab=true}
C {lab_pin.sym} 1720 -400 0 0 {name=l36 lab=vdd}
T {as m7} 1840 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=M10 l=0.13u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 0 {name=l37 lab=true}
C {lab_pin.sym} 1680 -300 0 0 {name=l38 lab=inv}
C {lab_pin.sym} 1720 -270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1720 -300 0 0 {name=l40 lab=vss}
T {as m8} 1840 -310 0 0 0.2 0.2 {}
