predrv bench: main, post and pre pre-drivers into slice gates, PRBS7 at 2.5 Gb/s

* supplies
vpre_main vdd_pre_main 0 {vdd}
vpre_post vdd_pre_post 0 {vdd}
vpre_half vdd_pre_half 0 {vdd}
vdd vdd 0 {vdd}

* P side: main input am, post input ap (the previous bit, inverted) and pre input ar (the next
* bit, inverted), 100 ohm and 50 ps edges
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
var ar_src 0 pwl(
+ 0n 0 3.375n 0 3.425n {vdd} 5.775n {vdd}
+ 5.825n 0 6.175n 0 6.225n {vdd} 8.175n {vdd}
+ 8.225n 0 8.975n 0 9.025n {vdd} 10.575n {vdd}
+ 10.625n 0 10.975n 0 11.025n {vdd} 11.375n {vdd}
+ 11.425n 0 11.775n 0 11.825n {vdd} 12.975n {vdd}
+ 13.025n 0 14.575n 0 14.625n {vdd} 15.375n {vdd}
+ 15.425n 0 15.775n 0 15.825n {vdd} 16.975n {vdd}
+ 17.025n 0 17.375n 0 17.425n {vdd} 17.775n {vdd}
+ 17.825n 0 18.575n 0 18.625n {vdd} 19.375n {vdd}
+ 19.425n 0 20.575n 0 20.625n {vdd} 20.975n {vdd}
+ 21.025n 0 21.375n 0 21.425n {vdd} 21.775n {vdd}
+ 21.825n 0 22.175n 0 22.225n {vdd} 22.975n {vdd}
+ 23.025n 0 24.975n 0 25.025n {vdd} 25.375n {vdd}
+ 25.425n 0 25.775n 0 25.825n {vdd} 27.375n {vdd}
+ 27.425n 0 28.575n 0 28.625n {vdd} 29.775n {vdd}
+ 29.825n 0 30.175n 0 30.225n {vdd} 30.975n {vdd}
+ 31.025n 0 31.375n 0 31.425n {vdd} 32.175n {vdd}
+ 32.225n 0 32.975n 0 33.025n {vdd} 33.375n {vdd}
+ 33.425n 0 34.175n 0 34.225n {vdd} 34.575n {vdd}
+ 34.625n 0 34.975n 0 35.025n {vdd} 35.375n {vdd}
+ 35.425n 0 36.175n 0 36.225n {vdd} 36.575n {vdd}
+ 36.625n 0 38.175n 0 38.225n {vdd} 38.575n {vdd}
+ 38.625n 0 39.375n 0 39.425n {vdd} 40.575n {vdd}
+ 40.625n 0 41.375n 0 41.425n {vdd} 41.775n {vdd}
+ 41.825n 0 42.175n 0 42.225n {vdd} 42.975n {vdd}
+ 43.025n 0 43.375n 0 43.425n {vdd} 43.775n {vdd}
+ 43.825n 0 44.975n 0 45.025n {vdd} 45.375n {vdd}
+ 45.425n 0 46.575n 0 46.625n {vdd} 47.375n {vdd}
+ 47.425n 0 48.175n 0 48.225n {vdd} 48.975n {vdd}
+ 49.025n 0 49.375n 0 49.425n {vdd} 49.775n {vdd}
+ 49.825n 0 50.175n 0 50.225n {vdd} 50.575n {vdd}
+ 50.625n 0 50.975n 0 51.025n {vdd} 51.375n {vdd}
+ 51.425n 0)
rar ar_src ar 100

* N side: the complements, as the complementary mux outputs
vam_n am_n_src 0 pwl(
+ 0n 0 3.775n 0 3.825n {vdd} 6.175n {vdd} 6.225n 0 6.575n 0
+ 6.625n {vdd} 8.575n {vdd} 8.625n 0 9.375n 0 9.425n {vdd} 10.975n {vdd}
+ 11.025n 0 11.375n 0 11.425n {vdd} 11.775n {vdd} 11.825n 0 12.175n 0
+ 12.225n {vdd} 13.375n {vdd} 13.425n 0 14.975n 0 15.025n {vdd} 15.775n {vdd}
+ 15.825n 0 16.175n 0 16.225n {vdd} 17.375n {vdd} 17.425n 0 17.775n 0
+ 17.825n {vdd} 18.175n {vdd} 18.225n 0 18.975n 0 19.025n {vdd} 19.775n {vdd}
+ 19.825n 0 20.975n 0 21.025n {vdd} 21.375n {vdd} 21.425n 0 21.775n 0
+ 21.825n {vdd} 22.175n {vdd} 22.225n 0 22.575n 0 22.625n {vdd} 23.375n {vdd}
+ 23.425n 0 25.375n 0 25.425n {vdd} 25.775n {vdd} 25.825n 0 26.175n 0
+ 26.225n {vdd} 27.775n {vdd} 27.825n 0 28.975n 0 29.025n {vdd} 30.175n {vdd}
+ 30.225n 0 30.575n 0 30.625n {vdd} 31.375n {vdd} 31.425n 0 31.775n 0
+ 31.825n {vdd} 32.575n {vdd} 32.625n 0 33.375n 0 33.425n {vdd} 33.775n {vdd}
+ 33.825n 0 34.575n 0 34.625n {vdd} 34.975n {vdd} 35.025n 0 35.375n 0
+ 35.425n {vdd} 35.775n {vdd} 35.825n 0 36.575n 0 36.625n {vdd} 36.975n {vdd}
+ 37.025n 0 38.575n 0 38.625n {vdd} 38.975n {vdd} 39.025n 0 39.775n 0
+ 39.825n {vdd} 40.975n {vdd} 41.025n 0 41.775n 0 41.825n {vdd} 42.175n {vdd}
+ 42.225n 0 42.575n 0 42.625n {vdd} 43.375n {vdd} 43.425n 0 43.775n 0
+ 43.825n {vdd} 44.175n {vdd} 44.225n 0 45.375n 0 45.425n {vdd} 45.775n {vdd}
+ 45.825n 0 46.975n 0 47.025n {vdd} 47.775n {vdd} 47.825n 0 48.575n 0
+ 48.625n {vdd} 49.375n {vdd} 49.425n 0 49.775n 0 49.825n {vdd} 50.175n {vdd}
+ 50.225n 0 50.575n 0 50.625n {vdd} 50.975n {vdd} 51.025n 0 51.375n 0
+ 51.425n {vdd} 51.775n {vdd} 51.825n 0)
ram_n am_n_src am_n 100
vap_n ap_n_src 0 pwl(
+ 0n {vdd} 4.175n {vdd} 4.225n 0 6.575n 0 6.625n {vdd} 6.975n {vdd}
+ 7.025n 0 8.975n 0 9.025n {vdd} 9.775n {vdd} 9.825n 0 11.375n 0
+ 11.425n {vdd} 11.775n {vdd} 11.825n 0 12.175n 0 12.225n {vdd} 12.575n {vdd}
+ 12.625n 0 13.775n 0 13.825n {vdd} 15.375n {vdd} 15.425n 0 16.175n 0
+ 16.225n {vdd} 16.575n {vdd} 16.625n 0 17.775n 0 17.825n {vdd} 18.175n {vdd}
+ 18.225n 0 18.575n 0 18.625n {vdd} 19.375n {vdd} 19.425n 0 20.175n 0
+ 20.225n {vdd} 21.375n {vdd} 21.425n 0 21.775n 0 21.825n {vdd} 22.175n {vdd}
+ 22.225n 0 22.575n 0 22.625n {vdd} 22.975n {vdd} 23.025n 0 23.775n 0
+ 23.825n {vdd} 25.775n {vdd} 25.825n 0 26.175n 0 26.225n {vdd} 26.575n {vdd}
+ 26.625n 0 28.175n 0 28.225n {vdd} 29.375n {vdd} 29.425n 0 30.575n 0
+ 30.625n {vdd} 30.975n {vdd} 31.025n 0 31.775n 0 31.825n {vdd} 32.175n {vdd}
+ 32.225n 0 32.975n 0 33.025n {vdd} 33.775n {vdd} 33.825n 0 34.175n 0
+ 34.225n {vdd} 34.975n {vdd} 35.025n 0 35.375n 0 35.425n {vdd} 35.775n {vdd}
+ 35.825n 0 36.175n 0 36.225n {vdd} 36.975n {vdd} 37.025n 0 37.375n 0
+ 37.425n {vdd} 38.975n {vdd} 39.025n 0 39.375n 0 39.425n {vdd} 40.175n {vdd}
+ 40.225n 0 41.375n 0 41.425n {vdd} 42.175n {vdd} 42.225n 0 42.575n 0
+ 42.625n {vdd} 42.975n {vdd} 43.025n 0 43.775n 0 43.825n {vdd} 44.175n {vdd}
+ 44.225n 0 44.575n 0 44.625n {vdd} 45.775n {vdd} 45.825n 0 46.175n 0
+ 46.225n {vdd} 47.375n {vdd} 47.425n 0 48.175n 0 48.225n {vdd} 48.975n {vdd}
+ 49.025n 0 49.775n 0 49.825n {vdd} 50.175n {vdd} 50.225n 0 50.575n 0
+ 50.625n {vdd} 50.975n {vdd} 51.025n 0 51.375n 0 51.425n {vdd} 51.775n {vdd}
+ 51.825n 0 52.175n 0 52.225n {vdd})
rap_n ap_n_src ap_n 100

* P side at h_pre = 2, h_post = 8: 18 whole main, 4 whole post, 1 whole pre and 2 half main slices
* Each group is one instance with a multiplier, as in tx_driver, so each gate node sees one
* pre-driver with its own slice.
xmain am ap ar 0 0 gate_main vdd_pre_main 0 predrv m=18
xpost am ap ar vdd 0 gate_post vdd_pre_post 0 predrv m=4
xpre am ap ar 0 vdd gate_pre vdd 0 predrv m=1
xhalf am ap ar 0 0 gate_half vdd_pre_half 0 predrv m=2

* N side, the partner pad's driver
* Its two half slices run as one more whole main slice, which has their conductance at every
* corner, and so does its pre slice. The half slice is the costliest cell here, and each
* merge moved the P side's edge by 0.01 ps or less.
xmain_n am_n ap_n 0 0 0 gate_n_main vdd 0 predrv m=20
xpost_n am_n ap_n 0 vdd 0 gate_n_post vdd 0 predrv m=4

* slices at code 16
vpub pub 0 {vdd}
xslice_main gate_main pad_p pub pub pub pub 0 0 0 0 0 vdd vdd 0 slice m=18
xslice_post gate_post pad_p pub pub pub pub 0 0 0 0 0 vdd vdd 0 slice m=4
xslice_pre gate_pre pad_p pub pub pub pub 0 0 0 0 0 vdd vdd 0 slice m=1
xslice_half gate_half pad_p pub pub pub pub 0 0 0 0 0 vdd vdd 0 slice_half m=2
xslice_n_main gate_n_main pad_n pub pub pub pub 0 0 0 0 0 vdd vdd 0 slice m=20
xslice_n_post gate_n_post pad_n pub pub pub pub 0 0 0 0 0 vdd vdd 0 slice m=4
cw_main gate_main 0 72f
cw_post gate_post 0 16f
cw_pre gate_pre 0 4f
cw_half gate_half 0 8f
cw_n_main gate_n_main 0 80f
cw_n_post gate_n_post 0 16f

* pads and the far end's termination
xpad_p pad_p vdd 0 pad
xpad_n pad_n vdd 0 pad
rterm_p pad_p far_cm 50
rterm_n pad_n far_cm 50
cterm far_cm 0 1p

.control
set num_threads=1
* Sparse spent ten times as long on each time point once the pads were free nodes under the
* multiplied slices. KLU takes the same time points and gives the same figures.
* The operating point goes straight to source stepping, which it reached anyway after both
* kinds of gmin stepping had failed, at 2.7 times the iterations.
* An 8 ps largest step takes 40 % of the time points of 3 ps and lengthens the worst edge by
* 0.2 ps at ss and 0.4 ps at tt, so the row reads it slightly slow.
option klu
option noopiter
option gminsteps=0
save v(vdd) v(am) v(ap) v(ar) v(gate_main) v(gate_post) v(gate_pre) v(gate_half) i(vpre_main) i(vpre_post) i(vpre_half)
tran 8p 53n

* expected bits, with bit 128 (bit 1 of the next period) for the pre gate
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1
let ui = 0.4e-9
let t0 = 1.0e-9
let tstop = t0 + 128*ui
let vh = 0.5*v(vdd)[0]
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]

* supply power of one pre-driver with its slice's gates, whole and half slice
meas tran imain avg i(vpre_main) from=$&t0 to=$&tstop > /dev/null
meas tran ipost avg i(vpre_post) from=$&t0 to=$&tstop > /dev/null
meas tran ihalf avg i(vpre_half) from=$&t0 to=$&tstop > /dev/null
let predrv_power_mw = -(imain/18 + ipost/4)*v(vdd)[0]*1e3/2
let predrv_half_power_mw = -ihalf*v(vdd)[0]*1e3/2
let predrv_lane_power_mw = 2*(23*predrv_power_mw + 2*predrv_half_power_mw)

* gate edges and delays, whole slices, every transition
* The post gate follows ap, which moves one bit after am, and the pre gate follows ar, which
* moves one bit before it.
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
    let tfrom_pre = tfrom - ui
    let ta = -1
    let tap = -1
    let tar = -1
    meas tran ta when v(am)=$&vh cross=1 td=$&tfrom > /dev/null
    meas tran tap when v(ap)=$&vh cross=1 td=$&tfrom_post > /dev/null
    meas tran tar when v(ar)=$&vh cross=1 td=$&tfrom_pre > /dev/null
    let tm = -1
    let tp = -1
    let tm20 = -1
    let tm80 = -1
    let tp20 = -1
    let tp80 = -1
    let tr = -1
    let tr20 = -1
    let tr80 = -1
    meas tran tm when v(gate_main)=$&vh cross=1 td=$&ta > /dev/null
    meas tran tp when v(gate_post)=$&vh cross=1 td=$&tap > /dev/null
    meas tran tm20 when v(gate_main)=$&v20 cross=1 td=$&ta > /dev/null
    meas tran tm80 when v(gate_main)=$&v80 cross=1 td=$&ta > /dev/null
    meas tran tp20 when v(gate_post)=$&v20 cross=1 td=$&tap > /dev/null
    meas tran tp80 when v(gate_post)=$&v80 cross=1 td=$&tap > /dev/null
    meas tran tr when v(gate_pre)=$&vh cross=1 td=$&tar > /dev/null
    meas tran tr20 when v(gate_pre)=$&v20 cross=1 td=$&tar > /dev/null
    meas tran tr80 when v(gate_pre)=$&v80 cross=1 td=$&tar > /dev/null
    if ta < 0 or tap < 0 or tar < 0 or tm < 0 or tp < 0 or tr < 0 or tm20 < 0 or tm80 < 0 or tp20 < 0 or tp80 < 0 or tr20 < 0 or tr80 < 0
      let missing = missing + 1
    else
      if abs(tm80 - tm20) > edge
        let edge = abs(tm80 - tm20)
      end
      if abs(tp80 - tp20) > edge
        let edge = abs(tp80 - tp20)
      end
      if abs(tr80 - tr20) > edge
        let edge = abs(tr80 - tr20)
      end
      let dsum = dsum + tm - ta + tp - tap + tr - tar
      if tm - ta > dmax
        let dmax = tm - ta
      end
      if tp - tap > dmax
        let dmax = tp - tap
      end
      if tr - tar > dmax
        let dmax = tr - tar
      end
    end
  end
  let i = i + 1
end

* function, sampled mid-bit after the mean delay
let dmean = dsum/(3*n)
let errors = 0
let i = 1
while i < 128
  let ts = t0 + i*ui + dmean + 0.5*ui
  let vm = -1
  let vp = -1
  let vr = -1
  let vhalf = -1
  meas tran vm find v(gate_main) at=$&ts > /dev/null
  meas tran vp find v(gate_post) at=$&ts > /dev/null
  meas tran vr find v(gate_pre) at=$&ts > /dev/null
  meas tran vhalf find v(gate_half) at=$&ts > /dev/null
  if vm < -0.5 or vp < -0.5 or vr < -0.5 or vhalf < -0.5
    let errors = errors + 1
  else
    if (vm > vh) eq bits[i] or (vp > vh) ne bits[i-1] or (vr > vh) ne bits[i+1] or (vhalf > vh) eq bits[i]
      let errors = errors + 1
    end
  end
  let i = i + 1
end

let predrv_edge_ps = edge*1e12
let predrv_delay_ps = dmean*1e12
let predrv_delay_max_ps = dmax*1e12
let predrv_bit_errors = errors + missing
let predrv_bits = 4*127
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
