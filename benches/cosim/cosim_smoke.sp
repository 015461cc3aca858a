dorilo_ctrl co-simulated through kit inverters, 22 reference cycles

* Run from the directory that holds build/: the paths of the renamed kit cell
* and of the compiled image are resolved from the working directory.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include build/kit/INVx1_ASAP7_75t_L.spice
.param vdd=0.7
.options method=trap

.subckt output_stage drive out vdd vss
xinverter vss vdd drive out INVx1_ASAP7_75t_L
cload out vss 1f   $ stand-in for the gate of the analog block's input
.ends

* SUPPLY AND STIMULUS
vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
vreset rst_n 0 pwl(0 0 10p 0 30p {vdd})

* The samplers change 50 ps after a reference edge. Polarity is 1 from the
* first pulse on, and pd_early reads early, late, early, late in the skipped
* cycles at 34, 50, 66 and 82 ns; its level in pulsed cycles must be ignored.
vpolarity pd_polarity 0 pulse(0 {vdd} 20.05n 20p 20p 100n 200n)
vearly pd_early 0 pulse(0 {vdd} 34.05n 20p 20p 15.98n 32n)

* INPUT STAGE
xclk 0 vdd ref clk_sense INVx1_ASAP7_75t_L
xreset 0 vdd rst_n rst_n_sense INVx1_ASAP7_75t_L
xearly 0 vdd pd_early pd_early_sense INVx1_ASAP7_75t_L
xpolarity 0 vdd pd_polarity pd_polarity_sense INVx1_ASAP7_75t_L

ainputs [clk_sense rst_n_sense pd_early_sense pd_polarity_sense]
+ [clk_bit rst_n_bit pd_early_bit pd_polarity_bit] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* LOGIC
* The image takes SETTLE_CYCLES 4, band 32, fine 512 and ratio 16 from the
* wrapper's parameters.
alogic [clk_bit rst_n_bit pd_early_bit pd_polarity_bit]
+ [osc_en_bit inj_en_bit gate_bit w1_bit w0_bit trim3_bit trim2_bit trim1_bit trim0_bit hold_bit
+ band5_bit band4_bit band3_bit band2_bit band1_bit band0_bit
+ fine9_bit fine8_bit fine7_bit fine6_bit fine5_bit fine4_bit fine3_bit fine2_bit fine1_bit fine0_bit
+ div_p3_bit div_p2_bit div_p1_bit div_p0_bit div_s_bit div_sync_bit
+ locked_bit ratio_error_bit fine_limit_bit] logic
.model logic d_cosim simulation="ivlng" sim_args=["build/cosim/dorilo_ctrl_cosim.vvp"] delay=1p

* OUTPUT STAGE
aoutputs
+ [osc_en_bit inj_en_bit gate_bit w1_bit w0_bit trim3_bit trim2_bit trim1_bit trim0_bit hold_bit
+ band5_bit band4_bit band3_bit band2_bit band1_bit band0_bit
+ fine9_bit fine8_bit fine7_bit fine6_bit fine5_bit fine4_bit fine3_bit fine2_bit fine1_bit fine0_bit
+ div_p3_bit div_p2_bit div_p1_bit div_p0_bit div_s_bit div_sync_bit
+ locked_bit ratio_error_bit fine_limit_bit]
+ [osc_en_drive inj_en_drive gate_drive w1_drive w0_drive
+ trim3_drive trim2_drive trim1_drive trim0_drive hold_drive
+ band5_drive band4_drive band3_drive band2_drive band1_drive band0_drive
+ fine9_drive fine8_drive fine7_drive fine6_drive fine5_drive
+ fine4_drive fine3_drive fine2_drive fine1_drive fine0_drive
+ div_p3_drive div_p2_drive div_p1_drive div_p0_drive div_s_drive div_sync_drive
+ locked_drive ratio_error_drive fine_limit_drive] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p

xosc_en osc_en_drive osc_en vdd 0 output_stage
xinj_en inj_en_drive inj_en vdd 0 output_stage
xgate gate_drive gate vdd 0 output_stage
xw1 w1_drive w1 vdd 0 output_stage
xw0 w0_drive w0 vdd 0 output_stage
xtrim3 trim3_drive trim3 vdd 0 output_stage
xtrim2 trim2_drive trim2 vdd 0 output_stage
xtrim1 trim1_drive trim1 vdd 0 output_stage
xtrim0 trim0_drive trim0 vdd 0 output_stage
xhold hold_drive hold vdd 0 output_stage
xband5 band5_drive band5 vdd 0 output_stage
xband4 band4_drive band4 vdd 0 output_stage
xband3 band3_drive band3 vdd 0 output_stage
xband2 band2_drive band2 vdd 0 output_stage
xband1 band1_drive band1 vdd 0 output_stage
xband0 band0_drive band0 vdd 0 output_stage
xfine9 fine9_drive fine9 vdd 0 output_stage
xfine8 fine8_drive fine8 vdd 0 output_stage
xfine7 fine7_drive fine7 vdd 0 output_stage
xfine6 fine6_drive fine6 vdd 0 output_stage
xfine5 fine5_drive fine5 vdd 0 output_stage
xfine4 fine4_drive fine4 vdd 0 output_stage
xfine3 fine3_drive fine3 vdd 0 output_stage
xfine2 fine2_drive fine2 vdd 0 output_stage
xfine1 fine1_drive fine1 vdd 0 output_stage
xfine0 fine0_drive fine0 vdd 0 output_stage
xdiv_p3 div_p3_drive div_p3 vdd 0 output_stage
xdiv_p2 div_p2_drive div_p2 vdd 0 output_stage
xdiv_p1 div_p1_drive div_p1 vdd 0 output_stage
xdiv_p0 div_p0_drive div_p0 vdd 0 output_stage
xdiv_s div_s_drive div_s vdd 0 output_stage
xdiv_sync div_sync_drive div_sync vdd 0 output_stage
xlocked locked_drive locked vdd 0 output_stage
xratio_error ratio_error_drive ratio_error vdd 0 output_stage
xfine_limit fine_limit_drive fine_limit vdd 0 output_stage

* The adc_bridge samples its input at the accepted time points, so a logic
* input edge can come up to one time step late. The 10 ps ceiling bounds that.
.tran 1p 88n 0 10p

.control
run
let end_time = time[length(time) - 1]
echo "end time $&end_time s (88 ns expected)"

* START-UP AND LOCK
* d_cosim starts every output at 0, which the kit inverters turn into 1, so
* at the operating point every output sits at vdd until the logic's first
* values arrive.
meas tran first_values when v(inj_en)=0.35 fall=1
meas tran osc_en_rise when v(osc_en)=0.35 rise=1
meas tran inj_en_rise when v(inj_en)=0.35 rise=1
meas tran locked_rise when v(locked)=0.35 rise=1
meas tran div_sync_fall when v(div_sync)=0.35 fall=1

* GATE PATTERN
meas tran gate_rise1 when v(gate)=0.35 rise=1
meas tran gate_rise2 when v(gate)=0.35 rise=2
meas tran gate_rise3 when v(gate)=0.35 rise=3
meas tran gate_rise4 when v(gate)=0.35 rise=4
meas tran gate_fall1 when v(gate)=0.35 fall=1 td=20n
meas tran gate_fall2 when v(gate)=0.35 fall=2 td=20n
meas tran gate_fall3 when v(gate)=0.35 fall=3 td=20n
meas tran gate_fall4 when v(gate)=0.35 fall=4 td=20n

* DELAYS AT REFERENCE EDGE 8
meas tran input_delay trig v(ref) val=0.35 rise=8 targ v(clk_sense) val=0.35 fall=8
meas tran logic_delay trig v(clk_sense) val=0.35 fall=8 targ v(gate_drive) val=0.35 fall=1
meas tran output_delay trig v(gate_drive) val=0.35 fall=1 targ v(gate) val=0.35 rise=1
meas tran ref_to_gate1 trig v(ref) val=0.35 rise=8 targ v(gate) val=0.35 rise=1
meas tran ref_to_gate2 trig v(ref) val=0.35 rise=12 targ v(gate) val=0.35 rise=2
meas tran ref_to_gate3 trig v(ref) val=0.35 rise=16 targ v(gate) val=0.35 rise=3
meas tran ref_to_gate4 trig v(ref) val=0.35 rise=20 targ v(gate) val=0.35 rise=4

* FINE CODE IN THE MIDDLE OF EACH CYCLE
let fine_code = (v(fine9) gt 0.35) * 512 + (v(fine8) gt 0.35) * 256 + (v(fine7) gt 0.35) * 128
+ + (v(fine6) gt 0.35) * 64 + (v(fine5) gt 0.35) * 32 + (v(fine4) gt 0.35) * 16
+ + (v(fine3) gt 0.35) * 8 + (v(fine2) gt 0.35) * 4 + (v(fine1) gt 0.35) * 2 + (v(fine0) gt 0.35)
let cycle = 1
while cycle le 22
  let sample_time = 4e-9 * cycle
  meas tran fine_now find fine_code at=$&sample_time
  meas tran gate_now find v(gate) at=$&sample_time
  echo "cycle $&cycle at $&sample_time s: fine $&fine_now, gate $&gate_now V"
  let cycle = cycle + 1
end

* OUTPUT LEVELS AT THE END
let off_rail = 0
foreach node osc_en inj_en gate w1 w0 trim3 trim2 trim1 trim0 hold band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 div_p3 div_p2 div_p1 div_p0 div_s div_sync locked ratio_error fine_limit
  meas tran level find v($node) at=87.9n
  echo "level $node $&level V"
  if (level gt 0.001) & (level lt 0.699)
    let off_rail = off_rail + 1
  end
end
echo "outputs more than 1 mV from a rail: $&off_rail"
meas tran gate_high max v(gate) from=20n to=88n
meas tran gate_low min v(gate) from=20n to=88n
rusage time
.endc

.end
