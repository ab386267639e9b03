v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=in}
C {opin.sym} -900 -560 0 0 {name=p2 lab=out}
C {iopin.sym} -900 -520 0 0 {name=p3 lab=vdd}
C {iopin.sym} -900 -480 0 0 {name=p4 lab=vss}
T {slice buffer} -300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -600 0 0 {name=l2 lab=in}
C {lab_pin.sym} -280 -570 0 0 {name=l3 lab=out}
C {lab_pin.sym} -280 -600 0 0 {name=l4 lab=vdd}
T {drives one slice's clk or clkb gates and its stub} -160 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -500 0 0 {name=M2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -530 0 0 {name=l5 lab=out}
C {lab_pin.sym} -320 -500 0 0 {name=l6 lab=in}
C {lab_pin.sym} -280 -470 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 -500 0 0 {name=l8 lab=vss}
T {half the p, for equal edges} -160 -510 0 0 0.2 0.2 {}
