v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 -80 -40 -60 -40 {}
T {clk} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clk dir=in}
L 7 60 -20 80 -20 {}
T {true} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=true dir=out}
L 7 60 0 80 0 {}
T {inv} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=inv dir=out}
L 7 -80 20 -60 20 {}
T {vdd} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 7 -80 40 -60 40 {}
T {vss} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {@symname} -30 -80 0 0 0.25 0.25 {}
T {@name} -30 65 0 0 0.2 0.2 {}
