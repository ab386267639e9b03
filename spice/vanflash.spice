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

* slice k sets t_k against t_16-k, so its threshold is (k - 8) x 40 mV
xmux1 vinp vinn t1 t15 trim_en inp1 inn1 vdd vss trim_mux
xslice1 inp1 inn1 t1 t15 clk1 clkb1 sign1 mag1_0 mag1_1 mag1_2 mag1_3 trim_en d1 db1 vdd vss slice
xmux2 vinp vinn t2 t14 trim_en inp2 inn2 vdd vss trim_mux
xslice2 inp2 inn2 t2 t14 clk2 clkb2 sign2 mag2_0 mag2_1 mag2_2 mag2_3 trim_en d2 db2 vdd vss slice
xmux3 vinp vinn t3 t13 trim_en inp3 inn3 vdd vss trim_mux
xslice3 inp3 inn3 t3 t13 clk3 clkb3 sign3 mag3_0 mag3_1 mag3_2 mag3_3 trim_en d3 db3 vdd vss slice
xmux4 vinp vinn t4 t12 trim_en inp4 inn4 vdd vss trim_mux
xslice4 inp4 inn4 t4 t12 clk4 clkb4 sign4 mag4_0 mag4_1 mag4_2 mag4_3 trim_en d4 db4 vdd vss slice
xmux5 vinp vinn t5 t11 trim_en inp5 inn5 vdd vss trim_mux
xslice5 inp5 inn5 t5 t11 clk5 clkb5 sign5 mag5_0 mag5_1 mag5_2 mag5_3 trim_en d5 db5 vdd vss slice
xmux6 vinp vinn t6 t10 trim_en inp6 inn6 vdd vss trim_mux
xslice6 inp6 inn6 t6 t10 clk6 clkb6 sign6 mag6_0 mag6_1 mag6_2 mag6_3 trim_en d6 db6 vdd vss slice
xmux7 vinp vinn t7 t9 trim_en inp7 inn7 vdd vss trim_mux
xslice7 inp7 inn7 t7 t9 clk7 clkb7 sign7 mag7_0 mag7_1 mag7_2 mag7_3 trim_en d7 db7 vdd vss slice
xmux8 vinp vinn t8 t8 trim_en inp8 inn8 vdd vss trim_mux
xslice8 inp8 inn8 t8 t8 clk8 clkb8 sign8 mag8_0 mag8_1 mag8_2 mag8_3 trim_en d8 db8 vdd vss slice
xmux9 vinp vinn t9 t7 trim_en inp9 inn9 vdd vss trim_mux
xslice9 inp9 inn9 t9 t7 clk9 clkb9 sign9 mag9_0 mag9_1 mag9_2 mag9_3 trim_en d9 db9 vdd vss slice
xmux10 vinp vinn t10 t6 trim_en inp10 inn10 vdd vss trim_mux
xslice10 inp10 inn10 t10 t6 clk10 clkb10 sign10 mag10_0 mag10_1 mag10_2 mag10_3 trim_en d10 db10 vdd vss slice
xmux11 vinp vinn t11 t5 trim_en inp11 inn11 vdd vss trim_mux
xslice11 inp11 inn11 t11 t5 clk11 clkb11 sign11 mag11_0 mag11_1 mag11_2 mag11_3 trim_en d11 db11 vdd vss slice
xmux12 vinp vinn t12 t4 trim_en inp12 inn12 vdd vss trim_mux
xslice12 inp12 inn12 t12 t4 clk12 clkb12 sign12 mag12_0 mag12_1 mag12_2 mag12_3 trim_en d12 db12 vdd vss slice
xmux13 vinp vinn t13 t3 trim_en inp13 inn13 vdd vss trim_mux
xslice13 inp13 inn13 t13 t3 clk13 clkb13 sign13 mag13_0 mag13_1 mag13_2 mag13_3 trim_en d13 db13 vdd vss slice
xmux14 vinp vinn t14 t2 trim_en inp14 inn14 vdd vss trim_mux
xslice14 inp14 inn14 t14 t2 clk14 clkb14 sign14 mag14_0 mag14_1 mag14_2 mag14_3 trim_en d14 db14 vdd vss slice
xmux15 vinp vinn t15 t1 trim_en inp15 inn15 vdd vss trim_mux
xslice15 inp15 inn15 t15 t1 clk15 clkb15 sign15 mag15_0 mag15_1 mag15_2 mag15_3 trim_en d15 db15 vdd vss slice

* estimated wiring for a column of fifteen slices at 15 um pitch beside the ladder, 0.1 fF/um
xwire_vinp vinp vss cparasitic C=25f
xwire_vinn vinn vss cparasitic C=25f
xwire_trim_en trim_en vss cparasitic C=25f
* tap t_j reaches slice j beside it and crosses the column to slice 16-j
xwire_t1 t1 vss cparasitic C=23f
xwire_t2 t2 vss cparasitic C=20f
xwire_t3 t3 vss cparasitic C=17f
xwire_t4 t4 vss cparasitic C=14f
xwire_t5 t5 vss cparasitic C=11f
xwire_t6 t6 vss cparasitic C=8f
xwire_t7 t7 vss cparasitic C=5f
xwire_t8 t8 vss cparasitic C=2f
xwire_t9 t9 vss cparasitic C=5f
xwire_t10 t10 vss cparasitic C=8f
xwire_t11 t11 vss cparasitic C=11f
xwire_t12 t12 vss cparasitic C=14f
xwire_t13 t13 vss cparasitic C=17f
xwire_t14 t14 vss cparasitic C=20f
xwire_t15 t15 vss cparasitic C=23f
.ends vanflash
