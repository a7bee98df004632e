* ckmon: divider period, clock-pin load and divider edges while the gated clock stops and restarts

* supplies
vbuf vdd_buf 0 {vdd}
vdd vdd 0 {vdd}

* ck0, 100 ohm and 50 ps edges, through a gated ckbuf
vck0 ck_src0 0 pulse(0 {vdd} 0.2n 50p 50p 750p 1.6n)
rck0 ck_src0 ck_0 100
xbuf ck_0 en ckq ckqb vdd_buf 0 ckbuf
cw_ckqb ckqb 0 5f

* the rest of a ckq phase in the lane: retime pin 6 fF, two mux4 pins 15 fF each, wire
cpins ckq 0 36f
cw_ckq ckq 0 30f

* enable: on at 8 ns, off from 70.3 to 100 ns and from 131.3 to 150 ns
* The two stops fall at different counts of the divider.
ven en_src 0 pwl(0 0 7.975n 0 8.025n {vdd} 70.275n {vdd} 70.325n 0 99.975n 0 100.025n {vdd}
+ 131.275n {vdd} 131.325n 0 149.975n 0 150.025n {vdd})
ren en_src en 100

* reset, released while the clock is still gated
vrst rst_src 0 pwl(0 0 5n 0 5.05n {vdd})
rrst rst_src rstb 100

xdut ckq rstb mon vdd 0 ckmon

* mon load: the logic's first synchroniser flop on ck312, and 30 fF of wire
vck312 ck312_src 0 pulse(0 {vdd} 1.1n 50p 50p 1.55n 3.2n)
rck312 ck312_src ck312 100
xsync mon_sync ck312 mon rstb vdd 0 sg13g2_dfrbpq_1
cw_mon mon 0 30f

* a second ckmon on its own 100 ohm source, for the clock pin's charge
vprobe probe_src 0 pulse(0 {vdd} 0.5n 50p 50p 750p 1.6n)
rprobe probe_src probe 100
xprobe probe rstb probe_mon vdd 0 ckmon
cw_probe_mon probe_mon 0 30f

.control
set num_threads=1
* A 40 ps largest step gives the same period, edges and pin charge (within 0.1 %) as 10 ps.
tran 5p 190n 0 40p

let vh = 0.5*v(vdd)[0]
let tail = length(time) - 1

* mon period while running
meas tran t_mon1 when v(mon)=$&vh rise=2
meas tran t_mon2 when v(mon)=$&vh rise=3
let ckmon_period_ns = (t_mon2 - t_mon1)*1e9

* clock pin: charge drawn from the probe's source over a rising and a falling edge
meas tran q_rise integ i(vprobe) from=19.6n to=20.4n
meas tran q_fall integ i(vprobe) from=20.4n to=21.2n
let ckmon_pin_ff = (q_fall - q_rise)/(2*v(vdd)[0])*1e15

* divider edges: exactly one rise of ckq before the first mon edge after reset, then four
* between each two, and no more than four left after the last one
let over_ck = (v(ckq) gt vh)*(time gt 5.05n)
let up_ck = (over_ck[1,tail] - over_ck[0,tail - 1]) gt 0.5
let late = time[1,tail]
let over_mon = v(mon) gt vh
let edge_mon = abs(over_mon[1,tail] - over_mon[0,tail - 1]) gt 0.5
let mon_edges = floor(mean(edge_mon)*tail + 0.5)
let ck_rises = floor(mean(up_ck)*tail + 0.5)
let wrong = 0
let before = 5.05n
let expect = 1
let n = 1
while n le mon_edges
  meas tran t_edge when v(mon)=$&vh cross=$&n
  let count = floor(mean(up_ck*(late gt before)*(late le t_edge))*tail + 0.5)
  if count ne expect
    let wrong = wrong + 1
  end
  let before = t_edge
  let expect = 4
  let n = n + 1
end
let count = floor(mean(up_ck*(late gt before))*tail + 0.5)
if count gt 4
  let wrong = wrong + 1
end
let ckmon_wrong_edges = wrong
let ckmon_mon_edges = mon_edges
let ckmon_ck_rises = ck_rises

* mon must stand still while the clock is gated
meas tran mon_gap1 pp v(mon) from=72n to=99.9n
meas tran mon_gap2 pp v(mon) from=133n to=149.9n
let ckmon_gated_mv = mon_gap1*1e3
if mon_gap2 gt mon_gap1
  let ckmon_gated_mv = mon_gap2*1e3
end

print ckmon_period_ns ckmon_pin_ff ckmon_wrong_edges ckmon_mon_edges ckmon_ck_rises ckmon_gated_mv
.endc
.end
