out_buffer duty at 4.5 GHz, one mismatch seed
.include ${header}
.include ${netlist}

* SUPPLY
* The supply ramps up from zero, because under some mismatch draws the operating point of the
* self-biased inverter chain does not converge when solved directly.
vdd vdd 0 pwl(0 0 100p {vdd})

* TANK STAND-IN
* The oscillator does not yet run under mismatch in every seed, so antiphase sines behind the tank's
* impedance drive node A here, at the swing and common mode of the nominal oscillator at 4.5 GHz.
va_p source_p 0 sin(${common_mode} ${amplitude} ${frequency} 0 0 0)
va_n source_n 0 sin(${common_mode} ${amplitude} ${frequency} 0 0 180)
rs_p source_p a_p ${source_ohms}
rs_n source_n a_n ${source_ohms}
Cw_a_p a_p 0 {wire_ff*cap_scale*1e-15}
Cw_a_n a_n 0 {wire_ff*cap_scale*1e-15}

* BUFFER AND LOAD
* The divider's TSPC clock input is a capacitor here.
xbuffer a_p a_n out vdd 0 out_buffer
xport 0 vdd out port_y INVx4_ASAP7_75t_L
ctspc out 0 {${tspc_ff}f*cap_scale}
Cw_out out 0 {wire_ff*cap_scale*1e-15}
Cw_port_y port_y 0 {wire_ff*cap_scale*1e-15}

.options method=trap
.tran ${step} ${stop} 0 ${step}
.control
save v(out)
run
wrdata ${wave} v(out)
.endc
.end
