staircase case: three cycles at codes 3, 12 and an undecided one
.param vdd=1.2
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
.control
tran 10p 6n
wrdata codes.txt v(xdut.inp8) v(xdut.inn8) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12)
+ v(d13) v(d14) v(d15) v(db1) v(db2) v(db3) v(db4) v(db5) v(db6) v(db7) v(db8) v(db9) v(db10)
+ v(db11) v(db12) v(db13) v(db14) v(db15)
.endc
.end
