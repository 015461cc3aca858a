dorilo_osc re-band settling, a bank bit turning off at ss 125 C
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.include build/netlist/bias_cgm.spice
.include build/netlist/rail_reg.spice
.include build/netlist/fine_dac.spice
.include build/netlist/gm_cell.spice
.include build/netlist/neg_res.spice
.include build/netlist/cap_bank.spice
.include build/netlist/inj_switch.spice
.include build/netlist/sampler.spice
.include build/netlist/out_buffer.spice
.include analog/dorilo_osc.spice
.param vdd=0.665 res_scale=1.2 cap_scale=1.2 wire_ff=0.15
.param band_from=8 band_to=7 fine=567 change=8n
.temp 125
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* SUPPLY AND CODES
vvss vss 0 0
vdd vdd vss {vdd}
ven osc_en vss {vdd}
vband0 band0 vss pwl(0 {vdd*bit(band_from,0)} {change} {vdd*bit(band_from,0)} {change+25p} {vdd*bit(band_to,0)})
vband1 band1 vss pwl(0 {vdd*bit(band_from,1)} {change} {vdd*bit(band_from,1)} {change+25p} {vdd*bit(band_to,1)})
vband2 band2 vss pwl(0 {vdd*bit(band_from,2)} {change} {vdd*bit(band_from,2)} {change+25p} {vdd*bit(band_to,2)})
vband3 band3 vss pwl(0 {vdd*bit(band_from,3)} {change} {vdd*bit(band_from,3)} {change+25p} {vdd*bit(band_to,3)})
vband4 band4 vss pwl(0 {vdd*bit(band_from,4)} {change} {vdd*bit(band_from,4)} {change+25p} {vdd*bit(band_to,4)})
vband5 band5 vss pwl(0 {vdd*bit(band_from,5)} {change} {vdd*bit(band_from,5)} {change+25p} {vdd*bit(band_to,5)})
vfine0 fine0 vss {vdd*bit(fine,0)}
vfine1 fine1 vss {vdd*bit(fine,1)}
vfine2 fine2 vss {vdd*bit(fine,2)}
vfine3 fine3 vss {vdd*bit(fine,3)}
vfine4 fine4 vss {vdd*bit(fine,4)}
vfine5 fine5 vss {vdd*bit(fine,5)}
vfine6 fine6 vss {vdd*bit(fine,6)}
vfine7 fine7 vss {vdd*bit(fine,7)}
vfine8 fine8 vss {vdd*bit(fine,8)}
vfine9 fine9 vss {vdd*bit(fine,9)}

* OSCILLATOR
xosc a_p a_n b_p b_n band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 osc_en vdd vss dorilo_osc

* NEXT STAGES
* as in the tuning bench: injection switch off, both samplers held, output buffer into the divider's pin
vpulse inj_pulse vss 0
xinj a_p a_n inj_pulse vss inj_switch
vstrobe strobe vss 0
vtrim trim_mid vss {vdd}
xsampler_a strobe a_p a_n vss vss vss trim_mid pd_early vdd vss sampler
xsampler_b strobe b_p b_n vss vss vss trim_mid pd_polarity vdd vss sampler
xbuffer a_p a_n clk_out vdd vss out_buffer
cdivider clk_out vss {1f*cap_scale}

* WIRE LOADS
cw_a_p a_p vss {wire_ff*cap_scale*1e-15}
cw_a_n a_n vss {wire_ff*cap_scale*1e-15}
cw_b_p b_p vss {wire_ff*cap_scale*1e-15}
cw_b_n b_n vss {wire_ff*cap_scale*1e-15}
cw_inj_pulse inj_pulse vss {wire_ff*cap_scale*1e-15}
cw_strobe strobe vss {wire_ff*cap_scale*1e-15}
cw_trim_mid trim_mid vss {wire_ff*cap_scale*1e-15}
cw_pd_early pd_early vss {wire_ff*cap_scale*1e-15}
cw_pd_polarity pd_polarity vss {wire_ff*cap_scale*1e-15}
cw_clk_out clk_out vss {wire_ff*cap_scale*1e-15}
cw_osc_en osc_en vss {wire_ff*cap_scale*1e-15}
cw_band0 band0 vss {wire_ff*cap_scale*1e-15}
cw_band1 band1 vss {wire_ff*cap_scale*1e-15}
cw_band2 band2 vss {wire_ff*cap_scale*1e-15}
cw_band3 band3 vss {wire_ff*cap_scale*1e-15}
cw_band4 band4 vss {wire_ff*cap_scale*1e-15}
cw_band5 band5 vss {wire_ff*cap_scale*1e-15}
cw_fine0 fine0 vss {wire_ff*cap_scale*1e-15}
cw_fine1 fine1 vss {wire_ff*cap_scale*1e-15}
cw_fine2 fine2 vss {wire_ff*cap_scale*1e-15}
cw_fine3 fine3 vss {wire_ff*cap_scale*1e-15}
cw_fine4 fine4 vss {wire_ff*cap_scale*1e-15}
cw_fine5 fine5 vss {wire_ff*cap_scale*1e-15}
cw_fine6 fine6 vss {wire_ff*cap_scale*1e-15}
cw_fine7 fine7 vss {wire_ff*cap_scale*1e-15}
cw_fine8 fine8 vss {wire_ff*cap_scale*1e-15}
cw_fine9 fine9 vss {wire_ff*cap_scale*1e-15}

* START AND STEPS
* From the DC operating point with osc_en high, so the bias and vreg have settled before the tank
* starts, and node A held apart by its initial condition until t = 0 (no uic), as in the tuning
* bench. Steps of 4 ps resolve the output buffer's edges; longer ones stopped ngspice with "timestep
* too small". The stop time is kept off the step grid, because at ff with 2 ps steps ngspice stopped
* at exactly 26 ns the same way.
.ic v(a_p)=0.38 v(a_n)=0.08
* 100 MOhm on every node, as in the loop bench: without it gmin and source stepping both failed at ss 125 C
.options method=trap abstol=1e-10 vntol=1e-5 noopiter itl1=500 rshunt=1e8
.tran 4p 26.00037n 0 4p

* FREQUENCY BEFORE, 0.5 NS AFTER, AT THE NEXT PULSE AND LONG AFTER THE CHANGE
* The band changes just after a pulse, so the next pulse comes 4 ns later. f_after is the first
* full cycle that starts 0.5 ns or more after the change, f_next counts four cycles from 3.5 ns
* after it, which straddle the next pulse, and f_settled counts eight cycles from 14 ns after it,
* seven time constants of the bank plates' resistors.
bswing swing 0 v=v(a_p)-v(a_n)

.control
run
* the change time, as in the change parameter
let change = 8e-9
let from_before = change - 2.2e-9
let from_after = change + 0.5e-9
let from_next = change + 3.5e-9
let from_settled = change + 14e-9
meas tran period_before trig v(swing) val=0 rise=1 td=$&from_before targ v(swing) val=0 rise=9 td=$&from_before
meas tran period_after trig v(swing) val=0 rise=1 td=$&from_after targ v(swing) val=0 rise=2 td=$&from_after
meas tran period_next trig v(swing) val=0 rise=1 td=$&from_next targ v(swing) val=0 rise=5 td=$&from_next
meas tran period_settled trig v(swing) val=0 rise=1 td=$&from_settled targ v(swing) val=0 rise=9 td=$&from_settled
let f_before_ghz = 8/period_before/1e9
let f_after_ghz = 1/period_after/1e9
let f_next_ghz = 4/period_next/1e9
let f_settled_ghz = 8/period_settled/1e9
let reband_error_pct = 100*(f_after_ghz/f_settled_ghz - 1)
let next_pulse_error_pct = 100*(f_next_ghz/f_settled_ghz - 1)
print f_before_ghz
print f_after_ghz
print f_next_ghz
print f_settled_ghz
print reband_error_pct
print next_pulse_error_pct
let end_time = time[length(time) - 1]
print end_time
.endc
.end
