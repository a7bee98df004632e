* cal_cmp: input offset from slow ramps up and down, decision and valid times at 1 mV past it, and valid with no decision

.param cm={0.263*vdd}
.param span=15m

xdut inp inn clk q valid vdd vss cal_cmp
xload qb q vdd vss sg13g2_inv_1
cw_q q vss 5f
xload_valid validb valid vdd vss sg13g2_inv_1
cw_valid valid vss 5f

vsupply vdd 0 {vdd}
vground vss 0 0

* inputs through the source impedance, each on the integrating or hold cap it sees
* The ramp moves 0.3 mV a clock, up then down, over 15 mV either side of inn, 4.5 sigma at
* the 10 mV 3-sigma limit. A larger offset finds no trip and fails the run.
vinp inp_source 0 pwl(0 {cm-span} 1u {cm+span} 2u {cm-span})
rinp inp_source inp 100
cinp inp vss 13p
vinn inn_source 0 {cm}
rinn inn_source inn 100
cinn inn vss 13p

* 10 ns clock, 4 ns high
vclk clk_source 0 pulse(0 {vdd} 5n 50p 50p 3.95n 10n)
rclk clk_source clk 100

.control
set num_threads=1
tran 50p 2u

* trip points from the ramp, offset positive when inp must sit above inn
meas tran t_up when v(q)={vdd/2} rise=1
meas tran t_down when v(q)={vdd/2} fall=1 from=1u
let slope = 2 * 15m / 1u
let trip_up = -15m + slope * t_up
let trip_down = 15m - slope * (t_down - 1u)
let cmp_offset_mv = 1000 * (trip_up + trip_down) / 2
let cmp_hysteresis_mv = 1000 * (trip_up - trip_down)
print cmp_offset_mv cmp_hysteresis_mv

* decision time, 1 mV either side of the offset: up at 80 ns and down at 90 ns, each
* settled to 0.05 mV by the clock edge 5 ns later
let cm = v(inn)[0]
let low = cm - 30m
let below = cm + (trip_up + trip_down) / 2 - 1m
let above = below + 2m
let top = v(vdd)[0]
set low = $&low
set above = $&above
set common = $&cm
set top = $&top
alter vinp pwl = [ 0 $&low 20n $&below 80n $&below 80.01n $&above 90n $&above 90.01n $&below ]
tran 50p 110n
let vh = v(vdd)[0] / 2
let vlo = 0.2 * v(vdd)[0]
let vhi = 0.8 * v(vdd)[0]
meas tran t_clk1 when v(clk)=$&vh rise=1 from=84n
meas tran t_q1 when v(q)=$&vh cross=1 from=84n
meas tran t_valid1 when v(valid)=$&vh rise=1 from=84n
meas tran t_clk2 when v(clk)=$&vh rise=1 from=94n
meas tran t_q2 when v(q)=$&vh cross=1 from=94n
meas tran t_valid2 when v(valid)=$&vh rise=1 from=94n
meas tran t_clk3 when v(clk)=$&vh rise=1 from=104n
let decision_rise_ns = 1e9 * (t_q1 - t_clk1)
let decision_fall_ns = 1e9 * (t_q2 - t_clk2)
let cmp_decision_ns = decision_rise_ns
if decision_fall_ns > decision_rise_ns
  let cmp_decision_ns = decision_fall_ns
end
let valid_rise_ns = 1e9 * (t_valid1 - t_clk1)
let valid_fall_ns = 1e9 * (t_valid2 - t_clk2)
let cmp_valid_ns = valid_rise_ns
if valid_fall_ns > valid_rise_ns
  let cmp_valid_ns = valid_fall_ns
end
print decision_rise_ns decision_fall_ns cmp_decision_ns valid_rise_ns valid_fall_ns cmp_valid_ns

* valid held from its rise through the low phase to the next rising clock, and cleared there
* before the next decision sets it again
let from1 = t_valid1 + 50p
let to1 = t_clk2 - 10p
let from2 = t_valid2 + 50p
let to2 = t_clk3 - 10p
meas tran valid_held1 min v(valid) from=$&from1 to=$&to1
meas tran valid_held2 min v(valid) from=$&from2 to=$&to2
meas tran valid_cleared min v(valid) from=$&t_clk2 to=$&t_valid2
let valid_errors = (valid_held1 lt vhi) + (valid_held2 lt vhi) + (valid_cleared gt vlo)
print valid_held1 valid_held2 valid_cleared
set errors = $&valid_errors

* no decision: both inputs at vdd from 120 ns cut the input pair off, so after the compare
* at 115 ns (inp above) the clocks at 125 and 135 ns leave o1 and o2 low
alter vinp pwl = [ 0 $low 20n $above 120n $above 120.05n $top ]
alter vinn pwl = [ 0 $common 120n $common 120.05n $top ]
tran 50p 145n
let vlo = 0.2 * v(vdd)[0]
let vhi = 0.8 * v(vdd)[0]
meas tran valid_before min v(valid) from=120n to=124.9n
meas tran valid_idle max v(valid) from=125.5n to=144.9n
let cmp_valid_errors = $errors + (valid_before lt vhi) + (valid_idle gt vlo)
let cmp_idle_valid_mv = 1000 * valid_idle
print valid_before cmp_idle_valid_mv cmp_valid_errors
.endc

.end
