sampler threshold over trim, decision time, aperture, input load and kickback
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include build/kit/INVx1_ASAP7_75t_L.spice
.include build/kit/INVx4_ASAP7_75t_L.spice
.include build/netlist/sampler.spice
.param vdd=0.7 res_scale=1 cap_scale=1 wire_ff=0.15
.param cm=0.305 vid=0 pre=0.05 code=8 ramp=0 rsource=1k
.temp 25
.options method=trap rshunt=1e10

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* a kit inverter of the strobe driver's strength; rising edges at about 100 ps and 600 ps
vclock clock_n 0 pulse({vdd} 0 85p 25p 25p 250p 500p)
xclock vss vdd clock_n clk INVx4_ASAP7_75t_L
cw_clk clk vss {wire_ff*cap_scale*1e-15}

* INPUTS
* the first decision is forced by pre, the second sees vid; ramp adds a 4.6 mV/ps crossing (V_A of 0.185 V at 4 GHz) near the second edge
vcm source_cm 0 {cm}
vpre_p pre_p source_cm pwl(0 {pre/2} 200p {pre/2} 201p 0)
vpre_n pre_n source_cm pwl(0 {-pre/2} 200p {-pre/2} 201p 0)
vid_p vid_p pre_p {vid/2}
vid_n vid_n pre_n {-vid/2}
vramp_p source_p vid_p pwl(0 {-0.1*ramp} 571.5p {-0.1*ramp} 658.5p {0.1*ramp})
vramp_n source_n vid_n pwl(0 {0.1*ramp} 571.5p {0.1*ramp} 658.5p {-0.1*ramp})
* tank-like source: the loss resistance of node A with its capacitance at the pin
rsource_p source_p inp {rsource*res_scale}
rsource_n source_n inn {rsource*res_scale}
cpin_p inp vss {38f*cap_scale}
cpin_n inn vss {38f*cap_scale}

* TRIM CODE
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*floor(code/8)}

* DEVICE UNDER TEST
xsampler clk inp inn t0 t1 t2 t3 q vdd vss sampler
cw_q q vss {wire_ff*cap_scale*1e-15}
xload vss vdd q q_n INVx1_ASAP7_75t_L

* INPUT LOAD PROBES
* two more samplers on their own nets, clock held low (reset) and high (evaluated)
* 1 kOhm in series keeps the held latches from stiffening the transients; it is 0.6% of the pin reactance at 1 GHz
vprobe_low probe_low_source 0 dc {cm} ac 1
vprobe_high probe_high_source 0 dc {cm} ac 1
vprobe_ref probe_ref_source 0 {cm}
rprobe_low probe_low_source probe_low {1k*res_scale}
rprobe_high probe_high_source probe_high {1k*res_scale}
rprobe_ref probe_ref_source probe_ref {1k*res_scale}
xprobe_low vss probe_low probe_ref vss vss vss vdd probe_q_low vdd vss sampler
xprobe_high vdd probe_high probe_ref vss vss vss vdd probe_q_high vdd vss sampler

.control
* INPUT LOAD
ac lin 1 1g 1g
let input_cap_reset_ff = -imag(i(vprobe_low))/(2*pi*1e9)*1e15
let input_cap_evaluate_ff = -imag(i(vprobe_high))/(2*pi*1e9)*1e15
echo "input_cap_reset_ff = $&input_cap_reset_ff"
echo "input_cap_evaluate_ff = $&input_cap_evaluate_ff"

* THRESHOLD AT CODES 0, 8 AND 15
* bisection on vid; q is read 200 ps after the second clock edge
* trials 1 to 3 start from q = 1, trial 4 repeats code 8 from q = 0 to show any hysteresis
* the results live in the const plot so that they outlast each transient
setplot const
let lo = 0
let hi = 0
let mid = 0
let step = 0
let threshold_low = 0
let threshold_mid = 0
let threshold_high = 0
let threshold_mid_from_low = 0
foreach trial 1 2 3 4
  if $trial = 1
    alterparam code = 0
  end
  if $trial = 2
    alterparam code = 8
  end
  if $trial = 3
    alterparam code = 15
  end
  if $trial = 4
    alterparam code = 8
    alterparam pre = -0.05
  end
  let lo = -0.08
  let hi = 0.08
  let step = 0
  while step lt 11
    let mid = (lo+hi)/2
    alterparam vid = $&mid
    reset
    tran 0.2p 800p 0 1p
    meas tran qend find v(q) at=790p
    meas tran qnend find v(q_n) at=790p
    if qend gt qnend
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let threshold = (lo+hi)/2*1000
  if $trial = 1
    let threshold_low = threshold
    echo "threshold_code0_mv = $&threshold"
  end
  if $trial = 2
    let threshold_mid = threshold
    echo "threshold_code8_mv = $&threshold"
  end
  if $trial = 3
    let threshold_high = threshold
    echo "threshold_code15_mv = $&threshold"
  end
  if $trial = 4
    let threshold_mid_from_low = threshold
  end
end
let trim_range_below_mv = threshold_low - threshold_mid
let trim_range_above_mv = threshold_mid - threshold_high
let hysteresis_mv = threshold_mid - threshold_mid_from_low
echo "trim_range_below_mv = $&trim_range_below_mv"
echo "trim_range_above_mv = $&trim_range_above_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* DECISION TIME FOR 1 MV AT CODE 8
* each overdrive is taken from the threshold found with the same previous decision
let vid_up = threshold_mid_from_low/1000 + 0.001
alterparam vid = $&vid_up
alterparam pre = -0.05
reset
tran 0.2p 800p 0 1p
meas tran supply find v(vdd) at=700p
let half = supply/2
let sense = abs(v(xsampler.out_p)-v(xsampler.out_n))
meas tran rise_q trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1
meas tran rise_sense trig v(clk) val=$&half rise=2 targ sense val=$&half rise=2
let decision_up_ps = rise_q*1e12
let sense_up_ps = rise_sense*1e12
echo "decision_up_ps = $&decision_up_ps"
echo "sense_up_ps = $&sense_up_ps"
let vid_down = threshold_mid/1000 - 0.001
alterparam vid = $&vid_down
alterparam pre = 0.05
reset
tran 0.2p 800p 0 1p
meas tran supply find v(vdd) at=700p
let half = supply/2
let sense = abs(v(xsampler.out_p)-v(xsampler.out_n))
meas tran fall_q trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran fall_sense trig v(clk) val=$&half rise=2 targ sense val=$&half rise=2
let decision_down_ps = fall_q*1e12
let sense_down_ps = fall_sense*1e12
echo "decision_down_ps = $&decision_down_ps"
echo "sense_down_ps = $&sense_down_ps"

* KICKBACK AT THE PINS, 1 KOHM AND 38 FF PER SIDE
alterparam vid = 0
alterparam pre = 0.05
reset
tran 0.2p 800p 0 1p
let pin_diff = v(inp)-v(inn)
let pin_cm = (v(inp)+v(inn))/2
meas tran diff_before find pin_diff at=595p
meas tran diff_max max pin_diff from=595p to=700p
meas tran diff_min min pin_diff from=595p to=700p
meas tran cm_before find pin_cm at=595p
meas tran cm_max max pin_cm from=595p to=700p
meas tran cm_min min pin_cm from=595p to=700p
let kickback_diff_mv = 1000*max(abs(diff_max-diff_before), abs(diff_min-diff_before))
let kickback_cm_mv = 1000*max(abs(cm_max-cm_before), abs(cm_min-cm_before))
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"

* APERTURE
* with a 100 Ohm source the pin follows the ramp; bisection on the dc offset finds the ramp position
* whose crossing of the code 8 threshold gives an even decision
alterparam rsource = 100
alterparam ramp = 1
let lo = -0.06
let hi = 0.06
let step = 0
while step lt 11
  let mid = (lo+hi)/2
  alterparam vid = $&mid
  reset
  tran 0.2p 800p 0 1p
  meas tran qend find v(q) at=790p
  meas tran qnend find v(q_n) at=790p
  if qend gt qnend
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let mid = (lo+hi)/2
alterparam vid = $&mid
reset
tran 0.2p 800p 0 1p
meas tran supply find v(vdd) at=700p
let half = supply/2
let pin_diff = 1000*(v(inp)-v(inn))
meas tran clock_edge when v(clk)=$&half rise=2
meas tran crossing when pin_diff=$&threshold_mid cross=last from=550p to=700p
let aperture_ps = (crossing-clock_edge)*1e12
echo "aperture_ps = $&aperture_ps"
.endc
.end
