* retime: PRBS7 words from ck312 flops through the retimer, checked in every mux window

* supplies
vbuf vdd_buf 0 {vdd}
vrt vdd_rt 0 {vdd}
vdd vdd 0 {vdd}

* quarter-rate clocks, 100 ohm and 50 ps edges
* The clocks and the words come from B sources because these set no breakpoints. A pulse or
* pwl source cuts the step to a tenth at every corner, which cost nearly a fifth of the points.
.func phase(t, td) {t - td - 1.6n*floor((t - td)/1.6n)}
.func clock(t, td) {vdd*u(t - td)*max(0, min(1, min(phase(t, td), 850p - phase(t, td))/50p))}
bck0 ck_src0 0 v = clock(time, 0.2n)
rck0 ck_src0 ck_0 100
bck1 ck_src1 0 v = clock(time, 0.6n)
rck1 ck_src1 ck_1 100
bck2 ck_src2 0 v = clock(time, 1n)
rck2 ck_src2 ck_2 100
bck3 ck_src3 0 v = clock(time, 1.4n)
rck3 ck_src3 ck_3 100

* clock enable and divider reset
* The divider leaves reset between the first two rises of ckq_a, so the first byte is launched
* at 2 ns and reaches the mux windows by the third rise of ckq_0.
ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 100
vrst rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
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
bd0 d_src0 0 v = pwl(time, 0, {vdd}, 3.7n, {vdd}, 3.75n, 0, 22.9n, 0, 22.95n, {vdd},
+ 26.1n, {vdd}, 26.15n, 0, 42.1n, 0, 42.15n, {vdd})
bd1 d_src1 0 v = pwl(time, 0, 0, 10.1n, 0, 10.15n, {vdd}, 13.3n, {vdd}, 13.35n, 0, 16.5n, 0,
+ 16.55n, {vdd}, 19.7n, {vdd}, 19.75n, 0, 29.3n, 0, 29.35n, {vdd}, 42.1n, {vdd}, 42.15n, 0)
bd2 d_src2 0 v = pwl(time, 0, 0, 10.1n, 0, 10.15n, {vdd}, 13.3n, {vdd}, 13.35n, 0, 16.5n, 0,
+ 16.55n, {vdd}, 22.9n, {vdd}, 22.95n, 0, 29.3n, 0, 29.35n, {vdd}, 38.9n, {vdd}, 38.95n, 0,
+ 42.1n, 0, 42.15n, {vdd})
bd3 d_src3 0 v = pwl(time, 0, 0, 6.9n, 0, 6.95n, {vdd}, 22.9n, {vdd}, 22.95n, 0, 26.1n, 0,
+ 26.15n, {vdd}, 29.3n, {vdd}, 29.35n, 0, 42.1n, 0, 42.15n, {vdd})
bd4 d_src4 0 v = pwl(time, 0, 0, 10.1n, 0, 10.15n, {vdd}, 13.3n, {vdd}, 13.35n, 0, 19.7n, 0,
+ 19.75n, {vdd}, 22.9n, {vdd}, 22.95n, 0, 29.3n, 0, 29.35n, {vdd}, 35.7n, {vdd}, 35.75n, 0,
+ 38.9n, 0, 38.95n, {vdd})
bd5 d_src5 0 v = pwl(time, 0, 0, 3.7n, 0, 3.75n, {vdd}, 10.1n, {vdd}, 10.15n, 0, 13.3n, 0,
+ 13.35n, {vdd}, 26.1n, {vdd}, 26.15n, 0, 29.3n, 0, 29.35n, {vdd}, 35.7n, {vdd}, 35.75n, 0)
bd6 d_src6 0 v = pwl(time, 0, 0, 3.7n, 0, 3.75n, {vdd}, 6.9n, {vdd}, 6.95n, 0, 13.3n, 0,
+ 13.35n, {vdd}, 16.5n, {vdd}, 16.55n, 0, 19.7n, 0, 19.75n, {vdd}, 29.3n, {vdd}, 29.35n, 0,
+ 32.5n, 0, 32.55n, {vdd}, 42.1n, {vdd}, 42.15n, 0)
bd7 d_src7 0 v = pwl(time, 0, {vdd}, 3.7n, {vdd}, 3.75n, 0, 10.1n, 0, 10.15n, {vdd},
+ 13.3n, {vdd}, 13.35n, 0, 16.5n, 0, 16.55n, {vdd}, 19.7n, {vdd}, 19.75n, 0, 22.9n, 0,
+ 22.95n, {vdd}, 26.1n, {vdd}, 26.15n, 0, 29.3n, 0, 29.35n, {vdd})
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
+ dr_0 dr_1 dr_2 dr_3 dm_0 dm_1 dm_2 dm_3 dp_0 dp_1 dp_2 dp_3 vdd_rt 0 retime

* pre, main and post mux4
vpark park 0 0
xpre dr_0 dr_1 dr_2 dr_3 ckq_0 ckq_1 ckq_2 ckq_3 park y_pre yb_pre vdd 0 mux4
xmain dm_0 dm_1 dm_2 dm_3 ckq_0 ckq_1 ckq_2 ckq_3 park y_main yb_main vdd 0 mux4
xpost dp_0 dp_1 dp_2 dp_3 ckq_0 ckq_1 ckq_2 ckq_3 park y_post yb_post vdd 0 mux4
cw_dr_0 dr_0 0 10f
cw_dr_1 dr_1 0 10f
cw_dr_2 dr_2 0 10f
cw_dr_3 dr_3 0 10f
cw_dm_0 dm_0 0 10f
cw_dm_1 dm_1 0 10f
cw_dm_2 dm_2 0 10f
cw_dm_3 dm_3 0 10f
cw_dp_0 dp_0 0 10f
cw_dp_1 dp_1 0 10f
cw_dp_2 dp_2 0 10f
cw_dp_3 dp_3 0 10f

* ckmon pin and wire on each phase, as in the lane
cmon_0 ckq_0 0 6f
cmon_1 ckq_1 0 6f
cmon_2 ckq_2 0 6f
cmon_3 ckq_3 0 6f
cw_ckq_0 ckq_0 0 40f
cw_ckq_1 ckq_1 0 40f
cw_ckq_2 ckq_2 0 40f
cw_ckq_3 ckq_3 0 40f

* 25 pre-driver inputs and wire on each mux output
cload_y_pre y_pre 0 90f
cload_yb_pre yb_pre 0 90f
cload_y_main y_main 0 90f
cload_yb_main yb_main 0 90f
cload_y_post y_post 0 90f
cload_yb_post yb_post 0 90f

.control
set num_threads=1
save v(vdd) i(vbuf) i(vrt) v(ck312) v(ckq_0) v(ckq_1) v(ckq_2) v(ckq_3)
save v(d8_0) v(d8_1) v(d8_2) v(d8_3) v(d8_4) v(d8_5) v(d8_6) v(d8_7)
save v(dr_0) v(dr_1) v(dr_2) v(dr_3) v(dm_0) v(dm_1) v(dm_2) v(dm_3)
save v(dp_0) v(dp_1) v(dp_2) v(dp_3)
tran 20p 33.6n

* Every measure starts from a value it can't return, and one that doesn't come back with a
* value, or finds its edge outside the slot where it belongs, is counted as a bit error.
* A missing clock rise would otherwise pull the window onto the next period's edge.
* Edges and margins are interpolated crossings. ngspice misplaces or misses a crossing in the
* step where td or from lies, so each search starts well before the edge it looks for (half a
* UI for the clock rises).
let ui = 0.4n
let vh = 0.5*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
let reach = 950p
let cycles = 16
let missing = 0
let tend = time[length(time) - 1]

* windows from the third ckq_0 rise on
let tfirst = -1
meas tran tfirst when v(ckq_0)=$&vh rise=3 > /dev/null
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
let last_dr2 = -1
let last_dr3 = -1

let m = 0
while m lt cycles
  let tzero = tfirst + m*1.6n - 0.5*ui
  let topen = -1
  meas tran topen when v(ckq_0)=$&vh rise=1 td=$&tzero > /dev/null
  let level = -1
  if (topen gt 0) and (topen - tzero lt ui)
    let tnibble = topen - 0.6n
    meas tran level find v(ck312) at=$&tnibble > /dev/null
  end

  * nibble select
  * ck312 high: first nibble of the word on d8 one ck312 cycle earlier. ck312 low: second
  * nibble of the word on d8 one and a half cycles earlier. ck312 is read in the middle of
  * window 2, 600 ps before window 0 opens and 0.7 ns or more from either of its own edges.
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
    let bitr = base + kk
    let ts = -1
    let te = -1
    let tlate = -1
    let dword = -1
    let dprev = -1
    let dprev2 = -1
    if period_ok gt 0
      meas tran ts when v(ckq_$k)=$&vh rise=1 td=$&tzero > /dev/null
    end
    if ts gt 0
      meas tran te when v(ckq_$&knext)=$&vh rise=1 td=$&ts > /dev/null
    end
    if te gt 0
      meas tran tlate when v(ckq_$&klate)=$&vh rise=1 td=$&te > /dev/null
    end

    * window edges each in their own UI, and the hold search inside the run
    let inslot = (ts gt 0) and (abs(ts - topen - kk*ui) lt 0.5*ui)
    let inslot = inslot and (te gt 0) and (abs(te - ts - ui) lt 0.5*ui)
    let inslot = inslot and (tlate gt 0) and (abs(tlate - te - ui) lt 0.5*ui)
    let inslot = inslot and (te + reach + 100p lt tend)

    * expected bits
    * Window k sends bit x[n] of the main stream, and the pre and post streams carry x[n+1]
    * and x[n-1]. The pre stream takes the d8 bit of the window, the other two the bits one
    * and two before it, from the nibble before where the word runs out.
    if inslot
      meas tran dword find v(d8_$&bitr) at=$&tword > /dev/null
      if kk gt 0
        let bitm = bitr - 1
        meas tran dprev find v(d8_$&bitm) at=$&tword > /dev/null
      end
      if kk gt 1
        let bitp = bitr - 2
        meas tran dprev2 find v(d8_$&bitp) at=$&tword > /dev/null
      end
    end
    let lost = (dword lt -0.5) or ((kk gt 0) and (dprev lt -0.5))
    let lost = lost or ((kk gt 1) and (dprev2 lt -0.5))
    if (inslot eq 0) or lost
      let missing = missing + 1
      let inslot = 0
    end

    if inslot
      let centre = 0.5*(ts + te)
      let tearly = tlate - 1.6n
      let want_r = dword gt vh
      if kk gt 0
        let want_m = dprev gt vh
      else
        let want_m = last_dr3
      end
      if kk gt 1
        let want_p = dprev2 gt vh
      else
        if kk eq 1
          let want_p = last_dr3
        else
          let want_p = last_dr2
        end
      end

      let side = 0
      foreach out dr_$k dm_$k dp_$k
        let got = -1
        meas tran got find v($out) at=$&centre > /dev/null
        let have = got gt vh
        if side eq 0
          let want = want_r
        end
        if side eq 1
          let want = want_m
        end
        if side eq 2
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

        * An output between the 10 % and 90 % levels at the window centre gets -250 ps on both
        * sides. Otherwise the margins run to the crossings of the level it holds there.
        let setup = -250p
        let hold = -250p
        if (got lt vlo) or (got gt vhi)
          if have
            let rail = vhi
          else
            let rail = vlo
          end

          * setup side: last crossing before the centre, within reach of the opening
          * A crossing is looked for only where the max and min leave the rail's band, because
          * a when measure that finds none fails.
          let tfrom = ts - reach
          let vmax = -1
          let vmin = -1
          meas tran vmax max v($out) from=$&tfrom to=$&centre > /dev/null
          meas tran vmin min v($out) from=$&tfrom to=$&centre > /dev/null
          if (vmax lt -0.5) or (vmin lt -0.5)
            let missing = missing + 1
          else
            if (vmax lt vlo) or (vmin gt vhi)
              let setup = reach
            else
              let tlook = tfrom - 100p
              let tcross = -1
              meas tran tcross when v($out)=$&rail cross=LAST from=$&tlook to=$&centre > /dev/null
              if tcross gt 0
                let setup = ts - tcross
                if setup gt reach
                  let setup = reach
                end
              else
                let missing = missing + 1
              end
            end
          end

          * hold side: first crossing after the centre, within reach of the closing
          let tto = te + reach
          let vmax = -1
          let vmin = -1
          meas tran vmax max v($out) from=$&centre to=$&tto > /dev/null
          meas tran vmin min v($out) from=$&centre to=$&tto > /dev/null
          if (vmax lt -0.5) or (vmin lt -0.5)
            let missing = missing + 1
          else
            if (vmax lt vlo) or (vmin gt vhi)
              let hold = reach
            else
              let tlook = tto + 100p
              let tcross = -1
              meas tran tcross when v($out)=$&rail cross=1 from=$&centre to=$&tlook > /dev/null
              if tcross gt 0
                let hold = tcross - te
                if hold gt reach
                  let hold = reach
                end
              else
                let missing = missing + 1
              end
            end
          end
        end

        if setup lt setup_worst
          let setup_worst = setup
        end
        let x = ts - setup - tearly
        if x gt end_max
          let end_max = x
        end
        if hold lt hold_worst
          let hold_worst = hold
        end
        let x = te + hold - tlate
        if x lt start_min
          let start_min = x
        end
      end
      if kk eq 2
        let last_dr2 = want_r
      end
      if kk eq 3
        let last_dr3 = want_r
      end
    else
      if kk eq 2
        let last_dr2 = -1
      end
      if kk eq 3
        let last_dr3 = -1
      end
    end
  end
  let m = m + 1
end

* ck312 lag behind ckq_0, two periods into the windows
let tback = tfirst + 3.2n - 0.5*ui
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

* supply power over four ck312 cycles, two periods into the windows
* The supplies deliver current, so a positive average is the unmeasured start value.
let tp0 = tfirst + 3.2n
let tp1 = tp0 + 12.8n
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
