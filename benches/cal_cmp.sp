* cal_cmp: input offset and hysteresis by bisection from each latch state, decision and valid times at 1 mV past the offset, and valid with no decision

.param cm={0.263*vdd}
.param span=15m
.csparam common = {cm}
.csparam supply = {vdd}
.csparam reach = {span}

xdut inp inn clk q valid vdd vss cal_cmp
xload qb q vdd vss sg13g2_inv_1
cw_q q vss 5f
xload_valid validb valid vdd vss sg13g2_inv_1
cw_valid valid vss 5f

vsupply vdd 0 {vdd}
vground vss 0 0

* inputs through the source impedance, each on the integrating or hold cap it sees
vinp inp_source 0 {cm}
rinp inp_source inp 100
cinp inp vss 13p
vinn inn_source 0 {cm}
rinn inn_source inn 100
cinn inn vss 13p

* 10 ns clock, 4 ns high, first rise at 1 ns
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 3.95n 10n)
rclk clk_source clk 100

.control
set num_threads=1

* Every vector that the search changes is made before the first analysis, so that each
* later plot still finds it.
let vh = supply / 2
let vlo = 0.2 * supply
let vhi = 0.8 * supply
let steps = 10
let state = 0
let step = 0
let low = 0
let high = 0
let middle = 0
let level = 0
let preset = 0
let changed = 0
let trip_up = 0
let trip_down = 0
let faults = 0

* trip from q low (up) and from q high (down), offset positive when inp must sit above inn
* Each step is one transient. A compare 30 mV to the far side sets q, then the input moves
* to the level under test. The compare at 11 ns sees it within 1 mV and the one at 21 ns,
* after 15 ns (11 time constants) of settling, sees it exactly.
* The comparator leans against its last decision, so between the two trips it changes q at
* every compare. q changing at either compare puts the level beyond the trip.
* The span is 4.5 sigma at the 10 mV 3-sigma limit. A trip outside it leaves one end of the
* bracket where it started and voids the offset.
while state < 2
  let low = -reach
  let high = reach
  let preset = common - 2 * reach
  if state > 0
    let preset = common + 2 * reach
  end
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    let level = common + middle
    alter vinp pwl = [ 0 $&preset 6n $&preset 6.05n $&level ]
    tran 50p 27n
    meas tran q_set find v(q) at=10n
    meas tran q_near find v(q) at=20n
    meas tran q_test find v(q) at=27n
    if (q_set gt vh) ne state
      let faults = faults + 1
    end
    if (q_near gt vlo and q_near lt vhi) or (q_test gt vlo and q_test lt vhi)
      let faults = faults + 1
    end
    let changed = ((q_near gt vh) ne state) or ((q_test gt vh) ne state)
    if changed ne state
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  if low le -reach or high ge reach
    let faults = faults + 1
  end
  if state > 0
    let trip_down = (low + high) / 2
  else
    let trip_up = (low + high) / 2
  end
  let state = state + 1
end
let cmp_search_faults = faults
let cmp_resolution_mv = 1000 * (high - low)
let cmp_offset_mv = 1000 * (trip_up + trip_down) / 2
let cmp_hysteresis_mv = 1000 * (trip_up - trip_down)
print cmp_search_faults cmp_resolution_mv
if faults eq 0
  print cmp_offset_mv cmp_hysteresis_mv
end

* decision time, 1 mV either side of the offset: up at the compare at 31 ns and down at
* 41 ns, after compares 1 mV below it, each input step settled to 0.05 mV
let low = common - 30m
let below = common + (trip_up + trip_down) / 2 - 1m
let above = below + 2m
alter vinp pwl = [ 0 $&low 6n $&low 6.05n $&below 26n $&below 26.01n $&above 36n $&above 36.01n $&below 46n $&below 46.01n $&above 66n $&above 66.05n $&supply ]

* no decision: after the compares at 51 and 61 ns (inp above), both inputs at vdd from 66 ns
* cut the input pair off, so the clocks at 71 and 81 ns leave o1 and o2 low
* The compare at 61 ns repeats the decision, so q does not switch just before the cut. A
* switch there raises the idle level of valid at ff from 1.9 to 3.0 mV.
alter vinn pwl = [ 0 $&common 66n $&common 66.05n $&supply ]
tran 50p 91n
meas tran t_clk1 when v(clk)=$&vh rise=1 from=30n
meas tran t_q1 when v(q)=$&vh cross=1 from=30n
meas tran t_valid1 when v(valid)=$&vh rise=1 from=30n
meas tran t_clk2 when v(clk)=$&vh rise=1 from=40n
meas tran t_q2 when v(q)=$&vh cross=1 from=40n
meas tran t_valid2 when v(valid)=$&vh rise=1 from=40n
meas tran t_clk3 when v(clk)=$&vh rise=1 from=50n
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

* valid held from its rise through the low phase to the next rising clock, cleared there
* before the next decision sets it again, held after the pair is cut and low from then on
let from1 = t_valid1 + 50p
let to1 = t_clk2 - 10p
let from2 = t_valid2 + 50p
let to2 = t_clk3 - 10p
meas tran valid_held1 min v(valid) from=$&from1 to=$&to1
meas tran valid_held2 min v(valid) from=$&from2 to=$&to2
meas tran valid_cleared min v(valid) from=$&t_clk2 to=$&t_valid2
meas tran valid_before min v(valid) from=66n to=70.9n
meas tran valid_idle max v(valid) from=71.5n to=90.9n
let cmp_valid_errors = (valid_held1 lt vhi) + (valid_held2 lt vhi) + (valid_cleared gt vlo)
let cmp_valid_errors = cmp_valid_errors + (valid_before lt vhi) + (valid_idle gt vlo)
let cmp_idle_valid_mv = 1000 * valid_idle
print valid_held1 valid_held2 valid_cleared valid_before cmp_idle_valid_mv cmp_valid_errors
.endc

.end
