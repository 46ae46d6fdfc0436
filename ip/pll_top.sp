* nyarotaryclock top level
.subckt pll_top ref_clk rst_n bd0 bd1 bd2 bd3 cp_hold ring_en ring_alt mon_en mon_chop
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 cmp_strobe
+ ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n
+ div_clk clk_q cmp_out dir dir_n vwin_lo vwin_hi trim_lo trim_hi vctrl vdd vdd_mon vss
xcore ref_clk rst_n bd0 bd1 bd2 bd3 cp_hold ring_en ring_alt ck0p ck0n ck90p ck90n
+ ck180p ck180n ck270p ck270n div_clk clk_q dir dir_n vwin_lo vwin_hi trim_lo trim_hi vctrl vbn vdd vss pll_core

* monitor on its own supply pin
xmon ck0p ck0n ck90p ck90n mon_en mon_chop lc0 lc1 lc2 lc3 lc4 lc5 lc6 cmp_strobe cmp_out
+ vbn vdd_mon vss monitor
.ends pll_top
