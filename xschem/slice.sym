v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 7 -100 -110 -80 -110 {}
T {inp} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=inp dir=in}
L 7 -100 -90 -80 -90 {}
T {inn} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inn dir=in}
L 7 -100 -70 -80 -70 {}
T {refp} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=refp dir=in}
L 7 -100 -50 -80 -50 {}
T {refn} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=refn dir=in}
L 7 -100 -30 -80 -30 {}
T {clk} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=clk dir=in}
L 7 -100 -10 -80 -10 {}
T {clkb} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=clkb dir=in}
L 7 -100 10 -80 10 {}
T {sign} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=sign dir=in}
L 7 -100 30 -80 30 {}
T {mag0} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=mag0 dir=in}
L 7 -100 50 -80 50 {}
T {mag1} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=mag1 dir=in}
L 7 -100 70 -80 70 {}
T {mag2} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=mag2 dir=in}
L 7 -100 90 -80 90 {}
T {mag3} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=mag3 dir=in}
L 7 -100 110 -80 110 {}
T {trim_en} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=trim_en dir=in}
L 7 80 -110 100 -110 {}
T {d} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=d dir=out}
L 7 80 -90 100 -90 {}
T {db} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=db dir=out}
L 7 80 -70 100 -70 {}
T {vdd} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=vdd dir=inout}
L 7 80 -50 100 -50 {}
T {vss} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vss dir=inout}
T {@symname} -40 -150 0 0 0.25 0.25 {}
T {@name} -40 135 0 0 0.2 0.2 {}
