* the whole quantizer with the bench's sources and loads, shared by the staircase and conversion benches
.include ../spice/clock_tree.spice
.include ../spice/vanflash.spice
* vdd comes from the corner
* klu solves the whole quantizer in less than half the time of the default sparse solver
.option klu

vsupply vdd 0 {vdd}

.include references.spice

* loop filter output, 100 ohm a line
rinp vinp_source vinp 100
rinn vinn_source vinn 100

vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclock clock_source clk 100

* normal mode, every fuse at code zero
vtrim_en trim_en 0 0
vfuse fuse 0 0

xdut vdd 0 vinp vinn vrefp vrefn clk trim_en
+ fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse
+ fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse
+ fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse
+ fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse
+ fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse fuse
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 vanflash

* every code output drives one DAC switch gate and 15 fF of wire
.subckt dac_gate gate
xswitch 0 gate 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xwire gate 0 cparasitic C=15f
.ends dac_gate
xload_d1 d1 dac_gate
xload_d2 d2 dac_gate
xload_d3 d3 dac_gate
xload_d4 d4 dac_gate
xload_d5 d5 dac_gate
xload_d6 d6 dac_gate
xload_d7 d7 dac_gate
xload_d8 d8 dac_gate
xload_d9 d9 dac_gate
xload_d10 d10 dac_gate
xload_d11 d11 dac_gate
xload_d12 d12 dac_gate
xload_d13 d13 dac_gate
xload_d14 d14 dac_gate
xload_d15 d15 dac_gate
xload_db1 db1 dac_gate
xload_db2 db2 dac_gate
xload_db3 db3 dac_gate
xload_db4 db4 dac_gate
xload_db5 db5 dac_gate
xload_db6 db6 dac_gate
xload_db7 db7 dac_gate
xload_db8 db8 dac_gate
xload_db9 db9 dac_gate
xload_db10 db10 dac_gate
xload_db11 db11 dac_gate
xload_db12 db12 dac_gate
xload_db13 db13 dac_gate
xload_db14 db14 dac_gate
xload_db15 db15 dac_gate

.control
save v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(db1) v(db2) v(db3) v(db4) v(db5) v(db6) v(db7) v(db8) v(db9) v(db10) v(db11) v(db12) v(db13) v(db14) v(db15)
+ v(xdut.inp1) v(xdut.inn1) v(xdut.inp8) v(xdut.inn8) v(xdut.inp15) v(xdut.inn15) v(xdut.xmux8.boost)
+ i(vsupply) i(vrefp_source)

* 64 cycles from the first rising edge at 5.025 ns, and one more to see the last code held;
* codes are read 20 mV from any threshold, so the step is left to the error control
tran 20p 135n 0 200p

meas tran supply_current avg i(vsupply) from=5.025n to=133.025n
meas tran ladder_current avg i(vrefp_source) from=5.025n to=133.025n

linearize v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(db1) v(db2) v(db3) v(db4) v(db5) v(db6) v(db7) v(db8) v(db9) v(db10) v(db11) v(db12) v(db13) v(db14) v(db15)
+ v(xdut.inp1) v(xdut.inn1) v(xdut.inp8) v(xdut.inn8) v(xdut.inp15) v(xdut.inn15) v(xdut.xmux8.boost)
set wr_singlescale
wrdata codes.txt v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(db1) v(db2) v(db3) v(db4) v(db5) v(db6) v(db7) v(db8) v(db9) v(db10) v(db11) v(db12) v(db13) v(db14) v(db15)
+ v(xdut.inp1) v(xdut.inn1) v(xdut.inp8) v(xdut.inn8) v(xdut.inp15) v(xdut.inn15) v(xdut.xmux8.boost)
.endc
