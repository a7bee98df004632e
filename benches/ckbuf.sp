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

* enable for the restart check
* 20 pulses whose edges step 23 ps against the clocks, then 12 whose edges step 2 ps across the
* falling edge of ck_0. Each is one clock period high and one low, enough for one whole ckq
* pulse, and its edges keep the clock phases of the longer pulses they replace. The second run
* in the control section holds en high from 3 to 16 ns instead.
ven en_src 0 pwl(0 0
+ 3.5750n 0 3.6250n {vdd} 5.1860n {vdd} 5.2360n 0
+ 6.7980n 0 6.8480n {vdd} 8.4090n {vdd} 8.4590n 0
+ 10.0210n 0 10.0710n {vdd} 11.6320n {vdd} 11.6820n 0
+ 13.2440n 0 13.2940n {vdd} 14.8550n {vdd} 14.9050n 0
+ 16.4670n 0 16.5170n {vdd} 18.0780n {vdd} 18.1280n 0
+ 19.6900n 0 19.7400n {vdd} 21.3010n {vdd} 21.3510n 0
+ 22.9130n 0 22.9630n {vdd} 24.5240n {vdd} 24.5740n 0
+ 26.1360n 0 26.1860n {vdd} 27.7470n {vdd} 27.7970n 0
+ 29.3590n 0 29.4090n {vdd} 30.9700n {vdd} 31.0200n 0
+ 32.5820n 0 32.6320n {vdd} 34.1930n {vdd} 34.2430n 0
+ 35.8050n 0 35.8550n {vdd} 37.4160n {vdd} 37.4660n 0
+ 39.0280n 0 39.0780n {vdd} 40.6390n {vdd} 40.6890n 0
+ 42.2510n 0 42.3010n {vdd} 43.8620n {vdd} 43.9120n 0
+ 45.4740n 0 45.5240n {vdd} 47.0850n {vdd} 47.1350n 0
+ 48.6970n 0 48.7470n {vdd} 50.3080n {vdd} 50.3580n 0
+ 51.9200n 0 51.9700n {vdd} 53.5310n {vdd} 53.5810n 0
+ 55.1430n 0 55.1930n {vdd} 56.7540n {vdd} 56.8040n 0
+ 58.3660n 0 58.4160n {vdd} 59.9770n {vdd} 60.0270n 0
+ 61.5890n 0 61.6390n {vdd} 63.2000n {vdd} 63.2500n 0
+ 64.8120n 0 64.8620n {vdd} 66.4230n {vdd} 66.4730n 0
+ 68.1880n 0 68.2380n {vdd} 69.7880n {vdd} 69.8380n 0
+ 71.3900n 0 71.4400n {vdd} 72.9900n {vdd} 73.0400n 0
+ 74.5920n 0 74.6420n {vdd} 76.1920n {vdd} 76.2420n 0
+ 77.7940n 0 77.8440n {vdd} 79.3940n {vdd} 79.4440n 0
+ 80.9960n 0 81.0460n {vdd} 82.5960n {vdd} 82.6460n 0
+ 84.1980n 0 84.2480n {vdd} 85.7980n {vdd} 85.8480n 0
+ 87.4000n 0 87.4500n {vdd} 89.0000n {vdd} 89.0500n 0
+ 90.6020n 0 90.6520n {vdd} 92.2020n {vdd} 92.2520n 0
+ 93.8040n 0 93.8540n {vdd} 95.4040n {vdd} 95.4540n 0
+ 97.0060n 0 97.0560n {vdd} 98.6060n {vdd} 98.6560n 0
+ 100.2080n 0 100.2580n {vdd} 101.8080n {vdd} 101.8580n 0
+ 103.4100n 0 103.4600n {vdd} 105.0100n {vdd} 105.0600n 0)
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

* ckq loads: pre, main and post mux4, the retime clock pin and wire
* With the same data and loads the three muxes are identical, so they are one instance with m=3.
vpark park 0 0
vdata data 0 0
xmux data data data data ckq_0 ckq_1 ckq_2 ckq_3 park y yb vdd 0 mux4 m=3
cload_y y 0 270f
cload_yb yb 0 270f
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
* wire, as tx_lane estimates it
cw_ckq_0 ckq_0 0 40f
cw_ckq_1 ckq_1 0 40f
cw_ckq_2 ckq_2 0 40f
cw_ckq_3 ckq_3 0 40f

* always-on buffer into the divider and its ck312 load
xdiv ckq_a rstb ck312 vdd 0 ckdiv
cw_ckq_a ckq_a 0 10f
xflops q312 qn312 ck312 0 vdd vdd 0 sg13g2_dfrbp_1 m=20
cpin_312 ck312 0 6f
cw_ck312 ck312 0 30f

.control
set num_threads=1
option klu
save v(vdd) v(ck_0) v(ck_1) v(ck_2) v(ck_3) v(ckq_0) v(ckq_1) v(ckq_2) v(ckq_3) v(ckq_a) i(vbuf)

* en pulsed
* The restart check reads pulses near 800 ps wide against 600 ps, so this run takes a 40 ps
* largest step and a looser truncation error. Scratch runs with en wired straight into the
* NAND still showed an 81 ps runt at ss in this run (83 ps at 20 ps and the default trtol).
option trtol=25
tran 5p 108.1n 0 40p
set pulsed = $curplot

* en high from 3 ns to 16 ns
* The delay figures need the finer step: at 40 ps the delay moved by 1.2 ps at ss. A 20 ps
* largest step moves it by 0.5 ps at ss from 5 ps.
let level = v(vdd)[0]
alter @ven[pwl] = [ 0 0 2.975n 0 3.025n $&level 15.975n $&level 16.025n 0 ]
option trtol=7
tran 5p 17.9n 0 20p
set held = $curplot

let vh = 0.5*v(vdd)[0]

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

* restart: every ckq pulse after 2.5 ns, high and low, must be whole, in both runs
* A runt shows as a pulse narrower than 600 ps at half swing, or as a crossing of 10 %
* with no matching crossing of 90 %.
foreach run $pulsed $held
  setplot $run
  let vh = 0.5*v(vdd)[0]
  let vlo = 0.1*v(vdd)[0]
  let vhi = 0.9*v(vdd)[0]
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
end
setplot $held
let other = {$pulsed}.high_min
if other lt high_min
  let high_min = other
end
let other = {$pulsed}.low_min
if other lt low_min
  let low_min = other
end
let ckbuf_pulses = pulses + {$pulsed}.pulses
let runts = runts + {$pulsed}.runts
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
