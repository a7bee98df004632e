* retime: PRBS7 words from ck312 flops through the retimer, checked in every mux window

* supplies
vbuf vdd_buf 0 {vdd}
vrt vdd_rt 0 {vdd}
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

* clock enable and divider reset
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 100
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
rrst rst_src rstb 100

* clock buffers and divider
xbuf0 ck_0 en ckq_0 ckqb_0 vdd_buf 0 ckbuf
xbuf1 ck_1 en ckq_1 ckqb_1 vdd_buf 0 ckbuf
xbuf2 ck_2 en ckq_2 ckqb_2 vdd_buf 0 ckbuf
xbuf3 ck_3 en ckq_3 ckqb_3 vdd_buf 0 ckbuf
xbufa ck_0 vdd_buf ckq_a ckqb_a vdd_buf 0 ckbuf
xdiv ckq_a rstb ck312 vdd_rt 0 ckdiv
cw_ckq_a ckq_a 0 10f
cw_ckqb_0 ckqb_0 0 5f
cw_ckqb_1 ckqb_1 0 5f
cw_ckqb_2 ckqb_2 0 5f
cw_ckqb_3 ckqb_3 0 5f
cw_ckqb_a ckqb_a 0 5f

* PRBS7 words, changed mid-cycle and launched by ck312 flops
vd0 d_src0 0 pwl(0n {vdd} 5.3n {vdd} 5.35n 0 24.5n 0 24.55n {vdd} 27.7n {vdd} 27.75n 0 43.7n 0 43.75n {vdd})
vd1 d_src1 0 pwl(0n 0 11.7n 0 11.75n {vdd} 14.9n {vdd} 14.95n 0 18.1n 0 18.15n {vdd} 21.3n {vdd} 21.35n 0 30.9n 0 30.95n {vdd} 43.7n {vdd} 43.75n 0)
vd2 d_src2 0 pwl(0n 0 11.7n 0 11.75n {vdd} 14.9n {vdd} 14.95n 0 18.1n 0 18.15n {vdd} 24.5n {vdd} 24.55n 0 30.9n 0 30.95n {vdd} 40.5n {vdd} 40.55n 0 43.7n 0 43.75n {vdd})
vd3 d_src3 0 pwl(0n 0 8.5n 0 8.55n {vdd} 24.5n {vdd} 24.55n 0 27.7n 0 27.75n {vdd} 30.9n {vdd} 30.95n 0 43.7n 0 43.75n {vdd})
vd4 d_src4 0 pwl(0n 0 11.7n 0 11.75n {vdd} 14.9n {vdd} 14.95n 0 21.3n 0 21.35n {vdd} 24.5n {vdd} 24.55n 0 30.9n 0 30.95n {vdd} 37.3n {vdd} 37.35n 0 40.5n 0 40.55n {vdd})
vd5 d_src5 0 pwl(0n 0 5.3n 0 5.35n {vdd} 11.7n {vdd} 11.75n 0 14.9n 0 14.95n {vdd} 27.7n {vdd} 27.75n 0 30.9n 0 30.95n {vdd} 37.3n {vdd} 37.35n 0)
vd6 d_src6 0 pwl(0n 0 5.3n 0 5.35n {vdd} 8.5n {vdd} 8.55n 0 14.9n 0 14.95n {vdd} 18.1n {vdd} 18.15n 0 21.3n 0 21.35n {vdd} 30.9n {vdd} 30.95n 0 34.1n 0 34.15n {vdd} 43.7n {vdd} 43.75n 0)
vd7 d_src7 0 pwl(0n {vdd} 5.3n {vdd} 5.35n 0 11.7n 0 11.75n {vdd} 14.9n {vdd} 14.95n 0 18.1n 0 18.15n {vdd} 21.3n {vdd} 21.35n 0 24.5n 0 24.55n {vdd} 27.7n {vdd} 27.75n 0 30.9n 0 30.95n {vdd})
rd0 d_src0 word_0 100
rd1 d_src1 word_1 100
rd2 d_src2 word_2 100
rd3 d_src3 word_3 100
rd4 d_src4 word_4 100
rd5 d_src5 word_5 100
rd6 d_src6 word_6 100
rd7 d_src7 word_7 100
xlaunch0 d8_0 qn_0 ck312 word_0 vdd vdd 0 sg13g2_dfrbp_1
xlaunch1 d8_1 qn_1 ck312 word_1 vdd vdd 0 sg13g2_dfrbp_1
xlaunch2 d8_2 qn_2 ck312 word_2 vdd vdd 0 sg13g2_dfrbp_1
xlaunch3 d8_3 qn_3 ck312 word_3 vdd vdd 0 sg13g2_dfrbp_1
xlaunch4 d8_4 qn_4 ck312 word_4 vdd vdd 0 sg13g2_dfrbp_1
xlaunch5 d8_5 qn_5 ck312 word_5 vdd vdd 0 sg13g2_dfrbp_1
xlaunch6 d8_6 qn_6 ck312 word_6 vdd vdd 0 sg13g2_dfrbp_1
xlaunch7 d8_7 qn_7 ck312 word_7 vdd vdd 0 sg13g2_dfrbp_1
cw_d8_0 d8_0 0 10f
cw_d8_1 d8_1 0 10f
cw_d8_2 d8_2 0 10f
cw_d8_3 d8_3 0 10f
cw_d8_4 d8_4 0 10f
cw_d8_5 d8_5 0 10f
cw_d8_6 d8_6 0 10f
cw_d8_7 d8_7 0 10f

* the rest of the ser16to8 clock load
xrest0 qr_0 qrn_0 ck312 0 vdd vdd 0 sg13g2_dfrbp_1 m=12
cw_ck312 ck312 0 30f

xdut d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 d8_6 d8_7 ckq_0 ckq_1 ckq_2 ckq_3 ck312
+ dm_0 dm_1 dm_2 dm_3 dp_0 dp_1 dp_2 dp_3 vdd_rt 0 retime

* main and post mux4
vpark park 0 0
xmain dm_0 dm_1 dm_2 dm_3 ckq_0 ckq_1 ckq_2 ckq_3 park y_main yb_main vdd 0 mux4
xpost dp_0 dp_1 dp_2 dp_3 ckq_0 ckq_1 ckq_2 ckq_3 park y_post yb_post vdd 0 mux4
cw_dm_0 dm_0 0 10f
cw_dm_1 dm_1 0 10f
cw_dm_2 dm_2 0 10f
cw_dm_3 dm_3 0 10f
cw_dp_0 dp_0 0 10f
cw_dp_1 dp_1 0 10f
cw_dp_2 dp_2 0 10f
cw_dp_3 dp_3 0 10f
cw_ckq_0 ckq_0 0 20f
cw_ckq_1 ckq_1 0 20f
cw_ckq_2 ckq_2 0 20f
cw_ckq_3 ckq_3 0 20f

* 25 pre-driver inputs and wire on each mux output
cload_y_main y_main 0 90f
cload_yb_main yb_main 0 90f
cload_y_post y_post 0 90f
cload_yb_post yb_post 0 90f

.control
set num_threads=1
tran 5p 39n

* Every measure starts from a value it can't return, and one that doesn't come back with a
* value, or finds its edge outside the slot where it belongs, is counted as a bit error.
* A missing clock rise would otherwise pull the window onto the next period's edge.
let ui = 0.4n
let vh = 0.5*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
let cycles = 16
let missing = 0

* windows from the sixth ckq_0 rise on
let tfirst = -1
meas tran tfirst when v(ckq_0)=$&vh rise=6 > /dev/null
if tfirst lt 0
  let missing = missing + 1
  let cycles = 0
end

let setup_worst = 1
let hold_worst = 1
let start_min = 1
let end_max = -1
let bits_checked = 0
let bit_errors = 0
let last_dm3 = -1

let m = 0
while m lt cycles
  let tzero = tfirst + m*1.6n - 5p
  let topen = -1
  meas tran topen when v(ckq_0)=$&vh rise=1 td=$&tzero > /dev/null
  let level = -1
  if (topen gt 0) and (topen - tzero lt 0.5*ui)
    meas tran level find v(ck312) at=$&topen > /dev/null
  end

  * nibble select
  * ck312 high as window 0 opens: first nibble of the word on d8 one ck312 cycle earlier.
  * ck312 low: second nibble of the word on d8 one and a half cycles earlier.
  if level lt -0.5
    let missing = missing + 1
    let period_ok = 0
  else
    let period_ok = 1
  end
  if level gt vh
    let tword = topen - 3.2n
    let base = 0
  else
    let tword = topen - 4.8n
    let base = 4
  end

  foreach k 0 1 2 3
    let kk = $k
    let knext = kk + 1 - 4*floor((kk + 1)/4)
    let klate = kk + 2 - 4*floor((kk + 2)/4)
    let bitm = base + kk
    let ts = -1
    let te = -1
    let tlate = -1
    let dword = -1
    let dprev = -1
    if period_ok gt 0
      meas tran ts when v(ckq_$k)=$&vh rise=1 td=$&tzero > /dev/null
    end
    if ts gt 0
      meas tran te when v(ckq_$&knext)=$&vh rise=1 td=$&ts > /dev/null
    end
    if te gt 0
      meas tran tlate when v(ckq_$&klate)=$&vh rise=1 td=$&te > /dev/null
    end

    * window edges each in their own UI
    let inslot = (ts gt 0) and (abs(ts - topen - kk*ui) lt 0.5*ui)
    let inslot = inslot and (te gt 0) and (abs(te - ts - ui) lt 0.5*ui)
    let inslot = inslot and (tlate gt 0) and (abs(tlate - te - ui) lt 0.5*ui)

    * expected bits
    if inslot
      meas tran dword find v(d8_$&bitm) at=$&tword > /dev/null
      if kk gt 0
        let bitp = bitm - 1
        meas tran dprev find v(d8_$&bitp) at=$&tword > /dev/null
      end
    end
    if (inslot eq 0) or (dword lt -0.5) or ((kk gt 0) and (dprev lt -0.5))
      let missing = missing + 1
      let inslot = 0
    end

    if inslot
      let centre = 0.5*(ts + te)
      let tearly = tlate - 1.6n
      let want_m = dword gt vh
      if kk gt 0
        let want_p = dprev gt vh
      else
        let want_p = last_dm3
      end

      let side = 0
      foreach out dm_$k dp_$k
        let got = -1
        meas tran got find v($out) at=$&centre > /dev/null
        let have = got gt vh
        if side eq 0
          let want = want_m
        else
          let want = want_p
        end
        let side = side + 1
        if got lt -0.5
          let missing = missing + 1
        else
          if want ge 0
            let bits_checked = bits_checked + 1
            if have ne want
              let bit_errors = bit_errors + 1
            end
          end
        end

        * setup side: longest time before the window opens over which the output holds a rail
        let lo = -250p
        let hi = 950p
        let n = 0
        while n lt 12
          let mid = 0.5*(lo + hi)
          let tfrom = ts - mid
          let vmax = -1
          let vmin = -1
          meas tran vmax max v($out) from=$&tfrom to=$&centre > /dev/null
          meas tran vmin min v($out) from=$&tfrom to=$&centre > /dev/null
          if (vmax lt -0.5) or (vmin lt -0.5)
            let missing = missing + 1
            let hi = mid
          else
            if (vmax lt vlo) or (vmin gt vhi)
              let lo = mid
            else
              let hi = mid
            end
          end
          let n = n + 1
        end
        if lo lt setup_worst
          let setup_worst = lo
        end
        let x = ts - lo - tearly
        if x gt end_max
          let end_max = x
        end

        * hold side
        let lo = -250p
        let hi = 950p
        let n = 0
        while n lt 12
          let mid = 0.5*(lo + hi)
          let tto = te + mid
          let vmax = -1
          let vmin = -1
          meas tran vmax max v($out) from=$&centre to=$&tto > /dev/null
          meas tran vmin min v($out) from=$&centre to=$&tto > /dev/null
          if (vmax lt -0.5) or (vmin lt -0.5)
            let missing = missing + 1
            let hi = mid
          else
            if (vmax lt vlo) or (vmin gt vhi)
              let lo = mid
            else
              let hi = mid
            end
          end
          let n = n + 1
        end
        if lo lt hold_worst
          let hold_worst = lo
        end
        let x = te + lo - tlate
        if x lt start_min
          let start_min = x
        end
      end
      if kk eq 3
        let last_dm3 = want_m
      end
    else
      if kk eq 3
        let last_dm3 = -1
      end
    end
  end
  let m = m + 1
end

* ck312 lag behind ckq_0
let tback = tfirst - 5p
let t312 = -1
let tq0 = -1
if tfirst gt 0
  meas tran t312 when v(ck312)=$&vh cross=1 td=$&tback > /dev/null
  meas tran tq0 when v(ckq_0)=$&vh rise=1 td=$&tback > /dev/null
end
if (t312 lt 0) or (tq0 lt 0)
  let missing = missing + 1
end
let retime_ck312_lag_ps = (t312 - tq0)*1e12

* supply power over four ck312 cycles
* The supplies deliver current, so a positive average is the unmeasured start value.
let tp0 = tfirst
let tp1 = tfirst + 12.8n
let ibuf = 1
let irt = 1
if tfirst gt 0
  meas tran ibuf avg i(vbuf) from=$&tp0 to=$&tp1 > /dev/null
  meas tran irt avg i(vrt) from=$&tp0 to=$&tp1 > /dev/null
end
if (ibuf gt 0) or (irt gt 0)
  let missing = missing + 1
end
let clock_buffers_power_mw = -ibuf*v(vdd)[0]*1e3
let retime_ckdiv_power_mw = -irt*v(vdd)[0]*1e3

let retime_setup_margin_ps = setup_worst*1e12
let retime_hold_margin_ps = hold_worst*1e12
let retime_change_start_ps = start_min*1e12
let retime_change_end_ps = end_max*1e12
let retime_bits_checked = bits_checked
let retime_missed_measures = missing
let retime_bit_errors = bit_errors + missing

print retime_setup_margin_ps retime_hold_margin_ps retime_change_start_ps retime_change_end_ps retime_ck312_lag_ps
print retime_bits_checked retime_bit_errors retime_missed_measures
print clock_buffers_power_mw retime_ckdiv_power_mw
.endc
.end
