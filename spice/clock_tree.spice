* clock tree from the clk pin to each slice's clk and clkb
.subckt clock_tree clk clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13
+ clk14 clk15 clkb1 clkb2 clkb3 clkb4 clkb5 clkb6 clkb7 clkb8 clkb9 clkb10 clkb11 clkb12 clkb13
+ clkb14 clkb15 vdd vss

* spine, 410 um along the column of slices
xwire_spine clk vss cparasitic C=41f

* branch 1, slices 1 to 4, 110 um of branch wire and a 10 um stub to each slice
xbranch1 clk branch1_true branch1_inv vdd vss clock_branch
xwire_branch1_true branch1_true vss cparasitic C=11f
xwire_branch1_inv branch1_inv vss cparasitic C=11f
xclk1 branch1_inv clk1 vdd vss clock_buffer
xclkb1 branch1_true clkb1 vdd vss clock_buffer
xwire_clk1 clk1 vss cparasitic C=1f
xwire_clkb1 clkb1 vss cparasitic C=1f
xclk2 branch1_inv clk2 vdd vss clock_buffer
xclkb2 branch1_true clkb2 vdd vss clock_buffer
xwire_clk2 clk2 vss cparasitic C=1f
xwire_clkb2 clkb2 vss cparasitic C=1f
xclk3 branch1_inv clk3 vdd vss clock_buffer
xclkb3 branch1_true clkb3 vdd vss clock_buffer
xwire_clk3 clk3 vss cparasitic C=1f
xwire_clkb3 clkb3 vss cparasitic C=1f
xclk4 branch1_inv clk4 vdd vss clock_buffer
xclkb4 branch1_true clkb4 vdd vss clock_buffer
xwire_clk4 clk4 vss cparasitic C=1f
xwire_clkb4 clkb4 vss cparasitic C=1f

* branch 2, slices 5 to 8, 110 um of branch wire and a 10 um stub to each slice
xbranch2 clk branch2_true branch2_inv vdd vss clock_branch
xwire_branch2_true branch2_true vss cparasitic C=11f
xwire_branch2_inv branch2_inv vss cparasitic C=11f
xclk5 branch2_inv clk5 vdd vss clock_buffer
xclkb5 branch2_true clkb5 vdd vss clock_buffer
xwire_clk5 clk5 vss cparasitic C=1f
xwire_clkb5 clkb5 vss cparasitic C=1f
xclk6 branch2_inv clk6 vdd vss clock_buffer
xclkb6 branch2_true clkb6 vdd vss clock_buffer
xwire_clk6 clk6 vss cparasitic C=1f
xwire_clkb6 clkb6 vss cparasitic C=1f
xclk7 branch2_inv clk7 vdd vss clock_buffer
xclkb7 branch2_true clkb7 vdd vss clock_buffer
xwire_clk7 clk7 vss cparasitic C=1f
xwire_clkb7 clkb7 vss cparasitic C=1f
xclk8 branch2_inv clk8 vdd vss clock_buffer
xclkb8 branch2_true clkb8 vdd vss clock_buffer
xwire_clk8 clk8 vss cparasitic C=1f
xwire_clkb8 clkb8 vss cparasitic C=1f

* branch 3, slices 9 to 12, 110 um of branch wire and a 10 um stub to each slice
xbranch3 clk branch3_true branch3_inv vdd vss clock_branch
xwire_branch3_true branch3_true vss cparasitic C=11f
xwire_branch3_inv branch3_inv vss cparasitic C=11f
xclk9 branch3_inv clk9 vdd vss clock_buffer
xclkb9 branch3_true clkb9 vdd vss clock_buffer
xwire_clk9 clk9 vss cparasitic C=1f
xwire_clkb9 clkb9 vss cparasitic C=1f
xclk10 branch3_inv clk10 vdd vss clock_buffer
xclkb10 branch3_true clkb10 vdd vss clock_buffer
xwire_clk10 clk10 vss cparasitic C=1f
xwire_clkb10 clkb10 vss cparasitic C=1f
xclk11 branch3_inv clk11 vdd vss clock_buffer
xclkb11 branch3_true clkb11 vdd vss clock_buffer
xwire_clk11 clk11 vss cparasitic C=1f
xwire_clkb11 clkb11 vss cparasitic C=1f
xclk12 branch3_inv clk12 vdd vss clock_buffer
xclkb12 branch3_true clkb12 vdd vss clock_buffer
xwire_clk12 clk12 vss cparasitic C=1f
xwire_clkb12 clkb12 vss cparasitic C=1f

* branch 4, slices 13 to 15, 83 um of branch wire and a 10 um stub to each slice
xbranch4 clk branch4_true branch4_inv vdd vss clock_branch_short
xwire_branch4_true branch4_true vss cparasitic C=8.3f
xwire_branch4_inv branch4_inv vss cparasitic C=8.3f
xclk13 branch4_inv clk13 vdd vss clock_buffer
xclkb13 branch4_true clkb13 vdd vss clock_buffer
xwire_clk13 clk13 vss cparasitic C=1f
xwire_clkb13 clkb13 vss cparasitic C=1f
xclk14 branch4_inv clk14 vdd vss clock_buffer
xclkb14 branch4_true clkb14 vdd vss clock_buffer
xwire_clk14 clk14 vss cparasitic C=1f
xwire_clkb14 clkb14 vss cparasitic C=1f
xclk15 branch4_inv clk15 vdd vss clock_buffer
xclkb15 branch4_true clkb15 vdd vss clock_buffer
xwire_clk15 clk15 vss cparasitic C=1f
xwire_clkb15 clkb15 vss cparasitic C=1f
.ends clock_tree
