* driver_cap: tx_driver pad capacitance at 1.25 GHz and resistance, h = 8, code 16, pads at 0.6 V, pad cells left out

* Make writes this netlist with circuits/driver_netlist.py --h 8.
.include $ROOT/build/driver/tx_driver_h8.sp

xdriver ym ymb yp ypb yr yrb pad_p pad_n pub_0 pub_1 pub_2 pub_3 pub_4 pd_0 pd_1 pd_2 pd_3 pd_4 vdd vss tx_driver

vsupply vdd 0 {vdd}
vground vss 0 0

* mux outputs, static through the source impedance, so every P slice pulls up
vym ym_source 0 {vdd}
rym ym_source ym 100
vypb ypb_source 0 {vdd}
rypb ypb_source ypb 100
vymb ymb_source 0 0
rymb ymb_source ymb 100
vyp yp_source 0 0
ryp yp_source yp 100
vyrb yrb_source 0 {vdd}
ryrb yrb_source yrb 100
vyr yr_source 0 0
ryr yr_source yr 100

* code 16 on both banks
vpub0 pub0_source 0 {vdd}
rpub0 pub0_source pub_0 100
vpub1 pub1_source 0 {vdd}
rpub1 pub1_source pub_1 100
vpub2 pub2_source 0 {vdd}
rpub2 pub2_source pub_2 100
vpub3 pub3_source 0 {vdd}
rpub3 pub3_source pub_3 100
vpub4 pub4_source 0 0
rpub4 pub4_source pub_4 100
vpd0 pd0_source 0 0
rpd0 pd0_source pd_0 100
vpd1 pd1_source 0 0
rpd1 pd1_source pd_1 100
vpd2 pd2_source 0 0
rpd2 pd2_source pd_2 100
vpd3 pd3_source 0 0
rpd3 pd3_source pd_3 100
vpd4 pd4_source 0 {vdd}
rpd4 pd4_source pd_4 100

* pads held at 0.6 V, the AC source on the pad being measured
vpadp pad_p 0 dc {vref} ac 1
vpadn pad_n 0 dc {vref} ac 0

.control
set num_threads=1
let supply = @vsupply[dc]
let padv = @vpadp[dc]

* resistance of each side
op
let driver_pu_ohm = (supply - padv) / i(vpadp)
let driver_pd_ohm = padv / -i(vpadn)
print driver_pu_ohm driver_pd_ohm

* pad_p, pulled up
ac lin 1 1.25g 1.25g
let driver_pad_cap_ff = real(-imag(i(vpadp)) / (2 * pi * frequency) * 1e15)
print driver_pad_cap_ff

* pad_n, pulled down
alter vpadp acmag = 0
alter vpadn acmag = 1
ac lin 1 1.25g 1.25g
let driver_pad_cap_pd_ff = real(-imag(i(vpadn)) / (2 * pi * frequency) * 1e15)
print driver_pad_cap_pd_ff

* pad_p at the ends of the bank, code 31 then code 0
alter vpadp acmag = 1
alter vpadn acmag = 0
alter vpub0 dc = 0
alter vpub1 dc = 0
alter vpub2 dc = 0
alter vpub3 dc = 0
alter vpd0 dc = $&supply
alter vpd1 dc = $&supply
alter vpd2 dc = $&supply
alter vpd3 dc = $&supply
ac lin 1 1.25g 1.25g
let driver_pad_cap_code31_ff = real(-imag(i(vpadp)) / (2 * pi * frequency) * 1e15)
print driver_pad_cap_code31_ff
alter vpub0 dc = $&supply
alter vpub1 dc = $&supply
alter vpub2 dc = $&supply
alter vpub3 dc = $&supply
alter vpub4 dc = $&supply
alter vpd0 dc = 0
alter vpd1 dc = 0
alter vpd2 dc = 0
alter vpd3 dc = 0
alter vpd4 dc = 0
ac lin 1 1.25g 1.25g
let driver_pad_cap_code0_ff = real(-imag(i(vpadp)) / (2 * pi * frequency) * 1e15)
print driver_pad_cap_code0_ff
.endc
.end
