mux4 bench: every 4-bit sequence in each window through the quarter-rate mux into 25 pre-drivers a side

* supplies
vmux vdd_mux 0 {vdd}
vload vdd_load 0 {vdd}
vdd vdd 0 {vdd}

* quarter-rate clocks, 100 ohm and 50 ps edges
vck0 ck_src0 0 pulse(0 {vdd} 0.2n 50p 50p 750p 1.6n)
rck0 ck_src0 ckq_0 100
vck1 ck_src1 0 pulse(0 {vdd} 0.6n 50p 50p 750p 1.6n)
rck1 ck_src1 ckq_1 100
vck2 ck_src2 0 pulse(0 {vdd} 1n 50p 50p 750p 1.6n)
rck2 ck_src2 ckq_2 100
vck3 ck_src3 0 pulse(0 {vdd} 1.4n 50p 50p 750p 1.6n)
rck3 ck_src3 ckq_3 100

* data, bit 4n+k on d_k in period n, changing 200 to 150 ps before its window opens
* After four ones, the 64 compared bits hold every 4-bit sequence once in each window phase,
* so each window's edges meet every 3-bit history (runs of 1 to 7). Bits 4 to 67 have 32 edges.
vd0 d_src0 0 pwl(
+ 0n {vdd} 3.225n {vdd} 3.275n 0 6.425n 0 6.475n {vdd} 11.225n {vdd} 11.275n 0
+ 14.425n 0 14.475n {vdd} 16.025n {vdd} 16.075n 0 17.625n 0 17.675n {vdd}
+ 19.225n {vdd} 19.275n 0 20.825n 0 20.875n {vdd} 24.025n {vdd} 24.075n 0
+ 27.225n 0 27.275n {vdd} 30.425n {vdd} 30.475n 0 32.025n 0 32.075n {vdd})
rd0 d_src0 d_0 100
vd1 d_src1 0 pwl(
+ 0n {vdd} 6.825n {vdd} 6.875n 0 8.425n 0 8.475n {vdd} 10.025n {vdd} 10.075n 0
+ 13.225n 0 13.275n {vdd} 14.825n {vdd} 14.875n 0 18.025n 0 18.075n {vdd}
+ 21.225n {vdd} 21.275n 0 22.825n 0 22.875n {vdd} 24.425n {vdd} 24.475n 0
+ 27.625n 0 27.675n {vdd})
rd1 d_src1 d_1 100
vd2 d_src2 0 pwl(
+ 0n {vdd} 4.025n {vdd} 4.075n 0 5.625n 0 5.675n {vdd} 8.825n {vdd} 8.875n 0
+ 10.425n 0 10.475n {vdd} 13.625n {vdd} 13.675n 0 20.025n 0 20.075n {vdd}
+ 21.625n {vdd} 21.675n 0 23.225n 0 23.275n {vdd} 24.825n {vdd} 24.875n 0
+ 26.425n 0 26.475n {vdd} 31.225n {vdd} 31.275n 0)
rd2 d_src2 d_2 100
vd3 d_src3 0 pwl(
+ 0n {vdd} 6.025n {vdd} 6.075n 0 9.225n 0 9.275n {vdd} 12.425n {vdd} 12.475n 0
+ 15.625n 0 15.675n {vdd} 18.825n {vdd} 18.875n 0 20.425n 0 20.475n {vdd}
+ 22.025n {vdd} 22.075n 0 26.825n 0 26.875n {vdd} 31.625n {vdd} 31.675n 0
+ 33.225n 0 33.275n {vdd})
rd3 d_src3 d_3 100

* park as window 2 opens, two bits after the last compared bit, with y high
vpark park_src 0 pwl(0 0 29.825n 0 29.875n {vdd})
rpark park_src park 100

xdut d_0 d_1 d_2 d_3 ckq_0 ckq_1 ckq_2 ckq_3 park y yb vdd_mux 0 mux4

* 25 pre-drivers and their slices on each output: y drives the P side, yb the N side
* Each pre-driver is on its main input, with the post and pre inputs and both selects low.
* The loads come in as schematics, so the mux's own configuration, whose one cell is the
* drawn mux, simulates them too. Where they are cells, signoff supplies them instead.
.include $ROOT/circuits/predrv.sp
.include $ROOT/circuits/slice.sp
.include $ROOT/circuits/pad.sp
cw_y y 0 50f
cw_yb yb 0 50f
xload_y y 0 0 0 0 gate_y vdd_load 0 predrv m=25
xload_yb yb 0 0 0 0 gate_yb vdd_load 0 predrv m=25
cw_gate_y gate_y 0 100f
cw_gate_yb gate_yb 0 100f
vpub pub 0 {vdd}
xslice_y gate_y pad_p pub pub pub pub 0 0 0 0 0 vdd_load vdd_load 0 slice m=25
xslice_yb gate_yb pad_n pub pub pub pub 0 0 0 0 0 vdd_load vdd_load 0 slice m=25

* pads and the far end's termination, so the pads swing in opposition as in the lane
xpad_p pad_p vdd_load 0 pad
xpad_n pad_n vdd_load 0 pad
rterm_p pad_p far_cm 50
rterm_n pad_n far_cm 50
cterm far_cm 0 1p

.control
set num_threads=1
option klu

* only the vectors that the measurements read
save y yb ckq_0 park vdd vmux#branch
tran 8p 33.825n

* expected bits
compose bits values 1 1 1 1 0 1 0 1 0 1 1 0 1 0 1 0 1 1 0 1 1 0 1 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 0 1 1 1 0 0 0 1 1 1 1 0 0 0 1 1 1 0 0 0 0 0 0 0 1 1 1 1 1 1
let nbits = length(bits)
let ui = 0.4e-9
let vh = 0.5*v(vdd)[0]
meas tran t0 when v(ckq_0)=$&vh rise=2 > /dev/null
let tstop = t0 + nbits*ui

* supply power over bits 4 to 67, one edge in two bits as in PRBS7
let tp0 = t0 + 4*ui
let tp1 = t0 + 68*ui
meas tran imux avg i(vmux) from=$&tp0 to=$&tp1 > /dev/null
let mux4_power_mw = -imux*v(vdd)[0]*1e3
let mux4_pair_power_mw = 2*mux4_power_mw
echo "mux4_power_mw = $&mux4_power_mw"
echo "mux4_pair_power_mw = $&mux4_pair_power_mw"

* edges against their window boundaries, in bit order
let tfrom = t0 - 0.5*ui
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
let skew = 0
let duty = 0
let edge = 0
let dmin = 1
let dmax = 0
let dsum = 0
let missing = 0
let last = -1
let n = 0
let prev = bits[3]
let i = 0
while i < nbits
  if bits[i] ne prev
    let n = n + 1
    let ty = -1
    let tyb = -1
    let ty20 = -1
    let ty80 = -1
    let tyb20 = -1
    let tyb80 = -1
    meas tran ty when v(y)=$&vh cross=$&n td=$&tfrom > /dev/null
    meas tran tyb when v(yb)=$&vh cross=$&n td=$&tfrom > /dev/null
    meas tran ty20 when v(y)=$&v20 cross=$&n td=$&tfrom > /dev/null
    meas tran ty80 when v(y)=$&v80 cross=$&n td=$&tfrom > /dev/null
    meas tran tyb20 when v(yb)=$&v20 cross=$&n td=$&tfrom > /dev/null
    meas tran tyb80 when v(yb)=$&v80 cross=$&n td=$&tfrom > /dev/null
    if ty < 0 or tyb < 0 or ty20 < 0 or ty80 < 0 or tyb20 < 0 or tyb80 < 0
      let missing = missing + 1
    else
      let tb = t0 + i*ui
      if abs(ty - tyb) > skew
        let skew = abs(ty - tyb)
      end
      if abs(ty80 - ty20) > edge
        let edge = abs(ty80 - ty20)
      end
      if abs(tyb80 - tyb20) > edge
        let edge = abs(tyb80 - tyb20)
      end
      if last ge 0
        let err = abs(ty - last_y - (i - last)*ui)
        if err > duty
          let duty = err
        end
        let err = abs(tyb - last_yb - (i - last)*ui)
        if err > duty
          let duty = err
        end
      end
      let dsum = dsum + ty + tyb - 2*tb
      if ty - tb < dmin
        let dmin = ty - tb
      end
      if tyb - tb < dmin
        let dmin = tyb - tb
      end
      if ty - tb > dmax
        let dmax = ty - tb
      end
      if tyb - tb > dmax
        let dmax = tyb - tb
      end
      let last = i
      let last_y = ty
      let last_yb = tyb
    end
  end
  let prev = bits[i]
  let i = i + 1
end

* no crossing beyond the expected ones
let tcount = tstop + 0.5*ui
let len = length(time)
let span = (time[1,len-1] gt tfrom) and (time[1,len-1] lt tcount)
let above = v(y) gt vh
let crossings = mean(abs(above[1,len-1] - above[0,len-2])*span)*(len-1)
let above = v(yb) gt vh
let crossings = crossings + mean(abs(above[1,len-1] - above[0,len-2])*span)*(len-1)
* The count is a mean times a length, so it is rounded. Unrounded it read 1.4e-14 extra
* crossings with a 5 ps step.
let extra = abs(floor(crossings + 0.5) - 2*n)

* bit order, sampled mid-bit after the mean delay
let dmean = dsum/(2*n)
let errors = 0
let i = 0
while i < nbits
  let ts = t0 + i*ui + dmean + 0.5*ui
  let vy = -1
  let vyb = -1
  meas tran vy find v(y) at=$&ts > /dev/null
  meas tran vyb find v(yb) at=$&ts > /dev/null
  if vy < -0.5 or vyb < -0.5
    let errors = errors + 1
  else
    if (vy > vh) ne bits[i] or (vyb < vh) ne bits[i]
      let errors = errors + 1
    end
  end
  let i = i + 1
end

* park with the clocks and data running
meas tran park_delay trig v(park) val=$&vh td=29.625n rise=1 targ v(y) val=$&vh td=29.625n fall=1 > /dev/null

* The parked level is the peak of a glitch about 25 ps wide after a clock edge, and its
* largest sample moves by up to 3 % with the time grid. Each output's peak is taken from a
* parabola through its largest sample and the samples either side.
let parked = (time gt 31.425n) and (time lt 33.825n)
let index = vector(length(time))
let final = length(time) - 1
let park_level = -1
let side = 0
while side < 2
  let wave = v(y)*parked - (1 - parked)
  if side > 0
    let wave = v(yb)*parked - (1 - parked)
  end
  let top = vecmax(wave)
  let k = vecmax((wave eq top)*index)
  let peak = top
  if k gt 0 and k lt final
    let u0 = time[k-1] - time[k]
    let u2 = time[k+1] - time[k]
    let e0 = wave[k-1] - top
    let e2 = wave[k+1] - top
    if e0 lt 0 and e2 lt 0
      let curve = (e0/u0 - e2/u2)/(u0 - u2)
      let slope = e0/u0 - curve*u0
      let peak = top - slope*slope/(4*curve)
    end
  end
  if peak > park_level
    let park_level = peak
  end
  let side = side + 1
end

let mux4_skew_ps = skew*1e12
let mux4_duty_error_ps = duty*1e12
let mux4_delay_ps = dmean*1e12
let mux4_delay_min_ps = dmin*1e12
let mux4_delay_max_ps = dmax*1e12
let mux4_bit_errors = errors + missing + extra
let mux4_edge_ps = edge*1e12
let mux4_edges = n
let mux4_bits = 2*nbits
let mux4_park_ps = park_delay*1e12
let mux4_park_mv = park_level*1e3
echo "mux4_skew_ps = $&mux4_skew_ps"
echo "mux4_duty_error_ps = $&mux4_duty_error_ps"
echo "mux4_delay_ps = $&mux4_delay_ps"
echo "mux4_delay_min_ps = $&mux4_delay_min_ps"
echo "mux4_delay_max_ps = $&mux4_delay_max_ps"
echo "mux4_edge_ps = $&mux4_edge_ps"
echo "mux4_edges = $&mux4_edges"
echo "mux4_bit_errors = $&mux4_bit_errors"
echo "mux4_bits = $&mux4_bits"
echo "mux4_park_ps = $&mux4_park_ps"
echo "mux4_park_mv = $&mux4_park_mv"
.endc

.end
