predrv bench: main and post pre-drivers into slice gates, PRBS7 at 2.5 Gb/s

* supplies
vpre vdd_pre 0 {vdd}
vpre_half vdd_pre_half 0 {vdd}
vdd vdd 0 {vdd}

* main input am and post input ap (the previous bit, inverted), 100 ohm and 50 ps edges
vam am_src 0 pwl(
+ 0n {vdd} 3.775n {vdd} 3.825n 0 6.175n 0 6.225n {vdd} 6.575n {vdd}
+ 6.625n 0 8.575n 0 8.625n {vdd} 9.375n {vdd} 9.425n 0 10.975n 0
+ 11.025n {vdd} 11.375n {vdd} 11.425n 0 11.775n 0 11.825n {vdd} 12.175n {vdd}
+ 12.225n 0 13.375n 0 13.425n {vdd} 14.975n {vdd} 15.025n 0 15.775n 0
+ 15.825n {vdd} 16.175n {vdd} 16.225n 0 17.375n 0 17.425n {vdd} 17.775n {vdd}
+ 17.825n 0 18.175n 0 18.225n {vdd} 18.975n {vdd} 19.025n 0 19.775n 0
+ 19.825n {vdd} 20.975n {vdd} 21.025n 0 21.375n 0 21.425n {vdd} 21.775n {vdd}
+ 21.825n 0 22.175n 0 22.225n {vdd} 22.575n {vdd} 22.625n 0 23.375n 0
+ 23.425n {vdd} 25.375n {vdd} 25.425n 0 25.775n 0 25.825n {vdd} 26.175n {vdd}
+ 26.225n 0 27.775n 0 27.825n {vdd} 28.975n {vdd} 29.025n 0 30.175n 0
+ 30.225n {vdd} 30.575n {vdd} 30.625n 0 31.375n 0 31.425n {vdd} 31.775n {vdd}
+ 31.825n 0 32.575n 0 32.625n {vdd} 33.375n {vdd} 33.425n 0 33.775n 0
+ 33.825n {vdd} 34.575n {vdd} 34.625n 0 34.975n 0 35.025n {vdd} 35.375n {vdd}
+ 35.425n 0 35.775n 0 35.825n {vdd} 36.575n {vdd} 36.625n 0 36.975n 0
+ 37.025n {vdd} 38.575n {vdd} 38.625n 0 38.975n 0 39.025n {vdd} 39.775n {vdd}
+ 39.825n 0 40.975n 0 41.025n {vdd} 41.775n {vdd} 41.825n 0 42.175n 0
+ 42.225n {vdd} 42.575n {vdd} 42.625n 0 43.375n 0 43.425n {vdd} 43.775n {vdd}
+ 43.825n 0 44.175n 0 44.225n {vdd} 45.375n {vdd} 45.425n 0 45.775n 0
+ 45.825n {vdd} 46.975n {vdd} 47.025n 0 47.775n 0 47.825n {vdd} 48.575n {vdd}
+ 48.625n 0 49.375n 0 49.425n {vdd} 49.775n {vdd} 49.825n 0 50.175n 0
+ 50.225n {vdd} 50.575n {vdd} 50.625n 0 50.975n 0 51.025n {vdd} 51.375n {vdd}
+ 51.425n 0 51.775n 0 51.825n {vdd})
ram am_src am 100
vap ap_src 0 pwl(
+ 0n 0 4.175n 0 4.225n {vdd} 6.575n {vdd} 6.625n 0 6.975n 0
+ 7.025n {vdd} 8.975n {vdd} 9.025n 0 9.775n 0 9.825n {vdd} 11.375n {vdd}
+ 11.425n 0 11.775n 0 11.825n {vdd} 12.175n {vdd} 12.225n 0 12.575n 0
+ 12.625n {vdd} 13.775n {vdd} 13.825n 0 15.375n 0 15.425n {vdd} 16.175n {vdd}
+ 16.225n 0 16.575n 0 16.625n {vdd} 17.775n {vdd} 17.825n 0 18.175n 0
+ 18.225n {vdd} 18.575n {vdd} 18.625n 0 19.375n 0 19.425n {vdd} 20.175n {vdd}
+ 20.225n 0 21.375n 0 21.425n {vdd} 21.775n {vdd} 21.825n 0 22.175n 0
+ 22.225n {vdd} 22.575n {vdd} 22.625n 0 22.975n 0 23.025n {vdd} 23.775n {vdd}
+ 23.825n 0 25.775n 0 25.825n {vdd} 26.175n {vdd} 26.225n 0 26.575n 0
+ 26.625n {vdd} 28.175n {vdd} 28.225n 0 29.375n 0 29.425n {vdd} 30.575n {vdd}
+ 30.625n 0 30.975n 0 31.025n {vdd} 31.775n {vdd} 31.825n 0 32.175n 0
+ 32.225n {vdd} 32.975n {vdd} 33.025n 0 33.775n 0 33.825n {vdd} 34.175n {vdd}
+ 34.225n 0 34.975n 0 35.025n {vdd} 35.375n {vdd} 35.425n 0 35.775n 0
+ 35.825n {vdd} 36.175n {vdd} 36.225n 0 36.975n 0 37.025n {vdd} 37.375n {vdd}
+ 37.425n 0 38.975n 0 39.025n {vdd} 39.375n {vdd} 39.425n 0 40.175n 0
+ 40.225n {vdd} 41.375n {vdd} 41.425n 0 42.175n 0 42.225n {vdd} 42.575n {vdd}
+ 42.625n 0 42.975n 0 43.025n {vdd} 43.775n {vdd} 43.825n 0 44.175n 0
+ 44.225n {vdd} 44.575n {vdd} 44.625n 0 45.775n 0 45.825n {vdd} 46.175n {vdd}
+ 46.225n 0 47.375n 0 47.425n {vdd} 48.175n {vdd} 48.225n 0 48.975n 0
+ 49.025n {vdd} 49.775n {vdd} 49.825n 0 50.175n 0 50.225n {vdd} 50.575n {vdd}
+ 50.625n 0 50.975n 0 51.025n {vdd} 51.375n {vdd} 51.425n 0 51.775n 0
+ 51.825n {vdd} 52.175n {vdd} 52.225n 0)
rap ap_src ap 100

xmain am ap 0 gate_main vdd_pre 0 predrv
xpost am ap vdd gate_post vdd_pre 0 predrv
xhalf am ap 0 gate_half vdd_pre_half 0 predrv

* slices at code 16, pads held at mid-swing
vpad pad 0 {0.5*vdd}
vpub pub 0 {vdd}
xslice_main gate_main pad pub pub pub pub 0 0 0 0 0 vdd vdd 0 slice
xslice_post gate_post pad pub pub pub pub 0 0 0 0 0 vdd vdd 0 slice
xslice_half gate_half pad pub pub pub pub 0 0 0 0 0 vdd vdd 0 slice_half
cw_main gate_main 0 4f
cw_post gate_post 0 4f
cw_half gate_half 0 4f

.control
set num_threads=1
tran 2p 53n

* expected bits
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
let ui = 0.4e-9
let t0 = 1.0e-9
let tstop = t0 + 128*ui
let vh = 0.5*v(vdd)[0]
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]

* supply power of one pre-driver with its slice's gates, whole and half slice
meas tran iwhole avg i(vpre) from=$&t0 to=$&tstop > /dev/null
meas tran ihalf avg i(vpre_half) from=$&t0 to=$&tstop > /dev/null
let predrv_power_mw = -iwhole*v(vdd)[0]*1e3/2
let predrv_half_power_mw = -ihalf*v(vdd)[0]*1e3
let predrv_lane_power_mw = 2*(23*predrv_power_mw + 2*predrv_half_power_mw)

* gate edges and delays, whole slices, every transition
* The post gate follows ap, which moves one bit after am.
let edge = 0
let dsum = 0
let dmax = 0
let missing = 0
let n = 0
let i = 1
while i < 128
  if bits[i] ne bits[i-1]
    let n = n + 1
    let tfrom = t0 + (i - 0.5)*ui
    let tfrom_post = tfrom + ui
    let ta = -1
    let tap = -1
    meas tran ta when v(am)=$&vh cross=1 td=$&tfrom > /dev/null
    meas tran tap when v(ap)=$&vh cross=1 td=$&tfrom_post > /dev/null
    let tm = -1
    let tp = -1
    let tm20 = -1
    let tm80 = -1
    let tp20 = -1
    let tp80 = -1
    meas tran tm when v(gate_main)=$&vh cross=1 td=$&ta > /dev/null
    meas tran tp when v(gate_post)=$&vh cross=1 td=$&tap > /dev/null
    meas tran tm20 when v(gate_main)=$&v20 cross=1 td=$&ta > /dev/null
    meas tran tm80 when v(gate_main)=$&v80 cross=1 td=$&ta > /dev/null
    meas tran tp20 when v(gate_post)=$&v20 cross=1 td=$&tap > /dev/null
    meas tran tp80 when v(gate_post)=$&v80 cross=1 td=$&tap > /dev/null
    if ta < 0 or tap < 0 or tm < 0 or tp < 0 or tm20 < 0 or tm80 < 0 or tp20 < 0 or tp80 < 0
      let missing = missing + 1
    else
      if abs(tm80 - tm20) > edge
        let edge = abs(tm80 - tm20)
      end
      if abs(tp80 - tp20) > edge
        let edge = abs(tp80 - tp20)
      end
      let dsum = dsum + tm - ta + tp - tap
      if tm - ta > dmax
        let dmax = tm - ta
      end
      if tp - tap > dmax
        let dmax = tp - tap
      end
    end
  end
  let i = i + 1
end

* function, sampled mid-bit after the mean delay
let dmean = dsum/(2*n)
let errors = 0
let i = 1
while i < 128
  let ts = t0 + i*ui + dmean + 0.5*ui
  let vm = -1
  let vp = -1
  let vhalf = -1
  meas tran vm find v(gate_main) at=$&ts > /dev/null
  meas tran vp find v(gate_post) at=$&ts > /dev/null
  meas tran vhalf find v(gate_half) at=$&ts > /dev/null
  if vm < -0.5 or vp < -0.5 or vhalf < -0.5
    let errors = errors + 1
  else
    if (vm > vh) eq bits[i] or (vp > vh) ne bits[i-1] or (vhalf > vh) eq bits[i]
      let errors = errors + 1
    end
  end
  let i = i + 1
end

let predrv_edge_ps = edge*1e12
let predrv_delay_ps = dmean*1e12
let predrv_delay_max_ps = dmax*1e12
let predrv_bit_errors = errors + missing
let predrv_bits = 3*127
echo "predrv_edge_ps = $&predrv_edge_ps"
echo "predrv_delay_ps = $&predrv_delay_ps"
echo "predrv_delay_max_ps = $&predrv_delay_max_ps"
echo "predrv_power_mw = $&predrv_power_mw"
echo "predrv_half_power_mw = $&predrv_half_power_mw"
echo "predrv_lane_power_mw = $&predrv_lane_power_mw"
echo "predrv_bit_errors = $&predrv_bit_errors"
echo "predrv_bits = $&predrv_bits"
.endc

.end
