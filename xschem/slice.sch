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
C {ipin.sym} -900 -360 0 0 {name=p7 lab=sign}
C {ipin.sym} -900 -320 0 0 {name=p8 lab=mag0}
C {ipin.sym} -900 -280 0 0 {name=p9 lab=mag1}
C {ipin.sym} -900 -240 0 0 {name=p10 lab=mag2}
C {ipin.sym} -900 -200 0 0 {name=p11 lab=mag3}
C {ipin.sym} -900 -160 0 0 {name=p12 lab=trim_en}
C {opin.sym} -900 -120 0 0 {name=p13 lab=d}
C {opin.sym} -900 -80 0 0 {name=p14 lab=db}
C {iopin.sym} -900 -40 0 0 {name=p15 lab=vdd}
C {iopin.sym} -900 0 0 0 {name=p16 lab=vss}
C {xschem/comparator.sym} -300 -400 0 0 {name=xcomparator}
C {xschem/trim_array.sym} -300 -100 0 0 {name=xtrim}
C {xschem/sr_latch.sym} 200 -400 0 0 {name=xlatch}
C {lab_pin.sym} -400 -450 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -400 -430 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -400 -410 0 0 {name=l3 lab=refp}
C {lab_pin.sym} -400 -390 0 0 {name=l4 lab=refn}
C {lab_pin.sym} -400 -370 0 0 {name=l5 lab=clk}
C {lab_pin.sym} -400 -350 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} -200 -450 0 1 {name=l7 lab=dip}
C {lab_pin.sym} -200 -430 0 1 {name=l8 lab=din}
C {lab_pin.sym} -200 -410 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -200 -390 0 1 {name=l10 lab=outn}
C {lab_pin.sym} -200 -370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -200 -350 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -400 -150 0 0 {name=l13 lab=sign}
C {lab_pin.sym} -400 -130 0 0 {name=l14 lab=mag0}
C {lab_pin.sym} -400 -110 0 0 {name=l15 lab=mag1}
C {lab_pin.sym} -400 -90 0 0 {name=l16 lab=mag2}
C {lab_pin.sym} -400 -70 0 0 {name=l17 lab=mag3}
C {lab_pin.sym} -400 -50 0 0 {name=l18 lab=trim_en}
C {lab_pin.sym} -200 -150 0 1 {name=l19 lab=dip}
C {lab_pin.sym} -200 -130 0 1 {name=l20 lab=din}
C {lab_pin.sym} -200 -110 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -200 -90 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 120 -430 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 120 -410 0 0 {name=l24 lab=outn}
C {lab_pin.sym} 120 -390 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 120 -370 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 280 -430 0 1 {name=l27 lab=d}
C {lab_pin.sym} 280 -410 0 1 {name=l28 lab=db}
