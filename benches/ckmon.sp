* ckmon: divider period, clock-pin load and divider edges while the gated clock stops and restarts

* supplies
vbuf vdd_buf 0 {vdd}
vdd vdd 0 {vdd}

* ck0, 100 ohm and 50 ps edges, through a gated ckbuf
vck0 ck_src0 0 pulse(0 {vdd} 0.2n 50p 50p 750p 1.6n)
rck0 ck_src0 ck_0 100
xbuf ck_0 en ckq ckqb vdd_buf 0 ckbuf
cw_ckqb ckqb 0 5f

* the rest of ckq_0 in the lane: retime pin 6 fF, three mux4 pins of 25 fF as drawn, wire
cpins ckq 0 81f
cw_ckq ckq 0 40f

* enable: on at 8 ns, off from 44.7 to 55.2 ns and from 73.7 to 82.8 ns
* The first stop comes 23 rises of ckq after the start and the second 12 after the restart, so
* the two stops leave the divider at different counts (7 and 3 of 8).
ven en_src 0 pwl(0 0 7.975n 0 8.025n {vdd} 44.675n {vdd} 44.725n 0 55.175n 0 55.225n {vdd}
+ 73.675n {vdd} 73.725n 0 82.775n 0 82.825n {vdd})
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
* The probe clock stops after the period whose charge is measured.
vprobe probe_src 0 pwl(0 0 0.50n 0 0.55n {vdd} 1.30n {vdd} 1.35n 0
+ 2.10n 0 2.15n {vdd} 2.90n {vdd} 2.95n 0
+ 3.70n 0 3.75n {vdd} 4.50n {vdd} 4.55n 0
+ 5.30n 0 5.35n {vdd} 6.10n {vdd} 6.15n 0
+ 6.90n 0 6.95n {vdd} 7.70n {vdd} 7.75n 0
+ 8.50n 0 8.55n {vdd} 9.30n {vdd} 9.35n 0
+ 10.10n 0 10.15n {vdd} 10.90n {vdd} 10.95n 0
+ 11.70n 0 11.75n {vdd} 12.50n {vdd} 12.55n 0
+ 13.30n 0 13.35n {vdd} 14.10n {vdd} 14.15n 0
+ 14.90n 0 14.95n {vdd} 15.70n {vdd} 15.75n 0
+ 16.50n 0 16.55n {vdd} 17.30n {vdd} 17.35n 0
+ 18.10n 0 18.15n {vdd} 18.90n {vdd} 18.95n 0
+ 19.70n 0 19.75n {vdd} 20.50n {vdd} 20.55n 0)
rprobe probe_src probe 100
xprobe probe rstb probe_mon vdd 0 ckmon
cw_probe_mon probe_mon 0 30f

.control
set num_threads=1
* A 40 ps largest step gives the same period and edges as 10 ps, and the pin charge within 0.2 %.
save v(vdd) v(ckq) v(mon) i(vprobe)
tran 5p 104n 0 40p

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
meas tran mon_gap1 pp v(mon) from=46.4n to=55.1n
meas tran mon_gap2 pp v(mon) from=75.4n to=82.7n
let ckmon_gated_mv = mon_gap1*1e3
if mon_gap2 gt mon_gap1
  let ckmon_gated_mv = mon_gap2*1e3
end

print ckmon_period_ns ckmon_pin_ff ckmon_wrong_edges ckmon_mon_edges ckmon_ck_rises ckmon_gated_mv
.endc
.end
