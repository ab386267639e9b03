v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=vrefp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=vrefn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=t1}
C {opin.sym} -400 -80 0 0 {name=p4 lab=t2}
C {opin.sym} -400 -40 0 0 {name=p5 lab=t3}
C {opin.sym} -400 0 0 0 {name=p6 lab=t4}
C {opin.sym} -400 40 0 0 {name=p7 lab=t5}
C {opin.sym} -400 80 0 0 {name=p8 lab=t6}
C {opin.sym} -400 120 0 0 {name=p9 lab=t7}
C {opin.sym} -400 160 0 0 {name=p10 lab=t8}
C {opin.sym} -400 200 0 0 {name=p11 lab=t9}
C {opin.sym} -400 240 0 0 {name=p12 lab=t10}
C {opin.sym} -400 280 0 0 {name=p13 lab=t11}
C {opin.sym} -400 320 0 0 {name=p14 lab=t12}
C {opin.sym} -400 360 0 0 {name=p15 lab=t13}
C {opin.sym} -400 400 0 0 {name=p16 lab=t14}
C {opin.sym} -400 440 0 0 {name=p17 lab=t15}
C {iopin.sym} -400 480 0 0 {name=p18 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vrefp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=t15}
T {34.7 ohm, so the corner spread through the 5 ohm ends stays under 0.5 mV, 48 um2 for matching} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=t15}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=t14}
T {same as r1} 110 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=t14}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=t13}
T {same as r1} 110 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R4 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l7 lab=t13}
C {lab_pin.sym} 0 330 0 0 {name=l8 lab=t12}
T {same as r1} 110 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R5 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=t12}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=t11}
T {same as r1} 110 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R6 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l11 lab=t11}
C {lab_pin.sym} 0 530 0 0 {name=l12 lab=t10}
T {same as r1} 110 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R7 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l13 lab=t10}
C {lab_pin.sym} 0 630 0 0 {name=l14 lab=t9}
T {same as r1} 110 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R8 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l15 lab=t9}
C {lab_pin.sym} 0 730 0 0 {name=l16 lab=t8}
T {same as r1} 110 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R9 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l17 lab=t8}
C {lab_pin.sym} 0 830 0 0 {name=l18 lab=t7}
T {same as r1} 110 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R10 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l19 lab=t7}
C {lab_pin.sym} 0 930 0 0 {name=l20 lab=t6}
T {same as r1} 110 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R11 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l21 lab=t6}
C {lab_pin.sym} 0 1030 0 0 {name=l22 lab=t5}
T {same as r1} 110 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R12 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l23 lab=t5}
C {lab_pin.sym} 0 1130 0 0 {name=l24 lab=t4}
T {same as r1} 110 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R13 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l25 lab=t4}
C {lab_pin.sym} 0 1230 0 0 {name=l26 lab=t3}
T {same as r1} 110 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R14 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l27 lab=t3}
C {lab_pin.sym} 0 1330 0 0 {name=l28 lab=t2}
T {same as r1} 110 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R15 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l29 lab=t2}
C {lab_pin.sym} 0 1430 0 0 {name=l30 lab=t1}
T {same as r1} 110 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R16 w=20u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l31 lab=t1}
C {lab_pin.sym} 0 1530 0 0 {name=l32 lab=vrefn}
T {same as r1} 110 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 70 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 40 0 0 {name=l33 lab=t15}
C {lab_pin.sym} 400 100 0 0 {name=l34 lab=vss}
T {0.15 pf keeps the slowest mode near 0.2 ns} 510 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 170 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 140 0 0 {name=l35 lab=t14}
C {lab_pin.sym} 400 200 0 0 {name=l36 lab=vss}
T {same as c1} 510 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 270 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 240 0 0 {name=l37 lab=t13}
C {lab_pin.sym} 400 300 0 0 {name=l38 lab=vss}
T {same as c1} 510 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 370 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 340 0 0 {name=l39 lab=t12}
C {lab_pin.sym} 400 400 0 0 {name=l40 lab=vss}
T {same as c1} 510 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 470 0 0 {name=C5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 440 0 0 {name=l41 lab=t11}
C {lab_pin.sym} 400 500 0 0 {name=l42 lab=vss}
T {same as c1} 510 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 570 0 0 {name=C6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 540 0 0 {name=l43 lab=t10}
C {lab_pin.sym} 400 600 0 0 {name=l44 lab=vss}
T {same as c1} 510 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 670 0 0 {name=C7 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 640 0 0 {name=l45 lab=t9}
C {lab_pin.sym} 400 700 0 0 {name=l46 lab=vss}
T {same as c1} 510 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 770 0 0 {name=C8 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 740 0 0 {name=l47 lab=t8}
C {lab_pin.sym} 400 800 0 0 {name=l48 lab=vss}
T {same as c1} 510 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 870 0 0 {name=C9 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 840 0 0 {name=l49 lab=t7}
C {lab_pin.sym} 400 900 0 0 {name=l50 lab=vss}
T {same as c1} 510 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 970 0 0 {name=C10 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 940 0 0 {name=l51 lab=t6}
C {lab_pin.sym} 400 1000 0 0 {name=l52 lab=vss}
T {same as c1} 510 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1070 0 0 {name=C11 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1040 0 0 {name=l53 lab=t5}
C {lab_pin.sym} 400 1100 0 0 {name=l54 lab=vss}
T {same as c1} 510 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1170 0 0 {name=C12 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1140 0 0 {name=l55 lab=t4}
C {lab_pin.sym} 400 1200 0 0 {name=l56 lab=vss}
T {same as c1} 510 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1270 0 0 {name=C13 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1240 0 0 {name=l57 lab=t3}
C {lab_pin.sym} 400 1300 0 0 {name=l58 lab=vss}
T {same as c1} 510 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1370 0 0 {name=C14 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1340 0 0 {name=l59 lab=t2}
C {lab_pin.sym} 400 1400 0 0 {name=l60 lab=vss}
T {same as c1} 510 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1470 0 0 {name=C15 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1440 0 0 {name=l61 lab=t1}
C {lab_pin.sym} 400 1500 0 0 {name=l62 lab=vss}
T {same as c1} 510 1460 0 0 0.2 0.2 {}
