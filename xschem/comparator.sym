v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 7 -100 -50 -80 -50 {}
T {inp} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
L 7 -100 -30 -80 -30 {}
T {inn} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
L 7 -100 -10 -80 -10 {}
T {refp} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=refp dir=in}
L 7 -100 10 -80 10 {}
T {refn} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=refn dir=in}
L 7 -100 30 -80 30 {}
T {clk} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=clk dir=in}
L 7 -100 50 -80 50 {}
T {clkb} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=clkb dir=in}
L 7 80 -50 100 -50 {}
T {dip} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=dip dir=inout}
L 7 80 -30 100 -30 {}
T {din} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=din dir=inout}
L 7 80 -10 100 -10 {}
T {outp} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=outp dir=out}
L 7 80 10 100 10 {}
T {outn} 75 4 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=outn dir=out}
L 7 80 30 100 30 {}
T {vdd} 75 24 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vdd dir=inout}
L 7 80 50 100 50 {}
T {vss} 75 44 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vss dir=inout}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.2 0.2 {}
