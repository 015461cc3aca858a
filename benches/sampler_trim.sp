sampler_a trim on the running tank, V_A held at zero by a pulse in hold mode
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include build/kit/INVx1_ASAP7_75t_L.spice
.include build/netlist/bias_cgm.spice
.include build/netlist/rail_reg.spice
.include build/netlist/gm_cell.spice
.include build/netlist/fine_dac.spice
.include build/netlist/neg_res.spice
.include build/netlist/cap_bank.spice
.include build/netlist/out_buffer.spice
.include build/netlist/ref_buffer.spice
.include build/netlist/pulse_gen.spice
.include build/netlist/inj_switch.spice
.include build/netlist/sampler.spice
.include analog/dorilo_osc.spice
.param vdd=0.7 res_scale=1 cap_scale=1 wire_ff=0.15
.param offset=0.015 code=8
.temp 25
.options method=trap rshunt=1e10

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* OSCILLATOR
* band 17 and fine 512 give 4 GHz at tt; the tank starts from a small kick on node A
vosc_en osc_en_source 0 pulse(0 {vdd} 0.2n 25p 25p 1 2)
rosc_en osc_en_source osc_en {1k*res_scale}
vb0 band0 0 {vdd}
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
vb4 band4 0 {vdd}
vb5 band5 0 0
vf0 fine0 0 0
vf1 fine1 0 0
vf2 fine2 0 0
vf3 fine3 0 0
vf4 fine4 0 0
vf5 fine5 0 0
vf6 fine6 0 0
vf7 fine7 0 0
vf8 fine8 0 0
vf9 fine9 0 {vdd}
xosc a_p a_n b_p b_n band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 osc_en vdd vss dorilo_osc
xbuffer a_p a_n clk_out vdd vss out_buffer
cclock_load clk_out vss {1f*cap_scale}
cw_a_p a_p vss {wire_ff*cap_scale*1e-15}
cw_a_n a_n vss {wire_ff*cap_scale*1e-15}
cw_b_p b_p vss {wire_ff*cap_scale*1e-15}
cw_b_n b_n vss {wire_ff*cap_scale*1e-15}
.ic v(a_p)=0.05 v(a_n)=0

* REFERENCE AND PULSE IN HOLD MODE
* the tank runs freely for 2 ns, then the first reference edge starts a held pulse
vsrc src 0 pulse(0 {vdd} 2.3n 30p 30p 1.97n 4n)
rsrc src ref_in {200*res_scale}
xbuf ref_in ref vdd vss ref_buffer
xclock vss vdd ref clk_logic INVx1_ASAP7_75t_L
cw_ref ref vss {wire_ff*cap_scale*1e-15}
xen vss vdd vss en INVx1_ASAP7_75t_L
xgate vss vdd vdd gate INVx1_ASAP7_75t_L
xw0 vss vdd vss w0 INVx1_ASAP7_75t_L
xw1 vss vdd vdd w1 INVx1_ASAP7_75t_L
xhold vss vdd vss hold INVx1_ASAP7_75t_L
xpulse ref en gate w0 w1 hold pulse strobe_release strobe_hold vdd vss pulse_gen
xswitch a_p a_n pulse vss inj_switch
cw_pulse pulse vss {wire_ff*cap_scale*1e-15}
cw_release strobe_release vss {wire_ff*cap_scale*1e-15}
cw_hold strobe_hold vss {wire_ff*cap_scale*1e-15}

* SAMPLERS
* the deliberate input offset sits in series with the inp pin of sampler_a
voffset sample_p a_p {offset}
vt0 t0_n 0 {vdd*(1-(code-2*floor(code/2)))}
vt1 t1_n 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vt2 t2_n 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vt3 t3_n 0 {vdd*(1-floor(code/8))}
xt0 vss vdd t0_n trim0 INVx1_ASAP7_75t_L
xt1 vss vdd t1_n trim1 INVx1_ASAP7_75t_L
xt2 vss vdd t2_n trim2 INVx1_ASAP7_75t_L
xt3 vss vdd t3_n trim3 INVx1_ASAP7_75t_L
xsample_a strobe_release sample_p a_n trim0 trim1 trim2 trim3 pd_early vdd vss sampler
xsample_b strobe_hold b_p b_n vss vss vss vdd pd_polarity vdd vss sampler
xload_a vss vdd pd_early pd_early_n INVx1_ASAP7_75t_L
xload_b vss vdd pd_polarity pd_polarity_n INVx1_ASAP7_75t_L

.control
* TRIM SEARCH FOR EACH SIGN OF THE OFFSET
* bisection on the code; pd_early is read 100 ps after strobe_release
* the search state lives in the const plot so that it outlasts each transient
setplot const
let lo = 0
let hi = 15
let mid = 0
let q_lo = 0
let q_hi = 0
let q_mid = 0
let held_mv = 0
foreach sign 1 -1
  let offset = 0.015*$sign
  alterparam offset = $&offset
  alterparam code = 0
  reset
  tran 0.5p 2.45n 0 1p
  meas tran supply find v(vdd) at=2n
  let half = supply/2
  meas tran q find v(pd_early) at=2.44n
  meas tran q_n find v(pd_early_n) at=2.44n
  let q_lo = q gt q_n
  meas tran strobe when v(strobe_release)=$&half rise=1
  meas tran held_p find v(a_p) at=$&strobe
  meas tran held_n find v(a_n) at=$&strobe
  let held_mv = 1000*(held_p-held_n)
  alterparam code = 15
  reset
  tran 0.5p 2.45n 0 1p
  meas tran q find v(pd_early) at=2.44n
  meas tran q_n find v(pd_early_n) at=2.44n
  let q_hi = q gt q_n
  let lo = 0
  let hi = 15
  while hi - lo gt 1
    let mid = floor((lo+hi)/2)
    alterparam code = $&mid
    reset
    tran 0.5p 2.45n 0 1p
    meas tran q find v(pd_early) at=2.44n
    meas tran q_n find v(pd_early_n) at=2.44n
    let q_mid = q gt q_n
    if q_mid eq q_lo
      let lo = mid
    else
      let hi = mid
    end
  end
  if $sign = 1
    echo "held_va_plus15_mv = $&held_mv"
    echo "pd_early_code0_plus15 = $&q_lo"
    echo "pd_early_code15_plus15 = $&q_hi"
    echo "flip_below_plus15 = $&lo"
    echo "flip_above_plus15 = $&hi"
  else
    echo "held_va_minus15_mv = $&held_mv"
    echo "pd_early_code0_minus15 = $&q_lo"
    echo "pd_early_code15_minus15 = $&q_hi"
    echo "flip_below_minus15 = $&lo"
    echo "flip_above_minus15 = $&hi"
  end
end
.endc
.end
