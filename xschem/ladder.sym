v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -170 60 -170 {}
L 4 60 -170 60 170 {}
L 4 60 170 -60 170 {}
L 4 -60 170 -60 -170 {}
L 7 -80 -150 -60 -150 {}
T {vrefp} -55 -156 0 0 0.2 0.2 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=vrefp dir=in}
L 7 -80 -130 -60 -130 {}
T {vrefn} -55 -136 0 0 0.2 0.2 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=vrefn dir=in}
L 7 60 -150 80 -150 {}
T {t1} 55 -156 0 1 0.2 0.2 {}
B 5 77.5 -152.5 82.5 -147.5 {name=t1 dir=out}
L 7 60 -130 80 -130 {}
T {t2} 55 -136 0 1 0.2 0.2 {}
B 5 77.5 -132.5 82.5 -127.5 {name=t2 dir=out}
L 7 60 -110 80 -110 {}
T {t3} 55 -116 0 1 0.2 0.2 {}
B 5 77.5 -112.5 82.5 -107.5 {name=t3 dir=out}
L 7 60 -90 80 -90 {}
T {t4} 55 -96 0 1 0.2 0.2 {}
B 5 77.5 -92.5 82.5 -87.5 {name=t4 dir=out}
L 7 60 -70 80 -70 {}
T {t5} 55 -76 0 1 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=t5 dir=out}
L 7 60 -50 80 -50 {}
T {t6} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=t6 dir=out}
L 7 60 -30 80 -30 {}
T {t7} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=t7 dir=out}
L 7 60 -10 80 -10 {}
T {t8} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=t8 dir=out}
L 7 60 10 80 10 {}
T {t9} 55 4 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=t9 dir=out}
L 7 60 30 80 30 {}
T {t10} 55 24 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=t10 dir=out}
L 7 60 50 80 50 {}
T {t11} 55 44 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=t11 dir=out}
L 7 60 70 80 70 {}
T {t12} 55 64 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=t12 dir=out}
L 7 60 90 80 90 {}
T {t13} 55 84 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=t13 dir=out}
L 7 60 110 80 110 {}
T {t14} 55 104 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=t14 dir=out}
L 7 60 130 80 130 {}
T {t15} 55 124 0 1 0.2 0.2 {}
B 5 77.5 127.5 82.5 132.5 {name=t15 dir=out}
L 7 60 150 80 150 {}
T {vss} 55 144 0 1 0.2 0.2 {}
B 5 77.5 147.5 82.5 152.5 {name=vss dir=inout}
T {@symname} -30 -190 0 0 0.25 0.25 {}
T {@name} -30 175 0 0 0.2 0.2 {}
