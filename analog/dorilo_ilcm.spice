.subckt dorilo_ilcm ref_in clk_ref clk_out div_out pd_early pd_polarity
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ inj_en gate w0 w1 hold trim0 trim1 trim2 trim3 osc_en
+ div_p0 div_p1 div_p2 div_p3 div_s div_sync vdd vss

* REFERENCE PATH AND PULSE
xref ref_in clk_ref vdd vss ref_buffer
xpulse clk_ref inj_en gate w0 w1 hold pulse strobe_release strobe_hold vdd vss pulse_gen

* TANK AND INJECTION
xosc a_p a_n b_p b_n band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 osc_en vdd vss dorilo_osc
xswitch a_p a_n pulse vss inj_switch

* DETECTORS
* sampler_b reads only the sign of a frozen V_B near its peak, so it keeps the mid trim code
xsample_a strobe_release a_p a_n trim0 trim1 trim2 trim3 pd_early vdd vss sampler
xsample_b strobe_hold b_p b_n vss vss vss vdd pd_polarity vdd vss sampler

* OUTPUT AND DIVIDER
xbuffer a_p a_n clk_out vdd vss out_buffer
xdivider clk_out div_p0 div_p1 div_p2 div_p3 div_s div_sync div_out vdd vss dorilo_div

* WIRE LOAD
Cw_a_p a_p vss {wire_ff*cap_scale*1e-15}
Cw_a_n a_n vss {wire_ff*cap_scale*1e-15}
Cw_b_p b_p vss {wire_ff*cap_scale*1e-15}
Cw_b_n b_n vss {wire_ff*cap_scale*1e-15}
Cw_pulse pulse vss {wire_ff*cap_scale*1e-15}
Cw_strobe_release strobe_release vss {wire_ff*cap_scale*1e-15}
Cw_strobe_hold strobe_hold vss {wire_ff*cap_scale*1e-15}
.ends dorilo_ilcm
