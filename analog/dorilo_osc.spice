.subckt dorilo_osc a_p a_n b_p b_n band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 osc_en vdd vss

* ENABLE AND RAIL FEED
* The rails are fed through resistors and the switched-resistor fine DAC from vreg, which rail_reg
* holds against vdd from the reference of bias_cgm; osc_en turns both on.
xbias osc_en vref ibias_n vdd vss bias_cgm
xreg osc_en vref ibias_n vreg vdd vss rail_reg
xdac fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vreg rail1 rail2 vdd vss fine_dac

* GYRATOR
* gm1 inverts from A to B; gm2 has its outputs crossed so the current into A has the sign of V_B
xgm1 a_p a_n b_p b_n rail1 vdd vss gm_cell
xgm2 b_p b_n a_n a_p rail2 vdd vss gm_cell

* LOSS AND BANDS
xneg a_p a_n rail2 vss neg_res
xbank_a a_p a_n band0 band1 band2 band3 band4 band5 vss cap_bank
xbank_b b_p b_n band0 band1 band2 band3 band4 band5 vss cap_bank

* WIRE LOADS
Cw_vref vref vss {wire_ff*cap_scale*1e-15}
Cw_ibias_n ibias_n vss {wire_ff*cap_scale*1e-15}
Cw_vreg vreg vss {wire_ff*cap_scale*1e-15}
Cw_rail1 rail1 vss {wire_ff*cap_scale*1e-15}
Cw_rail2 rail2 vss {wire_ff*cap_scale*1e-15}
.ends
