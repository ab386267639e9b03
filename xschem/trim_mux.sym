v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 -80 -60 -60 -60 {}
T {vinp} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vinp dir=in}
L 7 -80 -40 -60 -40 {}
T {vinn} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vinn dir=in}
L 7 -80 -20 -60 -20 {}
T {tapp} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=tapp dir=in}
L 7 -80 0 -60 0 {}
T {tapn} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=tapn dir=in}
L 7 -80 20 -60 20 {}
T {trim_en} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trim_en dir=in}
L 7 -80 40 -60 40 {}
T {clk} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=clk dir=in}
L 7 60 -60 80 -60 {}
T {inp} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=inp dir=out}
L 7 60 -40 80 -40 {}
T {inn} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=inn dir=out}
L 7 60 -20 80 -20 {}
T {refp} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=refp dir=out}
L 7 60 0 80 0 {}
T {refn} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=refn dir=out}
L 7 60 20 80 20 {}
T {vdd} 55 14 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 7 60 40 80 40 {}
T {vss} 55 34 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} -30 85 0 0 0.2 0.2 {}
