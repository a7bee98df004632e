# cal_opamp: calibration op-amp

## Design

cal_opamp is a two-stage Miller op-amp. It holds a calibration replica at its reference by
driving the gate of the replica's pass device. In the pull-down loop the replica runs from node
x to vss, a PMOS pass device feeds x from vdd and the op-amp gets inp = x, inn = vref. In the
pull-up loop the replica runs from vdd to y, an NMOS pass device sinks y to vss and the op-amp
gets inp = y, inn = vdd − vref. The pass device inverts in both loops, so the replica node always
goes to the non-inverting input.

The first stage is an NMOS pair (54 µm / 1.5 µm a side) on a 25 µA tail with a PMOS mirror load.
An NMOS pair is used because the input common mode sits at 0.54 to 0.66 V. In weak inversion its
Vgs is about 0.2 V, so the tail keeps 0.35 V at 0.54 V and 125 °C, where a PMOS pair would leave
its tail under 0.1 V at tt. The second stage is a PMOS common source (64 µm / 0.36 µm) with a
cascoded NMOS sink of about 120 µA. The lv NMOS has an intrinsic gain of only 20 to 55 at
L = 1 to 4 µm, so without the cascode the gain stops near 50 dB at tt.

Compensation is a 4.2 pF cap_cmim in series with a 1.2 kΩ rppd from the first-stage output to
out. The resistor is about twice 1/gm of the driver, which moves the Miller zero into the left
half plane near 75 MHz at tt. The capacitor was 3.5 pF until the loops were judged in tx_cal
itself (`cal-loop-margin.md`). The loop's crossover is the op-amp's gain-bandwidth times the
plant gain gm·R of the pass device and replica (about 4 in the benches), so the capacitor is
sized for the loop, not for unity-gain use.

All NMOS current sources are multiples of one 2.75 µm / 1 µm unit on nbias. ibias (10 µA into
the pin at tt, from the constant-gm bias in cal_integ) flows through a wide weak-inversion device and then the diode on nbias. The wide device
puts ncas about 0.28 V above nbias, which biases the sink's cascode and keeps it saturated down
to out near 0.35 V. Below that the gain falls but out still moves. The pin ibias sits at 0.59 to
0.62 V, so the PMOS source that feeds it keeps more than 0.5 V. The open-loop gain stays above
40 dB from 0.16 V to vdd − 0.15 V at ss.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp | in | non-inverting input, the replica node |
| inn | in | inverting input, vref or vdd − vref |
| out | out | pass device gate, 0.2 to 1 pF |
| ibias | in | 10 µA flowing into the pin |
| en | in | high enables, low powers down |
| vdd, vss | supply | |

## Power-down

With en low the op-amp draws no current. The gates of every NMOS current source (nbias and
ncas) are pulled to vss, the pin ibias is cut from the bias stack so that it draws nothing and
floats up to its source, the first-stage output is pulled to vdd to turn the driver off, and out
is held at vss by an NMOS switch.

out = vss is the safe level for the pull-up loop, whose NMOS pass device and copies are then
off. In the pull-down loop the same level turns the PMOS pass device fully on, so that replica must be
switched off by its own code or enable while the calibration is idle, or its pass gate needs a
pull-up of its own. In the dc bench out sits within 20 µV of vss and 0.8 to 68 nA of leakage
remain.

After en rises the op-amp brings a pull-down loop with about 1.2 pF of gate load back to within
0.1 % of 0.6 V in 137 to 171 ns, well inside the sequencer's 1 µs bias wait.

## Results

This section and its table are the stand-in loops' of the first design. tx_cal's own loops
are in `cal-loop.md` and `cal-loop-bench.md`.

Schematic, `signoff sim` from a private configuration with the three benches below. The pass
devices in the benches are a PMOS 80 µm / 0.3 µm and an NMOS 20 µm / 0.3 µm at 0.5 mA with a
1:10 copy each, and the replica is one rppd of 1200 Ω. Extra capacitance on out steps the gate
load from light to heavy. Measured at tt with the Miller effect of the pass device included, the
gate load is 0.45 and 1.25 pF in the pull-down loop and 0.25 and 1.05 pF in the pull-up loop.
The pull-down pass device alone is 0.4 pF, so the light end there is above 0.2 pF.

| Figure | tt | ss | ff |
|---|---|---|---|
| opamp_gain_db, open-loop DC gain in the loop (dB) | 64.3 | 61.4 | 66.3 |
| opamp_pm_pd_deg, worse of the two loads (°) | 72.6 | 77.6 | 60.5 |
| opamp_pm_pu_deg (°) | 79.5 | 82.8 | 67.2 |
| loop crossover, pull-down, light / heavy (MHz) | 72 / 68 | 38 / 37 | 128 / 112 |
| loop crossover, pull-up, light / heavy (MHz) | 63 / 61 | 30 / 30 | 127 / 113 |
| opamp_settle_pd_ns (ns) | 8.9 | 13.7 | 6.6 |
| opamp_settle_pu_ns (ns) | 9.8 | 17.3 | 6.3 |
| opamp_offset_pd_mv, systematic (mV) | −0.20 | −0.71 | −0.01 |
| opamp_offset_pu_mv, systematic (mV) | −0.24 | −0.50 | −0.19 |
| opamp_supply_ua (µA) | 144 | 142 | 148 |
| opamp_out_low_v, gain above 40 dB (V) | 0.10 | 0.16 | 0.08 |
| opamp_out_high_v, gain above 40 dB (V) | 1.08 | 0.99 | 1.16 |
| opamp_off_supply_na (nA) | 3.8 | 68 | 0.8 |
| opamp_wake_ns (ns) | 154 | 171 | 137 |

Settled means that the replica node and the mirrored copy current both stay within 0.1 % of
their final values after the replica conductance steps by 2 % (1.8 % in the copy current), in
either direction. That is the
accuracy the integrating calibration sees.

Offset with mismatch, 10 samples at tt (`--samples 10`). Each sample holds one op-amp in each
loop, so there are 20 independent op-amps.

| Loop | samples | mean (mV) | sigma (mV) | 3 sigma (mV) |
|---|---|---|---|---|
| pull-down | 10 | −0.13 | 0.57 | 1.70 |
| pull-up | 10 | −0.10 | 0.95 | 2.86 |
| both | 20 | −0.12 | 0.76 | 2.29 |

The sizing estimate is 0.61 mV sigma from the input pair and 0.52 mV from the mirror, 0.80 mV
together. Over the 10 samples the gain moved by ±0.1 dB and the phase margin by ±0.5°.

## Not met

Settling at ss is 13.7 ns in the pull-down loop and 17.3 ns in the pull-up loop, against 10 ns.
It meets at tt (9.8 ns, close to the limit) and ff (6.6 ns), and the phase margin is at least
60° everywhere. With a fixed bias current the loop crossover moves by a factor of 3 to 4 from ss
to ff, and the phase margin at ff with the heavy load sets the upper end. The attempts are in
`cal_opamp-settling-spread.md`.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| cal_opamp_unity | two unity-gain followers, at vref and at vdd − vref, each loaded with its pass gates | opamp_offset_mv, opamp_offset_pd_mv, opamp_offset_pu_mv |
| cal_loop | the three loops of tx_cal (`cal-loop-bench.md`) | gain, margin and settling rows |
| cal_opamp_dc | open-loop DC sweep with a pass gate as load, a powered-down op-amp, a pull-down loop woken at 100 ns | opamp_out_low_v, opamp_out_high_v, opamp_off_supply_na, opamp_off_out_v, opamp_off_ibias_v, opamp_wake_ns |

The bias current comes from the corner's iref through a 10:1 PMOS mirror, and every reference
and logic input goes through 100 Ω. Each op-amp has its own supply source so that its current
is measured alone.

## In tx_cal

A scratch check put cal_opamp in loops built like the pass devices of `cal_integ` at the time
of writing (cascoded, L = 1 to 2 µm, gate loads near 1.1 pF in the pull-down and 0.85 pF in the
pull-up), with ideal cascode bias. The pull-down and pull-up loops cross over at 23 to 100 MHz
with 56 to 78° of margin, the lowest at ff, because those gates are heavier than 1 pF. The
level-shift loop, which holds vref across 6 kΩ, had 44° at tt, 57° at ss and 30° at ff. About
0.25 pF of op-amp input capacitance on 6 kΩ makes a pole near 100 MHz there. That loop needs less
plant gain, for example source degeneration of its pass device, or its own compensation.
