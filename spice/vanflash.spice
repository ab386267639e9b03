* vanflash: fifteen slices on one rppd ladder, with the trim-mode muxes and the clock tree
.subckt vanflash vdd vss vinp vinn vrefp vrefn clk trim_en sign1 sign2 sign3 sign4 sign5 sign6 sign7
+ sign8 sign9 sign10 sign11 sign12 sign13 sign14 sign15 mag1_0 mag1_1 mag1_2 mag1_3 mag2_0 mag2_1
+ mag2_2 mag2_3 mag3_0 mag3_1 mag3_2 mag3_3 mag4_0 mag4_1 mag4_2 mag4_3 mag5_0 mag5_1 mag5_2 mag5_3
+ mag6_0 mag6_1 mag6_2 mag6_3 mag7_0 mag7_1 mag7_2 mag7_3 mag8_0 mag8_1 mag8_2 mag8_3 mag9_0 mag9_1
+ mag9_2 mag9_3 mag10_0 mag10_1 mag10_2 mag10_3 mag11_0 mag11_1 mag11_2 mag11_3 mag12_0 mag12_1
+ mag12_2 mag12_3 mag13_0 mag13_1 mag13_2 mag13_3 mag14_0 mag14_1 mag14_2 mag14_3 mag15_0 mag15_1
+ mag15_2 mag15_3 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 db1 db2 db3 db4 db5 db6 db7 db8
+ db9 db10 db11 db12 db13 db14 db15

xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder
xclock clk clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ clkb1 clkb2 clkb3 clkb4 clkb5 clkb6 clkb7 clkb8 clkb9 clkb10 clkb11 clkb12 clkb13 clkb14 clkb15 vdd vss clock_tree

* slice k sets t_k against t_16-k, so its threshold is (k - 8) x 40 mV; its mux passes both pairs
xmux1 vinp vinn t1 t15 trim_en clk1 inp1 inn1 refp1 refn1 vdd vss trim_mux
xslice1 inp1 inn1 refp1 refn1 clk1 clkb1 sign1 mag1_0 mag1_1 mag1_2 mag1_3 trim_en d1 db1 vdd vss slice
xmux2 vinp vinn t2 t14 trim_en clk2 inp2 inn2 refp2 refn2 vdd vss trim_mux
xslice2 inp2 inn2 refp2 refn2 clk2 clkb2 sign2 mag2_0 mag2_1 mag2_2 mag2_3 trim_en d2 db2 vdd vss slice
xmux3 vinp vinn t3 t13 trim_en clk3 inp3 inn3 refp3 refn3 vdd vss trim_mux
xslice3 inp3 inn3 refp3 refn3 clk3 clkb3 sign3 mag3_0 mag3_1 mag3_2 mag3_3 trim_en d3 db3 vdd vss slice
xmux4 vinp vinn t4 t12 trim_en clk4 inp4 inn4 refp4 refn4 vdd vss trim_mux
xslice4 inp4 inn4 refp4 refn4 clk4 clkb4 sign4 mag4_0 mag4_1 mag4_2 mag4_3 trim_en d4 db4 vdd vss slice
xmux5 vinp vinn t5 t11 trim_en clk5 inp5 inn5 refp5 refn5 vdd vss trim_mux
xslice5 inp5 inn5 refp5 refn5 clk5 clkb5 sign5 mag5_0 mag5_1 mag5_2 mag5_3 trim_en d5 db5 vdd vss slice
xmux6 vinp vinn t6 t10 trim_en clk6 inp6 inn6 refp6 refn6 vdd vss trim_mux
xslice6 inp6 inn6 refp6 refn6 clk6 clkb6 sign6 mag6_0 mag6_1 mag6_2 mag6_3 trim_en d6 db6 vdd vss slice
xmux7 vinp vinn t7 t9 trim_en clk7 inp7 inn7 refp7 refn7 vdd vss trim_mux
xslice7 inp7 inn7 refp7 refn7 clk7 clkb7 sign7 mag7_0 mag7_1 mag7_2 mag7_3 trim_en d7 db7 vdd vss slice
xmux8 vinp vinn t8 t8 trim_en clk8 inp8 inn8 refp8 refn8 vdd vss trim_mux
xslice8 inp8 inn8 refp8 refn8 clk8 clkb8 sign8 mag8_0 mag8_1 mag8_2 mag8_3 trim_en d8 db8 vdd vss slice
xmux9 vinp vinn t9 t7 trim_en clk9 inp9 inn9 refp9 refn9 vdd vss trim_mux
xslice9 inp9 inn9 refp9 refn9 clk9 clkb9 sign9 mag9_0 mag9_1 mag9_2 mag9_3 trim_en d9 db9 vdd vss slice
xmux10 vinp vinn t10 t6 trim_en clk10 inp10 inn10 refp10 refn10 vdd vss trim_mux
xslice10 inp10 inn10 refp10 refn10 clk10 clkb10 sign10 mag10_0 mag10_1 mag10_2 mag10_3 trim_en d10 db10 vdd vss slice
xmux11 vinp vinn t11 t5 trim_en clk11 inp11 inn11 refp11 refn11 vdd vss trim_mux
xslice11 inp11 inn11 refp11 refn11 clk11 clkb11 sign11 mag11_0 mag11_1 mag11_2 mag11_3 trim_en d11 db11 vdd vss slice
xmux12 vinp vinn t12 t4 trim_en clk12 inp12 inn12 refp12 refn12 vdd vss trim_mux
xslice12 inp12 inn12 refp12 refn12 clk12 clkb12 sign12 mag12_0 mag12_1 mag12_2 mag12_3 trim_en d12 db12 vdd vss slice
xmux13 vinp vinn t13 t3 trim_en clk13 inp13 inn13 refp13 refn13 vdd vss trim_mux
xslice13 inp13 inn13 refp13 refn13 clk13 clkb13 sign13 mag13_0 mag13_1 mag13_2 mag13_3 trim_en d13 db13 vdd vss slice
xmux14 vinp vinn t14 t2 trim_en clk14 inp14 inn14 refp14 refn14 vdd vss trim_mux
xslice14 inp14 inn14 refp14 refn14 clk14 clkb14 sign14 mag14_0 mag14_1 mag14_2 mag14_3 trim_en d14 db14 vdd vss slice
xmux15 vinp vinn t15 t1 trim_en clk15 inp15 inn15 refp15 refn15 vdd vss trim_mux
xslice15 inp15 inn15 refp15 refn15 clk15 clkb15 sign15 mag15_0 mag15_1 mag15_2 mag15_3 trim_en d15 db15 vdd vss slice

* estimated wiring for a column of fifteen slices at the drawn slice's 27.5 um pitch beside
* the ladder, 0.1 fF/um
xwire_vinp vinp vss cparasitic C=46f
xwire_vinn vinn vss cparasitic C=46f
xwire_trim_en trim_en vss cparasitic C=46f
* tap t_j reaches slice j beside it and crosses the column to slice 16-j
xwire_t1 t1 vss cparasitic C=42f
xwire_t2 t2 vss cparasitic C=37f
xwire_t3 t3 vss cparasitic C=31f
xwire_t4 t4 vss cparasitic C=26f
xwire_t5 t5 vss cparasitic C=20f
xwire_t6 t6 vss cparasitic C=15f
xwire_t7 t7 vss cparasitic C=9f
xwire_t8 t8 vss cparasitic C=4f
xwire_t9 t9 vss cparasitic C=9f
xwire_t10 t10 vss cparasitic C=15f
xwire_t11 t11 vss cparasitic C=20f
xwire_t12 t12 vss cparasitic C=26f
xwire_t13 t13 vss cparasitic C=31f
xwire_t14 t14 vss cparasitic C=37f
xwire_t15 t15 vss cparasitic C=42f
* mux wells to substrate: a 4 um pmos well of 5 fF on each line in every mux, and on each tap
* the trim, tap and off pmos of two muxes in wells of 12 fF each
xwell_vinp vinp vss cparasitic C=75f
xwell_vinn vinn vss cparasitic C=75f
xwell_t1 t1 vss cparasitic C=24f
xwell_t2 t2 vss cparasitic C=24f
xwell_t3 t3 vss cparasitic C=24f
xwell_t4 t4 vss cparasitic C=24f
xwell_t5 t5 vss cparasitic C=24f
xwell_t6 t6 vss cparasitic C=24f
xwell_t7 t7 vss cparasitic C=24f
xwell_t8 t8 vss cparasitic C=24f
xwell_t9 t9 vss cparasitic C=24f
xwell_t10 t10 vss cparasitic C=24f
xwell_t11 t11 vss cparasitic C=24f
xwell_t12 t12 vss cparasitic C=24f
xwell_t13 t13 vss cparasitic C=24f
xwell_t14 t14 vss cparasitic C=24f
xwell_t15 t15 vss cparasitic C=24f
.ends vanflash
