* ckbuf: delay, phase error, duty and glitch-free restart of the five clock buffers

* supplies
vbuf vdd_buf 0 {vdd}
vdd vdd 0 {vdd}

* quarter-rate clocks, 100 ohm and 50 ps edges
vck0 ck_src0 0 pulse(0 {vdd} 0.2n 50p 50p 750p 1.6n)
rck0 ck_src0 ck_0 100
vck1 ck_src1 0 pulse(0 {vdd} 0.6n 50p 50p 750p 1.6n)
rck1 ck_src1 ck_1 100
vck2 ck_src2 0 pulse(0 {vdd} 1n 50p 50p 750p 1.6n)
rck2 ck_src2 ck_2 100
vck3 ck_src3 0 pulse(0 {vdd} 1.4n 50p 50p 750p 1.6n)
rck3 ck_src3 ck_3 100

* enable
* High from 3 ns to 16 ns for the delay and power figures. Then 20 pulses whose edges step
* 23 ps against the clocks, and 12 whose edges step 2 ps across the falling edge of ck_0.
ven en_src 0 pwl(0 0 2.9750n 0 3.0250n {vdd} 15.9750n {vdd} 16.0250n 0 17.9750n 0 18.0250n {vdd}
+ 21.1860n {vdd} 21.2360n 0 24.3980n 0 24.4480n {vdd} 27.6090n {vdd} 27.6590n 0
+ 30.8210n 0 30.8710n {vdd} 34.0320n {vdd} 34.0820n 0 37.2440n 0 37.2940n {vdd}
+ 40.4550n {vdd} 40.5050n 0 43.6670n 0 43.7170n {vdd} 46.8780n {vdd} 46.9280n 0
+ 50.0900n 0 50.1400n {vdd} 53.3010n {vdd} 53.3510n 0 56.5130n 0 56.5630n {vdd}
+ 59.7240n {vdd} 59.7740n 0 62.9360n 0 62.9860n {vdd} 66.1470n {vdd} 66.1970n 0
+ 69.3590n 0 69.4090n {vdd} 72.5700n {vdd} 72.6200n 0 75.7820n 0 75.8320n {vdd}
+ 78.9930n {vdd} 79.0430n 0 82.2050n 0 82.2550n {vdd} 85.4160n {vdd} 85.4660n 0
+ 88.6280n 0 88.6780n {vdd} 91.8390n {vdd} 91.8890n 0 95.0510n 0 95.1010n {vdd}
+ 98.2620n {vdd} 98.3120n 0 101.4740n 0 101.5240n {vdd} 104.6850n {vdd} 104.7350n 0
+ 107.8970n 0 107.9470n {vdd} 111.1080n {vdd} 111.1580n 0 114.3200n 0 114.3700n {vdd}
+ 117.5310n {vdd} 117.5810n 0 120.7430n 0 120.7930n {vdd} 123.9540n {vdd} 124.0040n 0
+ 127.1660n 0 127.2160n {vdd} 130.3770n {vdd} 130.4270n 0 133.5890n 0 133.6390n {vdd}
+ 136.8000n {vdd} 136.8500n 0 140.0120n 0 140.0620n {vdd} 143.2230n {vdd} 143.2730n 0
+ 146.5880n 0 146.6380n {vdd} 149.7880n {vdd} 149.8380n 0 152.9900n 0 153.0400n {vdd}
+ 156.1900n {vdd} 156.2400n 0 159.3920n 0 159.4420n {vdd} 162.5920n {vdd} 162.6420n 0
+ 165.7940n 0 165.8440n {vdd} 168.9940n {vdd} 169.0440n 0 172.1960n 0 172.2460n {vdd}
+ 175.3960n {vdd} 175.4460n 0 178.5980n 0 178.6480n {vdd} 181.7980n {vdd} 181.8480n 0
+ 185.0000n 0 185.0500n {vdd} 188.2000n {vdd} 188.2500n 0 191.4020n 0 191.4520n {vdd}
+ 194.6020n {vdd} 194.6520n 0 197.8040n 0 197.8540n {vdd} 201.0040n {vdd} 201.0540n 0
+ 204.2060n 0 204.2560n {vdd} 207.4060n {vdd} 207.4560n 0 210.6080n 0 210.6580n {vdd}
+ 213.8080n {vdd} 213.8580n 0 217.0100n 0 217.0600n {vdd} 220.2100n {vdd} 220.2600n 0)
ren en_src en 100

* divider reset
vrst rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rst_src rstb 100

* four gated buffers and the always-on one
xbuf0 ck_0 en ckq_0 ckqb_0 vdd_buf 0 ckbuf
xbuf1 ck_1 en ckq_1 ckqb_1 vdd_buf 0 ckbuf
xbuf2 ck_2 en ckq_2 ckqb_2 vdd_buf 0 ckbuf
xbuf3 ck_3 en ckq_3 ckqb_3 vdd_buf 0 ckbuf
xbufa ck_0 vdd_buf ckq_a ckqb_a vdd_buf 0 ckbuf
cw_ckqb_0 ckqb_0 0 5f
cw_ckqb_1 ckqb_1 0 5f
cw_ckqb_2 ckqb_2 0 5f
cw_ckqb_3 ckqb_3 0 5f
cw_ckqb_a ckqb_a 0 5f

* ckq loads: main and post mux4, the retime clock pin and wire
* With the same data and loads the two muxes are identical, so they are one instance with m=2.
vpark park 0 0
vdata data 0 0
xmux data data data data ckq_0 ckq_1 ckq_2 ckq_3 park y yb vdd 0 mux4 m=2
cload_y y 0 180f
cload_yb yb 0 180f
* retime clock pin, 6 fF from the charge of its input inverter at tt
cpin_0 ckq_0 0 6f
cpin_1 ckq_1 0 6f
cpin_2 ckq_2 0 6f
cpin_3 ckq_3 0 6f
* ckmon clock pin on every phase (one monitor, three held in reset), 5.9 fF at tt in the ckmon bench
cmon_0 ckq_0 0 6f
cmon_1 ckq_1 0 6f
cmon_2 ckq_2 0 6f
cmon_3 ckq_3 0 6f
cw_ckq_0 ckq_0 0 20f
cw_ckq_1 ckq_1 0 20f
cw_ckq_2 ckq_2 0 20f
cw_ckq_3 ckq_3 0 20f

* always-on buffer into the divider and its ck312 load
xdiv ckq_a rstb ck312 vdd 0 ckdiv
cw_ckq_a ckq_a 0 10f
xflops q312 qn312 ck312 0 vdd vdd 0 sg13g2_dfrbp_1 m=20
cpin_312 ck312 0 6f
cw_ck312 ck312 0 30f

.control
set num_threads=1
* A 20 ps largest step moves the delay by 0.5 ps at ss from 5 ps, in a third of the time.
tran 5p 226n 0 20p

let vh = 0.5*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]

* delay, phase error and duty, en high
let rise = vector(4)
let fall = vector(4)
let k = 0
foreach name 0 1 2 3
  meas tran tin when v(ck_$name)=$&vh rise=1 td=8n
  meas tran tout when v(ckq_$name)=$&vh rise=1 td=$&tin
  let rise[k] = tout - tin
  meas tran tin when v(ck_$name)=$&vh fall=1 td=8n
  meas tran tout when v(ckq_$name)=$&vh fall=1 td=$&tin
  let fall[k] = tout - tin
  let k = k + 1
end
let ckbuf_rise_delay_ps = vecmax(rise)*1e12
let ckbuf_fall_delay_ps = vecmax(fall)*1e12
let ckbuf_delay_ps = vecmax(rise)*1e12
if vecmax(fall) gt vecmax(rise)
  let ckbuf_delay_ps = vecmax(fall)*1e12
end
let ckbuf_phase_error_ps = (vecmax(rise) - vecmin(rise))*1e12
if vecmax(fall) - vecmin(fall) gt vecmax(rise) - vecmin(rise)
  let ckbuf_phase_error_ps = (vecmax(fall) - vecmin(fall))*1e12
end
let ckbuf_duty_error_ps = vecmax(abs(rise - fall))*1e12
meas tran tin when v(ck_0)=$&vh rise=1 td=8n
meas tran tout when v(ckq_a)=$&vh rise=1 td=$&tin
let ckbuf_always_on_delay_ps = (tout - tin)*1e12

* supply power of all five over four periods
meas tran ibuf avg i(vbuf) from=8n to=14.4n
let ckbuf_power_mw = -ibuf*v(vdd)[0]*1e3

* restart: every ckq pulse after 2.5 ns, high and low, must be whole
* A runt shows as a pulse narrower than 600 ps at half swing, or as a crossing of 10 %
* with no matching crossing of 90 %.
let high_min = 1
let low_min = 1
let pulses = 0
let runts = 0
let tail = length(time) - 1
foreach name 0 1 2 3
  let wave = v(ckq_$name)
  let late = time gt 2.5n
  let over_lo = (wave gt vlo)*late
  let over_mid = (wave gt vh)*late
  let over_hi = (wave gt vhi)*late
  let up_lo = over_lo[1,tail] - over_lo[0,tail - 1]
  let up_mid = over_mid[1,tail] - over_mid[0,tail - 1]
  let up_hi = over_hi[1,tail] - over_hi[0,tail - 1]
  let count_lo = floor(mean(up_lo gt 0.5)*tail + 0.5)
  let count_mid = floor(mean(up_mid gt 0.5)*tail + 0.5)
  let count_hi = floor(mean(up_hi gt 0.5)*tail + 0.5)
  if (count_lo ne count_mid) or (count_hi ne count_mid)
    let runts = runts + 1
  end
  let n = 1
  while n le count_mid
    meas tran width trig v(ckq_$name) val=$&vh td=2.5n rise=$&n targ v(ckq_$name) val=$&vh td=2.5n fall=$&n
    if width lt high_min
      let high_min = width
    end
    if n lt count_mid
      let next = n + 1
      meas tran width trig v(ckq_$name) val=$&vh td=2.5n fall=$&n targ v(ckq_$name) val=$&vh td=2.5n rise=$&next
      if width lt low_min
        let low_min = width
      end
    end
    let n = n + 1
  end
  let pulses = pulses + count_mid
end
let ckbuf_pulses = pulses
let ckbuf_high_min_ps = high_min*1e12
let ckbuf_low_min_ps = low_min*1e12
let ckbuf_restart_glitch = 0
if (runts gt 0) or (high_min lt 600p) or (low_min lt 600p)
  let ckbuf_restart_glitch = 1
end

print ckbuf_delay_ps ckbuf_rise_delay_ps ckbuf_fall_delay_ps ckbuf_phase_error_ps ckbuf_duty_error_ps
print ckbuf_always_on_delay_ps ckbuf_power_mw
print ckbuf_pulses ckbuf_high_min_ps ckbuf_low_min_ps ckbuf_restart_glitch
.endc
.end
