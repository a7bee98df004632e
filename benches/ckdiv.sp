* ckdiv: clock-to-out, division and asynchronous reset of the divider

* supplies
vbuf vdd_buf 0 {vdd}
vdiv vdd_div 0 {vdd}
vdd vdd 0 {vdd}

* ck0, 100 ohm and 50 ps edges, through the always-on buffer
vck0 ck_src0 0 pulse(0 {vdd} 0.2n 50p 50p 750p 1.6n)
rck0 ck_src0 ck_0 100
xbufa ck_0 vdd_buf ck ckb vdd_buf 0 ckbuf
cw_ck ck 0 10f
cw_ckb ckb 0 5f

* reset
* Released once mid-high and once mid-low, then five times each across the rising and the
* falling edge of ck in 25 ps steps. Asserted 300 ps after a falling edge of ck0, so a cut
* ck312 pulse is still about a whole phase wide. Each later release is held for two to three
* periods of ck, which gives one whole ck312 pulse and, after the releases that catch the rising
* edge next to them, a second one that the assertion cuts.
vrst rst_src 0 pwl(0 0 3.8000n 0 3.8500n {vdd} 17.3000n {vdd} 17.3500n 0
+ 20.6000n 0 20.6500n {vdd} 23.7000n {vdd} 23.7500n 0
+ 25.8400n 0 25.8900n {vdd} 30.1000n {vdd} 30.1500n 0
+ 32.2650n 0 32.3150n {vdd} 36.5000n {vdd} 36.5500n 0
+ 38.6900n 0 38.7400n {vdd} 42.9000n {vdd} 42.9500n 0
+ 45.1150n 0 45.1650n {vdd} 49.3000n {vdd} 49.3500n 0
+ 51.5400n 0 51.5900n {vdd} 55.7000n {vdd} 55.7500n 0
+ 57.0400n 0 57.0900n {vdd} 60.5000n {vdd} 60.5500n 0
+ 61.8650n 0 61.9150n {vdd} 65.3000n {vdd} 65.3500n 0
+ 66.6900n 0 66.7400n {vdd} 70.1000n {vdd} 70.1500n 0
+ 71.5150n 0 71.5650n {vdd} 74.9000n {vdd} 74.9500n 0
+ 76.3400n 0 76.3900n {vdd} 79.7000n {vdd} 79.7500n 0)
rrst rst_src rstb 100

xdut ck rstb ck312 vdd_div 0 ckdiv

* ck312 load: the ser16to8 flops, the retime pin and wire
xflops q312 qn312 ck312 0 vdd vdd 0 sg13g2_dfrbp_1 m=20
cpin_312 ck312 0 6f
cw_ck312 ck312 0 30f

.control
set num_threads=1
* A 20 ps largest step moves the delay by 0.13 ps from 5 ps, in a third of the time.
save v(vdd) v(ck) v(ck312) v(rstb) i(vdiv)
tran 5p 82.8n 0 20p

let vh = 0.5*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]

* clock-to-out after the first release
meas tran t312r when v(ck312)=$&vh rise=2
meas tran t312f when v(ck312)=$&vh fall=2
let tbefore = t312r - 1.4n
meas tran tckr when v(ck)=$&vh rise=1 td=$&tbefore
let tbefore = t312f - 1.4n
meas tran tckf when v(ck)=$&vh rise=1 td=$&tbefore
let ckdiv_rise_ps = (t312r - tckr)*1e12
let ckdiv_fall_ps = (t312f - tckf)*1e12
let ckdiv_clk_to_out_ps = ckdiv_rise_ps
if ckdiv_fall_ps gt ckdiv_rise_ps
  let ckdiv_clk_to_out_ps = ckdiv_fall_ps
end
meas tran t312n when v(ck312)=$&vh rise=3
let ckdiv_period_ns = (t312n - t312r)*1e9
meas tran thigh trig v(ck312) val=$&vh rise=2 targ v(ck312) val=$&vh fall=2
let ckdiv_high_ps = thigh*1e12

* supply power over four ck312 periods
let tp1 = t312r + 12.8n
meas tran idiv avg i(vdiv) from=$&t312r to=$&tp1
let ckdiv_power_mw = -idiv*v(vdd)[0]*1e3

* ck312 falls with rstb and stays low while rstb is low
let reset_max = 0
let reset_delay = 0
let n = 1
while n le 11
  meas tran tlow when v(rstb)=$&vh fall=$&n
  meas tran thi when v(rstb)=$&vh rise=1 td=$&tlow
  meas tran vstart find v(ck312) at=$&tlow
  if vstart gt vh
    meas tran tcut when v(ck312)=$&vlo fall=1 td=$&tlow
    if tcut - tlow gt reset_delay
      let reset_delay = tcut - tlow
    end
  end
  let tsettle = tlow + 500p
  meas tran vpeak max v(ck312) from=$&tsettle to=$&thi
  if vpeak gt reset_max
    let reset_max = vpeak
  end
  let n = n + 1
end
let ckdiv_reset_delay_ps = reset_delay*1e12
let ckdiv_reset_max_mv = reset_max*1e3

* every ck312 pulse whole, through all releases and assertions
let tail = length(time) - 1
let over_lo = v(ck312) gt vlo
let over_mid = v(ck312) gt vh
let over_hi = v(ck312) gt vhi
let up_lo = over_lo[1,tail] - over_lo[0,tail - 1]
let up_mid = over_mid[1,tail] - over_mid[0,tail - 1]
let up_hi = over_hi[1,tail] - over_hi[0,tail - 1]
let count_lo = floor(mean(up_lo gt 0.5)*tail + 0.5)
let count_mid = floor(mean(up_mid gt 0.5)*tail + 0.5)
let count_hi = floor(mean(up_hi gt 0.5)*tail + 0.5)
let width_min = 1
let n = 1
while n le count_mid
  meas tran width trig v(ck312) val=$&vh rise=$&n targ v(ck312) val=$&vh fall=$&n
  if width lt width_min
    let width_min = width
  end
  if n lt count_mid
    let next = n + 1
    meas tran width trig v(ck312) val=$&vh fall=$&n targ v(ck312) val=$&vh rise=$&next
    if width lt width_min
      let width_min = width
    end
  end
  let n = n + 1
end
let ckdiv_pulses = count_mid
let ckdiv_width_min_ps = width_min*1e12
let ckdiv_glitch = 0
if (count_lo ne count_mid) or (count_hi ne count_mid) or (width_min lt 600p)
  let ckdiv_glitch = 1
end

print ckdiv_clk_to_out_ps ckdiv_rise_ps ckdiv_fall_ps ckdiv_period_ns ckdiv_high_ps ckdiv_power_mw
print ckdiv_reset_delay_ps ckdiv_reset_max_mv ckdiv_pulses ckdiv_width_min_ps ckdiv_glitch
.endc
.end
