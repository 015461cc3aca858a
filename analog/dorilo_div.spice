.subckt dorilo_div clk p0 p1 p2 p3 s sync out vdd vss
xprescaler clk mc clk2 vdd vss tspc_23
xcounter clk2 clk p0 p1 p2 p3 s sync mc out vdd vss div_counter
Cw_clk2 clk2 vss {wire_ff*cap_scale*1e-15}
Cw_mc mc vss {wire_ff*cap_scale*1e-15}
.ends
