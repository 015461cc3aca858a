pulse_gen widths, release timing, strobes, gating and hold
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include build/kit/INVx1_ASAP7_75t_L.spice
.include build/netlist/ref_buffer.spice
.include build/netlist/pulse_gen.spice
.include build/netlist/inj_switch.spice
.include build/netlist/sampler.spice
.param vdd=0.7 res_scale=1 cap_scale=1 wire_ff=0.15
.temp 25
.options method=trap rshunt=1e10

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE
* 250 MHz, rising edges of ref_in at 0.5 ns + k * 4 ns
vsrc src 0 pulse(0 {vdd} 0.485n 30p 30p 1.97n 4n)
rsrc src ref_in {200*res_scale}
xbuf ref_in ref vdd vss ref_buffer
xclock vss vdd ref clk_logic INVx1_ASAP7_75t_L
cw_ref ref vss {wire_ff*cap_scale*1e-15}

* CONTROLS
* the sources give the inverted level
* edges 1 to 4 step the width code, gate skips edge 5, en blocks edge 6, hold stretches edge 7
* changes come 100 ps after a reference edge, as from the logic, except en rising, which is
* placed while ref is low because en and hold act at once and would start a held pulse mid-cycle
vw0 w0_n 0 pwl(0 {vdd} 0.6n {vdd} 0.62n 0 4.6n 0 4.62n {vdd} 8.6n {vdd} 8.62n 0)
vw1 w1_n 0 pwl(0 {vdd} 4.6n {vdd} 4.62n 0)
vgate gate_n 0 pwl(0 {vdd} 12.6n {vdd} 12.62n 0 16.6n 0 16.62n {vdd})
ven en_n 0 pwl(0 0 16.6n 0 16.62n {vdd} 22.6n {vdd} 22.62n 0)
vhold hold_n 0 pwl(0 {vdd} 16.6n {vdd} 16.62n 0)
xw0 vss vdd w0_n w0 INVx1_ASAP7_75t_L
xw1 vss vdd w1_n w1 INVx1_ASAP7_75t_L
xgate vss vdd gate_n gate INVx1_ASAP7_75t_L
xen vss vdd en_n en INVx1_ASAP7_75t_L
xhold vss vdd hold_n hold INVx1_ASAP7_75t_L

* DEVICE UNDER TEST
xpulse ref en gate w0 w1 hold pulse strobe_release strobe_hold vdd vss pulse_gen
cw_pulse pulse vss {wire_ff*cap_scale*1e-15}
cw_release strobe_release vss {wire_ff*cap_scale*1e-15}
cw_hold strobe_hold vss {wire_ff*cap_scale*1e-15}

* LOADS
* node A held at the tank common mode of 0.3 V with the tank capacitance; the trim deck runs the real oscillator
xswitch a_p a_n pulse vss inj_switch
rtop_p vdd a_p {13k*res_scale}
rbottom_p a_p vss {10k*res_scale}
rtop_n vdd a_n {13k*res_scale}
rbottom_n a_n vss {10k*res_scale}
ctank_p a_p vss {38f*cap_scale}
ctank_n a_n vss {38f*cap_scale}
xsample_a strobe_release a_p a_n vss vss vss vdd pd_early vdd vss sampler
xsample_b strobe_hold a_p a_n vss vss vss vdd pd_polarity vdd vss sampler
xload_a vss vdd pd_early pd_early_n INVx1_ASAP7_75t_L
xload_b vss vdd pd_polarity pd_polarity_n INVx1_ASAP7_75t_L

.control
tran 0.5p 26.8n 0 2p
meas tran supply find v(vdd) at=1n
let half = supply/2
let low = supply/10
let high = 0.9*supply

* WIDTH AND RELEASE AT EACH CODE
meas tran width00 trig v(pulse) val=$&half rise=1 targ v(pulse) val=$&half fall=1
meas tran width01 trig v(pulse) val=$&half rise=2 targ v(pulse) val=$&half fall=2
meas tran width10 trig v(pulse) val=$&half rise=3 targ v(pulse) val=$&half fall=3
meas tran width11 trig v(pulse) val=$&half rise=4 targ v(pulse) val=$&half fall=4
meas tran delay00 trig v(ref_in) val=$&half rise=1 targ v(pulse) val=$&half fall=1
meas tran delay01 trig v(ref_in) val=$&half rise=2 targ v(pulse) val=$&half fall=2
meas tran delay10 trig v(ref_in) val=$&half rise=3 targ v(pulse) val=$&half fall=3
meas tran delay11 trig v(ref_in) val=$&half rise=4 targ v(pulse) val=$&half fall=4
meas tran skew00 trig v(pulse) val=$&half fall=1 targ v(strobe_release) val=$&half rise=1
meas tran skew01 trig v(pulse) val=$&half fall=2 targ v(strobe_release) val=$&half rise=2
meas tran skew10 trig v(pulse) val=$&half fall=3 targ v(strobe_release) val=$&half rise=3
meas tran skew11 trig v(pulse) val=$&half fall=4 targ v(strobe_release) val=$&half rise=4
let width_00_ps = width00*1e12
let width_01_ps = width01*1e12
let width_10_ps = width10*1e12
let width_11_ps = width11*1e12
let release_delay_00_ps = delay00*1e12
let release_delay_01_ps = delay01*1e12
let release_delay_10_ps = delay10*1e12
let release_delay_11_ps = delay11*1e12
let strobe_release_skew_00_ps = skew00*1e12
let strobe_release_skew_01_ps = skew01*1e12
let strobe_release_skew_10_ps = skew10*1e12
let strobe_release_skew_11_ps = skew11*1e12
echo "width_00_ps = $&width_00_ps"
echo "width_01_ps = $&width_01_ps"
echo "width_10_ps = $&width_10_ps"
echo "width_11_ps = $&width_11_ps"
echo "release_delay_00_ps = $&release_delay_00_ps"
echo "release_delay_01_ps = $&release_delay_01_ps"
echo "release_delay_10_ps = $&release_delay_10_ps"
echo "release_delay_11_ps = $&release_delay_11_ps"
echo "strobe_release_skew_00_ps = $&strobe_release_skew_00_ps"
echo "strobe_release_skew_01_ps = $&strobe_release_skew_01_ps"
echo "strobe_release_skew_10_ps = $&strobe_release_skew_10_ps"
echo "strobe_release_skew_11_ps = $&strobe_release_skew_11_ps"

* EDGES
meas tran ref_rise trig v(ref) val=$&low rise=2 targ v(ref) val=$&high rise=2
meas tran ref_fall trig v(ref) val=$&high fall=2 targ v(ref) val=$&low fall=2
meas tran pulse_rise trig v(pulse) val=$&low rise=1 td=4.4n targ v(pulse) val=$&high rise=1 td=4.4n
meas tran pulse_fall trig v(pulse) val=$&high fall=1 td=4.4n targ v(pulse) val=$&low fall=1 td=4.4n
meas tran pulse_peak_00 max v(pulse) from=0.5n to=0.6n
let ref_rise_ps = ref_rise*1e12
let ref_fall_ps = ref_fall*1e12
let pulse_rise_01_ps = pulse_rise*1e12
let pulse_fall_01_ps = pulse_fall*1e12
echo "ref_rise_ps = $&ref_rise_ps"
echo "ref_fall_ps = $&ref_fall_ps"
echo "pulse_rise_01_ps = $&pulse_rise_01_ps"
echo "pulse_fall_01_ps = $&pulse_fall_01_ps"
echo "pulse_peak_00_v = $&pulse_peak_00"

* STROBE LENGTH
* each sampler evaluates only while its strobe is high, since an evaluating sampler loads the tank more
meas tran release_high trig v(strobe_release) val=$&half rise=3 targ v(strobe_release) val=$&half fall=3
meas tran hold_high trig v(strobe_hold) val=$&half rise=3 targ v(strobe_hold) val=$&half fall=3
let strobe_release_high_ps = release_high*1e12
let strobe_hold_high_ps = hold_high*1e12
echo "strobe_release_high_ps = $&strobe_release_high_ps"
echo "strobe_hold_high_ps = $&strobe_hold_high_ps"

* HOLD STROBE INSIDE THE NARROWEST PULSE
meas tran hold_after trig v(pulse) val=$&half rise=1 targ v(strobe_hold) val=$&half rise=1
meas tran hold_before trig v(strobe_hold) val=$&half rise=1 targ v(pulse) val=$&half fall=1
let strobe_hold_after_rise_00_ps = hold_after*1e12
let strobe_hold_before_release_00_ps = hold_before*1e12
echo "strobe_hold_after_rise_00_ps = $&strobe_hold_after_rise_00_ps"
echo "strobe_hold_before_release_00_ps = $&strobe_hold_before_release_00_ps"

* GATED, DISABLED AND HELD CYCLES
* both strobes must still fire at edges 5, 6 and 7
meas tran gated_peak max v(pulse) from=16.5n to=17n
meas tran disabled_peak max v(pulse) from=20.5n to=21n
meas tran release_gated trig v(ref_in) val=$&half rise=5 targ v(strobe_release) val=$&half rise=5
meas tran release_disabled trig v(ref_in) val=$&half rise=6 targ v(strobe_release) val=$&half rise=6
meas tran release_held trig v(ref_in) val=$&half rise=7 targ v(strobe_release) val=$&half rise=7
meas tran hold_gated trig v(ref_in) val=$&half rise=5 targ v(strobe_hold) val=$&half rise=5
meas tran hold_disabled trig v(ref_in) val=$&half rise=6 targ v(strobe_hold) val=$&half rise=6
meas tran hold_held trig v(ref_in) val=$&half rise=7 targ v(strobe_hold) val=$&half rise=7
meas tran held_width trig v(pulse) val=$&half rise=5 targ v(pulse) val=$&half fall=5
meas tran held_margin trig v(strobe_release) val=$&half rise=7 targ v(pulse) val=$&half fall=5
let strobe_release_gated_ps = release_gated*1e12
let strobe_release_disabled_ps = release_disabled*1e12
let strobe_release_held_ps = release_held*1e12
let strobe_hold_gated_ps = hold_gated*1e12
let strobe_hold_disabled_ps = hold_disabled*1e12
let strobe_hold_held_ps = hold_held*1e12
let held_pulse_ps = held_width*1e12
let held_after_strobe_ps = held_margin*1e12
echo "gated_pulse_peak_v = $&gated_peak"
echo "disabled_pulse_peak_v = $&disabled_peak"
echo "strobe_release_gated_ps = $&strobe_release_gated_ps"
echo "strobe_release_disabled_ps = $&strobe_release_disabled_ps"
echo "strobe_release_held_ps = $&strobe_release_held_ps"
echo "strobe_hold_gated_ps = $&strobe_hold_gated_ps"
echo "strobe_hold_disabled_ps = $&strobe_hold_disabled_ps"
echo "strobe_hold_held_ps = $&strobe_hold_held_ps"
echo "held_pulse_ps = $&held_pulse_ps"
echo "held_after_strobe_ps = $&held_after_strobe_ps"
.endc
.end
