dorilo_div division ratio, supply current and sync
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include build/netlist/tspc_23.spice
.include build/netlist/div_counter.spice
.include analog/dorilo_div.spice

.param vdd=0.7 res_scale=1 cap_scale=1 wire_ff=0.15
.temp 25
.param fclk=4e9 p0v=0 p1v=1 p2v=1 p3v=0 sv=0 synch=0 tsync=1n
.csparam vmid={vdd/2}

* SUPPLIES
* The supplies ramp from zero and the run starts with uic, because the floating
* nodes of the dynamic stages leave no operating point to solve for.
vdd vdd 0 pwl(0 0 100p {vdd})
vdrive vdrive 0 pwl(0 0 100p {vdd})
vload vload 0 pwl(0 0 100p {vdd})

* CLOCK
vsource source 0 pulse(0 {vdd} 0 15p 15p {0.5/fclk-15p} {1/fclk})
xdrive 0 vdrive source clk INVx2_ASAP7_75t_L
Cw_clk clk 0 {wire_ff*cap_scale*1e-15}

* CODE AND SYNC
vp0 p0 0 {vdd*p0v}
vp1 p1 0 {vdd*p1v}
vp2 p2 0 {vdd*p2v}
vp3 p3 0 {vdd*p3v}
vs s 0 {vdd*sv}
vsync sync 0 pwl(0 0 100p {vdd*synch} {tsync} {vdd*synch} {tsync+20p} 0)

* DIVIDER AND LOAD
xdut clk p0 p1 p2 p3 s sync out vdd 0 dorilo_div
Cw_out out 0 {wire_ff*cap_scale*1e-15}
xload 0 vload out out_load INVx1_ASAP7_75t_L

.options method=trap

.control
* N = 12 AT 4 GHZ
alterparam p3v=0
alterparam p2v=1
alterparam p1v=1
alterparam p0v=0
reset
tran 1p 13n uic
meas tran rise_a when v(out)=$&vmid rise=2
meas tran rise_b when v(out)=$&vmid rise=3
meas tran rise_c when v(out)=$&vmid rise=4
let ratio = (rise_b-rise_a)*4e9
echo "ratio_12_first = $&ratio"
let ratio = (rise_c-rise_b)*4e9
echo "ratio_12_second = $&ratio"

* N = 16 AT 4 GHZ AND SUPPLY CURRENT
alterparam p3v=1
alterparam p2v=0
alterparam p1v=0
alterparam p0v=0
reset
tran 1p 17n uic
meas tran rise_a when v(out)=$&vmid rise=2
meas tran rise_b when v(out)=$&vmid rise=3
meas tran rise_c when v(out)=$&vmid rise=4
let ratio = (rise_b-rise_a)*4e9
echo "ratio_16_first = $&ratio"
let ratio = (rise_c-rise_b)*4e9
echo "ratio_16_second = $&ratio"
meas tran supply avg i(vdd) from=5n to=13n
let current = -supply*1e6
echo "supply_current_4ghz_n16_ua = $&current"

* N = 18 AT 4 GHZ
alterparam p3v=1
alterparam p2v=0
alterparam p1v=0
alterparam p0v=1
reset
tran 1p 19n uic
meas tran rise_a when v(out)=$&vmid rise=2
meas tran rise_b when v(out)=$&vmid rise=3
meas tran rise_c when v(out)=$&vmid rise=4
let ratio = (rise_b-rise_a)*4e9
echo "ratio_18_first = $&ratio"
let ratio = (rise_c-rise_b)*4e9
echo "ratio_18_second = $&ratio"

* N = 12 AT 6.5 GHZ
alterparam fclk=6.5e9
alterparam p3v=0
alterparam p2v=1
alterparam p1v=1
alterparam p0v=0
reset
tran 1p 8.5n uic
meas tran rise_a when v(out)=$&vmid rise=2
meas tran rise_b when v(out)=$&vmid rise=3
meas tran rise_c when v(out)=$&vmid rise=4
let ratio = (rise_b-rise_a)*6.5e9
echo "ratio_12_6g5_first = $&ratio"
let ratio = (rise_c-rise_b)*6.5e9
echo "ratio_12_6g5_second = $&ratio"

* SYNC AT 4 GHZ, N = 16
* The second release comes one clock cycle later than the first, so the
* free-running prescaler is in the other phase; both must start alike.
alterparam fclk=4e9
alterparam p3v=1
alterparam p2v=0
alterparam p1v=0
alterparam p0v=0
alterparam synch=1
alterparam tsync=6.03n
reset
tran 1p 15n uic
meas tran held_high max v(out) from=2n to=6.03n
meas tran held_low min v(out) from=2n to=6.03n
let swing = (held_high-held_low)*1e3
echo "sync_held_swing_mv = $&swing"
echo "sync_held_level = $&held_low"
meas tran fall_first when v(out)=$&vmid fall=1 td=6.03n
meas tran rise_first when v(out)=$&vmid rise=1 td=6.03n
meas tran rise_next when v(out)=$&vmid rise=2 td=6.03n
let cycles = (fall_first-6.03e-9)*4e9
echo "sync_fall_cycles_a = $&cycles"
let cycles = (rise_first-6.03e-9)*4e9
echo "sync_rise_cycles_a = $&cycles"
let ratio = (rise_next-rise_first)*4e9
echo "ratio_16_after_sync_a = $&ratio"

alterparam tsync=6.28n
reset
tran 1p 15.25n uic
meas tran fall_first when v(out)=$&vmid fall=1 td=6.28n
meas tran rise_first when v(out)=$&vmid rise=1 td=6.28n
meas tran rise_next when v(out)=$&vmid rise=2 td=6.28n
let cycles = (fall_first-6.28e-9)*4e9
echo "sync_fall_cycles_b = $&cycles"
let cycles = (rise_first-6.28e-9)*4e9
echo "sync_rise_cycles_b = $&cycles"
let ratio = (rise_next-rise_first)*4e9
echo "ratio_16_after_sync_b = $&ratio"
.endc
.end
