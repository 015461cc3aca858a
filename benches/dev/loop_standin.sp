dorilo loop on behavioural stand-ins (development deck, not a product bench)
* Every analog block below is an ideal behavioural model and the kit inverters of the
* logic hookup are behavioural too. The logic is the real RTL, co-simulated in Icarus
* from dorilo_ctrl_cosim.vvp in the folder that ngspice runs in.

.param vdd=0.7
.param ref_delay=1.0492n

* ILCM STAND-IN
* Same ports as dorilo_ilcm. The divider ignores its ratio pins and divides by 16, and
* the pulse width, hold and trim pins are loaded but unused.
.subckt dorilo_ilcm ref_in clk_ref clk_out div_out pd_early pd_polarity
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ inj_en gate w0 w1 hold trim0 trim1 trim2 trim3 osc_en
+ div_p0 div_p1 div_p2 div_p3 div_s div_sync vdd vss
.param cse=35f       $ per node, as the gyrator's planned 35 fF a side
.param gm_top=1.2315m $ 5.6 GHz at band 0 and mid fine code
.param rcm_a=11.4k   $ tank Q of 10 at 4 GHz
.param rcm_b=100k    $ node B holds its state over a 10 ps pulse
.param gn=0.2m       $ twice the loss of node A for start-up
.param vsat=0.125    $ 150 mV single-ended swing

* reference buffer
cref ref_in vss 0.5f
bref clk_ref vss V={vdd}*(1+tanh((v(ref_in,vss)-{vdd/2})/0.02))/2

* gyrator tank
vcm cm vss 0.35
ca_p a_p vss {cse}
ca_n a_n vss {cse}
cb_p b_p vss {cse}
cb_n b_n vss {cse}
ra_p a_p cm {rcm_a}
ra_n a_n cm {rcm_a}
rb_p b_p cm {rcm_b}
rb_n b_n cm {rcm_b}
bfine fine vss V=min(max((v(fine0,vss)+2*v(fine1,vss)+4*v(fine2,vss)+8*v(fine3,vss)+16*v(fine4,vss)
+ +32*v(fine5,vss)+64*v(fine6,vss)+128*v(fine7,vss)+256*v(fine8,vss)+512*v(fine9,vss))/{vdd},0),1023)
bband band vss V=min(max((v(band0,vss)+2*v(band1,vss)+4*v(band2,vss)+8*v(band3,vss)+16*v(band4,vss)
+ +32*v(band5,vss))/{vdd},0),63)
* Fine LSB 0.01% of f, band step about 2% near 4 GHz. Codes are clamped because the
* kit inverters overshoot the rails while they switch.
bgm gm vss V={gm_top}*(1+0.1*(v(fine,vss)-512)/1024)/sqrt(max(1+0.08*v(band,vss),1))
bg1 vss a_p I=0.5*v(gm,vss)*v(b_p,b_n)
bg2 vss a_n I=-0.5*v(gm,vss)*v(b_p,b_n)
bg3 vss b_p I=-0.5*v(gm,vss)*v(a_p,a_n)
bg4 vss b_n I=0.5*v(gm,vss)*v(a_p,a_n)
bn1 vss a_p I={0.5*gn*vsat}*v(osc_en,vss)/{vdd}*tanh(v(a_p,a_n)/{vsat})
bn2 vss a_n I={-0.5*gn*vsat}*v(osc_en,vss)/{vdd}*tanh(v(a_p,a_n)/{vsat})

* pulse and strobes
abridge_in [clk_ref inj_en gate] [ref en gate_digital] bridge_in
alatch_en en ~ref null null en_latched null latch
alatch_gate gate_digital ~ref null null gate_latched null latch
adelay ref ref_late width
awindow [ref ~ref_late] window gate_and
afire [window en_latched ~gate_latched] fire gate_and
arelease window release_digital inverter
ahold window hold_digital half_width
abridge_out [fire release_digital hold_digital] [pulse strobe_release strobe_hold] bridge_out
sinj a_p a_n pulse vss inj_switch

* samplers
* Each sampler tracks its input through an ideal switch and holds it on the strobe's
* rising edge, so the decision is taken at the strobe instant and not at the last time point.
bva va vss V=v(a_p,a_n)
bvb vb vss V=v(b_p,b_n)
ssa va held_a vss strobe_release track
cha held_a vss 1f
ssb vb held_b vss strobe_hold track
chb held_b vss 1f
asign [held_a held_b] [sign_a sign_b] bridge_zero
arelease_late release_digital release_late settle
ahold_late hold_digital hold_late settle
asample_a sign_a release_late null null early_digital null latch
asample_b sign_b hold_late null null polarity_digital null latch
abridge_decision [early_digital polarity_digital] [pd_early pd_polarity] bridge_out

* output buffer and divider
bout clk_out vss V={vdd}*(1+tanh(v(a_p,a_n)/0.01))/2
abridge_clock [clk_out] [clock_digital] bridge_in
adivide clock_digital divided divide
abridge_divided [divided] [div_out] bridge_out

* supply load of about 10 mW
rload vdd vss 49

* unused inputs
cw0 w0 vss 0.1f
cw1 w1 vss 0.1f
chold hold vss 0.1f
ctrim0 trim0 vss 0.1f
ctrim1 trim1 vss 0.1f
ctrim2 trim2 vss 0.1f
ctrim3 trim3 vss 0.1f
cdiv_p0 div_p0 vss 0.1f
cdiv_p1 div_p1 vss 0.1f
cdiv_p2 div_p2 vss 0.1f
cdiv_p3 div_p3 vss 0.1f
cdiv_s div_s vss 0.1f
cdiv_sync div_sync vss 0.1f

.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bridge_zero adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=2p t_fall=2p
.model latch d_dff clk_delay=1p set_delay=1p reset_delay=1p
.model width d_buffer rise_delay=10p fall_delay=10p
.model half_width d_buffer rise_delay=5p fall_delay=5p
.model settle d_buffer rise_delay=2p fall_delay=2p
.model gate_and d_and rise_delay=1p fall_delay=1p
.model inverter d_inverter rise_delay=1p fall_delay=1p
.model divide d_fdiv div_factor=16 high_cycles=8 rise_delay=1p fall_delay=1p
.model inj_switch sw vt={vdd/2} vh=0.05 ron=20 roff=1e12
.model track sw vt={-vdd/2} vh=0.05 ron=1 roff=1e12
.ends

* KIT INVERTER STAND-IN
.subckt inverter a y vdd vss
by y vss V=v(vdd,vss)*(1+tanh((v(vdd,vss)/2-v(a,vss))/0.02))/2
.ends

* SUPPLIES
vdd vdd 0 {vdd}
vip vdd_ip 0 {vdd}

* REFERENCE AND RESET
vref ref_source 0 pulse(0 {vdd} {ref_delay} 30p 30p 1.97n 4n)
rref ref_source ref_in 200
vreset reset_n 0 pwl(0 0 2.5n 0 2.53n {vdd})

* LOGIC
xin_clk_ref clk_ref clk_ref_inverted vdd 0 inverter
xin_reset_n reset_n reset_n_inverted vdd 0 inverter
xin_pd_early pd_early pd_early_inverted vdd 0 inverter
xin_pd_polarity pd_polarity pd_polarity_inverted vdd 0 inverter
alogic_in [clk_ref_inverted reset_n_inverted pd_early_inverted pd_polarity_inverted]
+ [clk_digital reset_digital early_digital polarity_digital] logic_in
alogic [clk_digital reset_digital early_digital polarity_digital]
+ [osc_en_d inj_en_d gate_d w1_d w0_d trim3_d trim2_d trim1_d trim0_d hold_d
+ band5_d band4_d band3_d band2_d band1_d band0_d
+ fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ div_p3_d div_p2_d div_p1_d div_p0_d div_s_d div_sync_d
+ locked_d ratio_error_d fine_limit_d] logic
alogic_out [osc_en_d inj_en_d gate_d w1_d w0_d trim3_d trim2_d trim1_d trim0_d hold_d
+ band5_d band4_d band3_d band2_d band1_d band0_d
+ fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ div_p3_d div_p2_d div_p1_d div_p0_d div_s_d div_sync_d
+ locked_d ratio_error_d fine_limit_d]
+ [osc_en_i inj_en_i gate_i w1_i w0_i trim3_i trim2_i trim1_i trim0_i hold_i
+ band5_i band4_i band3_i band2_i band1_i band0_i
+ fine9_i fine8_i fine7_i fine6_i fine5_i fine4_i fine3_i fine2_i fine1_i fine0_i
+ div_p3_i div_p2_i div_p1_i div_p0_i div_s_i div_sync_i
+ locked_i ratio_error_i fine_limit_i] logic_out
xout_osc_en osc_en_i osc_en vdd 0 inverter
xout_inj_en inj_en_i inj_en vdd 0 inverter
xout_gate gate_i gate vdd 0 inverter
xout_w1 w1_i w1 vdd 0 inverter
xout_w0 w0_i w0 vdd 0 inverter
xout_trim3 trim3_i trim3 vdd 0 inverter
xout_trim2 trim2_i trim2 vdd 0 inverter
xout_trim1 trim1_i trim1 vdd 0 inverter
xout_trim0 trim0_i trim0 vdd 0 inverter
xout_hold hold_i hold vdd 0 inverter
xout_band5 band5_i band5 vdd 0 inverter
xout_band4 band4_i band4 vdd 0 inverter
xout_band3 band3_i band3 vdd 0 inverter
xout_band2 band2_i band2 vdd 0 inverter
xout_band1 band1_i band1 vdd 0 inverter
xout_band0 band0_i band0 vdd 0 inverter
xout_fine9 fine9_i fine9 vdd 0 inverter
xout_fine8 fine8_i fine8 vdd 0 inverter
xout_fine7 fine7_i fine7 vdd 0 inverter
xout_fine6 fine6_i fine6 vdd 0 inverter
xout_fine5 fine5_i fine5 vdd 0 inverter
xout_fine4 fine4_i fine4 vdd 0 inverter
xout_fine3 fine3_i fine3 vdd 0 inverter
xout_fine2 fine2_i fine2 vdd 0 inverter
xout_fine1 fine1_i fine1 vdd 0 inverter
xout_fine0 fine0_i fine0 vdd 0 inverter
xout_div_p3 div_p3_i div_p3 vdd 0 inverter
xout_div_p2 div_p2_i div_p2 vdd 0 inverter
xout_div_p1 div_p1_i div_p1 vdd 0 inverter
xout_div_p0 div_p0_i div_p0 vdd 0 inverter
xout_div_s div_s_i div_s vdd 0 inverter
xout_div_sync div_sync_i div_sync vdd 0 inverter
xout_locked locked_i locked vdd 0 inverter
xout_ratio_error ratio_error_i ratio_error vdd 0 inverter
xout_fine_limit fine_limit_i fine_limit vdd 0 inverter
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.model logic d_cosim simulation="ivlng" sim_args=["dorilo_ctrl_cosim.vvp"] delay=10p

* ILCM AND LOAD
xdut ref_in clk_ref clk_out div_out pd_early pd_polarity
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ inj_en gate w0 w1 hold trim0 trim1 trim2 trim3 osc_en
+ div_p0 div_p1 div_p2 div_p3 div_s div_sync vdd_ip 0 dorilo_ilcm
cload clk_out 0 0.7f
.ic v(xdut.a_p)=0.45 v(xdut.a_n)=0.25

.options method=trap
.tran 5p {ref_delay+144.1n} 0 5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_standin.txt v(ref_source) v(clk_out) v(xdut.a_p) v(xdut.a_n) v(xdut.strobe_release)
+ v(locked) v(inj_en) v(gate) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6)
+ v(fine7) v(fine8) v(fine9) i(vip)
.endc
.end
