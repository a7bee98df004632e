# ckbuf: three mux loads on every phase

With the pre-cursor tap, each ckq phase clocks three mux4 (pre, main and post), one retimer pin
and one ckmon pin. In tx_lane the phase wire now runs past one more mux, so its estimate is 40 fF
instead of 30 fF. The clock buffer, sized for 60 fF, missed its delay and phase budgets at ss
under that load. We made its NAND and its ckq driver about 1.8 times wider, and every clock row
holds again at tt, ss and ff with 20 ps of delay margin at ss. All figures here are from the
schematic simulation with the extracted mux4 as the load (`build/layout/mux4.gds` as committed,
unchanged through every run).

## Load of one phase

The comments and benches counted 15 fF for a mux4 clock pin, which was the estimate before the
mux was drawn. We measured the drawn pin in a scratch deck: one extracted mux4, its four ckq pins
driven in their phases from 100 Ω sources with 50 ps edges, data static, 90 fF on y and yb. The
pin figure is the charge drawn over one rise and one fall divided by 2·vdd, as the ckmon bench
takes its pin (a plain 6 fF capacitor reads 5.99 fF this way). ngspice, 21 December 2026:

| Pin | tt (fF) | ss (fF) | ff (fF) |
|---|---|---|---|
| ckq_0 | 24.7 | 24.2 | 25.2 |
| ckq_1 | 29.4 | 29.0 | 29.9 |
| ckq_2 | 31.9 | 31.5 | 32.4 |
| ckq_3 | 31.0 | 30.5 | 31.5 |

Every pin has the same gates, so the difference is the drawn wiring, 13.5 to 17.9 fF a pin as
extracted, part of it to the neighbouring clock rows, which switch at other times. A phase in the lane therefore carries 126 fF (ckq_0) to 148 fF (ckq_2):
three mux pins, 6 fF each for the retimer and ckmon pins, and 40 fF of wire.

## Bench changes

| Bench | Before | Now |
|---|---|---|
| ckbuf | one extracted mux4 with m=2, 180 fF on y and yb, 20 fF of wire a phase | m=3, 270 fF on y and yb, 40 fF of wire as in tx_lane |
| ckmon | 36 fF for the retimer and two mux pins, 30 fF of wire | 81 fF for the retimer and three mux pins of 25 fF (ckq_0 as drawn), 40 fF of wire |
| ckdiv | | unchanged |

The ckbuf bench had kept 20 fF of wire since before tx_lane existed, and tx_lane had 30 fF. Both
now carry the same 40 fF. The three muxes are still one instance with a multiplier, so the bench
evaluates as many transistors as before.

## What failed with the old cell

Held-enable run of the ckbuf deck alone (hand copies of the signoff deck with the same measures,
`ngspice -b`, 21 December 2026). The copy with the old loads gave exactly the signoff figures
(143.435 ps and 3.675 ps at ss). Delay and phase error in ps:

| Loads | tt | ss | ff |
|---|---|---|---|
| two muxes, 20 fF (the old bench, signoff sim) | 104.87, 2.405 | 143.44, 3.675 | 80.15, 1.815 |
| three muxes, 20 fF | 115.74, 3.735 | 159.04, 6.071 | 87.70, 2.889 |
| three muxes, 40 fF | 123.05, 3.559 | 170.78, 5.968 | 92.35, 2.461 |

The delay grows with the load the driver sees. The phase error grows because the pins of the
drawn mux are unequal and three of them add up to 21 fF between ckq_0 and ckq_2, which the
driver's output resistance turns into skew.

## Sizing

The NAND's clock and enable devices and the ckq driver were scaled, as eight parallel instances
each. The latches and the ckqb branch are unchanged. In the scan the holding PMOS (xmnap2) grew
with the NAND, and the kept cell leaves it at 0.62 µm, since it only holds ckqn while the clock
is gated. Held-enable run at ss, three muxes, 40 fF of wire (hand copies as above):

| NAND scale | Driver scale | Delay (ps) | Phase error (ps) | Power, five buffers (mW) |
|---|---|---|---|---|
| 1 | 1 | 170.78 | 5.968 | 0.796 |
| 1 | 1.5 | 164.52 | 3.707 | 0.878 |
| 1.25 | 1.5 | 149.89 | 3.528 | 0.891 |
| 1.5 | 1.5 | 140.32 | 3.564 | 0.903 |
| 1.5 | 2 | 140.10 | 2.776 | 0.986 |
| 1.75 | 1.75 | 131.50 | 2.945 | 0.957 |
| 1.8, kept | 1.79, kept | 129.57 | 3.029 | 0.964 |
| 2 | 2 | 125.25 | 2.577 | 1.011 |

The driver alone cannot help much, because the NAND then drives a larger gate. The kept cell
has NAND NMOS of 0.9 µm (from 0.5 µm), clock PMOS of 1.1 µm (from 0.62 µm) and a driver of
1.0 µm and 2.0 µm (from 0.56 µm and 1.12 µm), each eight instances. It leaves 20 ps at ss for a
redrawn mux or a longer wire, and a larger cell bought only 4 ps more for 5 % more power.

The delay follows the load at about 0.3 ps per fF on a phase at ss. With the kept cell, one mux
less (m=2) gave 120.39 ps and 2.124 ps, and 20 fF less wire gave 123.39 ps and 3.084 ps. Each fF
taken off a mux4 clock pin therefore saves about 1 ps of delay at ss, since three pins share a
phase. The phase error fell by 0.9 ps with one mux less, so most of what remains comes from the
unequal pins of the drawn mux.

With mismatch, the same held-enable copy with the kit's mismatch models and seeds 1 to 10 gave
a phase error of 2.69 to 4.57 ps at ss (delay 129.38 to 130.96 ps) and 1.97 to 3.53 ps at tt. The
old cell on the old bench, with the same seeds at ss, gave 3.78 to 6.19 ps, above 5 ps in six
of the ten samples. The row is judged at the nominal corner, and ten samples show the spread,
not a 3-sigma bound.

## Results

`signoff sim signoff/inseries.toml BENCH --corner C -j 1`, 21 December 2026. "Before" is the
committed cell and benches (run from a copy of the committed tree), "after" the new ones. Both
runs after printed the same figures:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ckbuf_delay_ps (row, at most 150) | 104.87 | 95.479 | 143.44 | 129.57 | 80.148 | 73.641 |
| ckbuf_rise_delay_ps | 104.87 | 95.479 | 143.44 | 129.49 | 80.148 | 73.641 |
| ckbuf_fall_delay_ps | 102.97 | 95.359 | 141.55 | 129.57 | 77.239 | 72.168 |
| ckbuf_phase_error_ps (row, at most 5) | 2.405 | 1.999 | 3.675 | 3.029 | 1.815 | 1.356 |
| ckbuf_duty_error_ps | 2.079 | 0.42 | 2.325 | 0.554 | 3.118 | 1.479 |
| ckbuf_always_on_delay_ps | 78.307 | 68.821 | 105.07 | 91.317 | 60.753 | 53.627 |
| ckbuf_power_mw | 0.71189 | 1.0796 | 0.6346 | 0.96375 | 0.79876 | 1.2094 |
| ckbuf_pulses | 161 | 161 | 160 | 160 | 162 | 162 |
| ckbuf_high_min_ps | 795.2 | 796.7 | 795.1 | 796.44 | 793.45 | 795.06 |
| ckbuf_low_min_ps | 801.49 | 799.28 | 801.62 | 799.1 | 802 | 800.3 |
| ckbuf_restart_glitch (row, at most 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| ckmon_period_ns (row, 12.7 to 12.9) | 12.8 | 12.8 | 12.8 | 12.8 | 12.8 | 12.8 |
| ckmon_pin_ff (row, 4.8 to 7.2) | 5.938 | 5.8911 | 5.6674 | 5.6693 | 6.1725 | 6.1728 |
| ckmon_wrong_edges (row, at most 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| ckmon_mon_edges | 12 | 12 | 12 | 12 | 12 | 12 |
| ckmon_ck_rises | 47 | 47 | 47 | 47 | 47 | 47 |
| ckmon_gated_mv | 1.6315 | 1.6288 | 1.2485 | 1.2485 | 1.6556 | 1.6552 |
| ckdiv_clk_to_out_ps (row, at most 250) | 148.68 | 145.6 | 204.3 | 199.24 | 107.53 | 104.74 |
| ckdiv_rise_ps | 127.41 | 124.75 | 178.13 | 173.8 | 96.629 | 94.076 |
| ckdiv_fall_ps | 148.68 | 145.6 | 204.3 | 199.24 | 107.53 | 104.74 |
| ckdiv_period_ns | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 |
| ckdiv_high_ps | 1621.3 | 1620.9 | 1626.2 | 1625.5 | 1610.9 | 1610.7 |
| ckdiv_power_mw | 0.095853 | 0.096628 | 0.08449 | 0.084975 | 0.10948 | 0.10983 |
| ckdiv_reset_delay_ps | 212.9 | 212.99 | 290.01 | 290.02 | 158.26 | 158.28 |
| ckdiv_reset_max_mv | 3.0433 | 2.9189 | 2.2687 | 3.1615 | 3.4889 | 3.4893 |
| ckdiv_pulses | 18 | 17 | 19 | 19 | 17 | 16 |
| ckdiv_width_min_ps | 1059.6 | 1072 | 1040.3 | 1058.4 | 1062.6 | 1070.9 |
| ckdiv_glitch | 0 | 0 | 0 | 0 | 0 | 0 |

Every row holds at every corner. The clock buffers draw half as much again (1.08 mW at tt for
all five), most of it the extra mux pins and wire. The always-on buffer is 7 to 14 ps faster,
so ckdiv's clock-to-out, measured from the buffer's output, moves by its sharper edge only. In
the ckdiv bench each reset release keeps its time against ck0, so one release across a clock
edge now falls on the other side of it and the pulse count drops by one at tt and ff. The
ckmon pin is the cell's own and does not change.

## CPU

CPU seconds (user and system) from `/usr/bin/time` around the command above, one run at a time
on the shared machine, 21 December 2026:

| Bench | tt before | tt after | ss before | ss after | ff before | ff after | Three corners before | after |
|---|---|---|---|---|---|---|---|---|
| ckbuf | 95.4 | 122.8, 76.6 | 110.3 | 101.8, 87.5 | 81.1 | 116.9, 107.9 | 286.8 | 341.5, 272.0 |
| ckmon | 25.9 | 39.2, 27.8 | 30.9 | 29.2, 26.8 | 24.7 | 22.2, 26.8 | 81.5 | 90.6, 81.4 |
| ckdiv | 10.9 | 18.6, 11.2 | 13.4 | 12.0, 14.2 | 12.5 | 13.1, 12.5 | 36.8 | 43.7, 37.9 |

The spread between the two runs after is the machine's, not the deck's. Hand copies of the
signoff decks, with `rusage` after each transient and run with `ngspice -b`, count the Newton
iterations of both transients:

| Bench | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ckbuf | 25,229 | 25,560 | 24,268 | 24,317 | 27,121 | 27,278 |
| ckmon | 16,425 | 16,437 | 14,805 | 15,559 | 16,763 | 17,066 |
| ckdiv | 15,495 | 15,916 | 16,001 | 15,959 | 16,190 | 16,036 |

The third mux is the same instance with a larger multiplier and the cell has as many devices as
before, so the benches cost what they did, within about 5 %.

## Lane and wake decks

tx_lane carries the third mux4 (xmux_pre) on the retimer's dr outputs, giving yr and yrb to the
driver, whose inputs are now ym, ymb, yp, ypb, yr and yrb. The lane's ports are unchanged. The
new estimated wires are 5 fF on each dr net and 15 fF on yr and yrb, as on the other streams,
and 40 fF on each ckq phase.

The main stream now leaves the retimer one phase later, so bit 0 reaches the far end one UI
later. On the behavioural lane (the stand-ins, with a scratch three-input driver in place of
`circuits/driver_netlist.py`, which was being changed at the same time) bit 0 was sampled
3.844 ns after its capture edge against 3.443 ns on the committed tree, 0.401 ns later, with no
error and the same eye height. For the transistor lane that puts bit 0 at about 8.1 ns (ff) to
8.5 ns (ss), so the latency search up to 9.2 ns still has 0.7 ns to spare and the run's end,
which follows from it, stays as it is. The warm-up stays at 15 bits. Its energy window now starts
where a 16-bit warm-up started on the two-tap lane, which gave the 16:8's figure within 0.4 % of
the 15-bit one (`lane-cpu.md`), so it still keeps clear of the UI in which the 16:8 draws most.

The wake bench takes tx_lane as it stands, less the 16:8, so only its tests changed. Neither
bench has run on the transistor lane yet. Both decks were written with a 1 ps stop and read by
ngspice, which found their operating points (scratch copies, 21 December 2026).

## With the redrawn mux4

The mux4 with one merge for both outputs (`mux4-merge-shared.md`) has less gate on each ckq pin
(23.8 to 29.5 fF extracted at tt, against 24.8 to 31.9 fF). In the CI run of commit c1ec728 the
ckbuf bench with three of them gave 94.62, 128.0 and 72.25 ps of delay and 3.165, 4.201 and
1.997 ps of phase error at tt, ss and ff (schematic buffers, extracted mux4 load). The delay
fell by about 1.5 ps at ss, and the phase error at ss rose from 3.03 to 4.20 ps, still under
5 ps. Which edge moved was not studied.
