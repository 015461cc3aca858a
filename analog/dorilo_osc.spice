.subckt dorilo_osc a_p a_n b_p b_n band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 osc_en vdd vss

* BIAS AND RAIL FEED
* The rail current is the reference drop of bias_cgm (ibias_p, vdd minus a Vgs/R current
* through a resistor) across the conductance of fine_dac, held there by fine_dac's amplifier,
* so it does not follow vdd.
xbias osc_en ibias_n ibias_p vdd vss bias_cgm
xdac fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 osc_en ibias_n ibias_p rail1 rail2 vdd vss fine_dac

* GYRATOR
* gm1 inverts from A to B; gm2 has its outputs crossed so the current into A has the sign of V_B
xgm1 a_p a_n b_p b_n rail1 vdd vss gm_cell
xgm2 b_p b_n a_n a_p rail2 vdd vss gm_cell

* LOSS AND BANDS
xneg a_p a_n rail2 vss neg_res
xbank_a a_p a_n band0 band1 band2 band3 band4 band5 vss cap_bank
xbank_b b_p b_n band0 band1 band2 band3 band4 band5 vss cap_bank

* WIRE LOADS
Cw_ibias_n ibias_n vss {wire_ff*cap_scale*1e-15}
Cw_ibias_p ibias_p vss {wire_ff*cap_scale*1e-15}
Cw_rail1 rail1 vss {wire_ff*cap_scale*1e-15}
Cw_rail2 rail2 vss {wire_ff*cap_scale*1e-15}
.ends
