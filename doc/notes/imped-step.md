# imped: time step of the continuous trim

## Study with an analog clock

The imped bench runs the whole trim as one transient, from the release of rstb to the end of the
verify frame and the code load (2.31 µs, 721 ck312 cycles), with tx_digital on Icarus closing the
loop. We ran it at tt without mismatch with the largest time step (the tmax of `tran`) at 0.1,
0.2, 0.5 and 1 ns. The edges of ck312 and of the logic's outputs set breakpoints at every step.

Every run found the same codes (16 and 16) with the same decisions, and printed the same zpu
(49.97 Ω), zpd (49.98 Ω) and residuals (−0.05 and −0.03 LSB). The table gives each compare's trial
codes and the voltage of each integrating cap against its hold cap, 1 ns before cal_clk rises,
in mV (pull-up, then pull-down). A negative voltage means the replica conducts more than the
target ("above").

| Compare | Trial pu, pd | 0.1 ns | 0.2 ns | 0.5 ns | 1 ns |
|---|---|---|---|---|---|
| 1 | 16, 16 | +4.218, +3.114 | +4.240, +3.136 | +4.240, +3.136 | +4.239, +3.135 |
| 2 | 24, 24 | −55.933, −58.124 | −55.916, −58.108 | −55.931, −58.123 | −55.933, −58.125 |
| 3 | 20, 20 | −25.525, −27.212 | −25.506, −27.192 | −25.524, −27.210 | −25.526, −27.213 |
| 4 | 18, 18 | −10.598, −11.995 | −10.577, −11.974 | −10.595, −11.992 | −10.598, −11.995 |
| 5 | 17, 17 | −3.218, −4.472 | −3.197, −4.450 | −3.210, −4.463 | −3.212, −4.465 |
| 6, verify | 17, 17 | −3.370, −4.619 | −3.348, −4.596 | −3.362, −4.610 | −3.365, −4.614 |
| Time points | | 40650 | 28622 | 23157 | 21358 |
| CPU seconds | | 456 | 351 | 272 | 259 |

No compare moves by more than 0.03 mV from the 0.1 ns run, about a hundredth of the
comparator's offset sigma (2.9 mV), so the bench uses 1 ns. The CPU seconds were taken with
other simulations running on the machine and vary by about a quarter from run to run. The time
points do not.

## Why the step bought so little

Most time points came from ck312. Each 50 ps edge has a breakpoint at both ends, and after every
breakpoint ngspice restarts the step at a tenth of the distance to the next one, then doubles it
at most once a point. A clock cycle therefore took about 29 points whatever the largest step,
and 721 cycles took about 21,000. Each point cost about 10 to 12 ms for tx_cal and the p side of
the driver, so a run took about 200 to 260 CPU seconds.

## Digital clock and the driver at DC

ck312 is now made by a d_osc in the digital domain and gated off after the trim by a d_and. Its
edges are events, not analog breakpoints, and its first rise is placed where the old source
edge crossed vdd / 2. The driver left the transient for a DC deck of its own, with the same
header and so the same corner and seed.

We reran ss sample 1 (with the reset fix of `cal-reset-memory.md`) with the digital clock at
three largest steps and compared it with the analog clock at 1 ns. Every run found the same
decisions and codes (pull-up 24, pull-down 26). The table gives the pull-up compares in mV.

| Compare | Trial pu | Analog clock, 1 ns | Digital, 0.2 ns | Digital, 0.5 ns | Digital, 1 ns |
|---|---|---|---|---|---|
| 1 | 16 | +49.983 | +49.979 | +49.849 | +49.912 |
| 2 | 24 | +1.356 | +1.354 | +1.397 | +1.361 |
| 3 | 28 | −21.086 | −21.095 | −21.204 | −21.213 |
| 4 | 26 | −9.764 | −9.780 | −9.888 | −9.813 |
| 5 | 25 | −4.146 | −4.165 | −4.276 | −4.245 |
| 6, verify | 25 | −4.134 | −4.160 | −4.264 | −4.234 |
| Time points | | 21,100 | 15,916 | 7,755 | 5,118 |
| CPU seconds | | 202 to 215 | 132 | 56 | 60 |

The digital clock at 0.2 ns agrees with the analog clock within 0.03 mV. At 0.5 and 1 ns the
compares move by up to 0.13 mV, about a fiftieth of a code step (6 mV) and a twentieth of the
comparator's offset sigma, downward in every compare but the second. The pull-down compares and
ff sample 5 behave the same way (largest move 0.13 mV). The bench used 1 ns, at about a quarter
of the analog clock's time, and now uses 2 ns with reltol 1.5e-3 (`imped-cpu.md`). The CPU seconds were taken with other simulations on the machine.

The digital clock brings a message from the Icarus shim, "time reversal ... in Icarus Shim
VPI", a few times a run. It comes when ngspice rejects a time point at a clock edge after the
logic has already run up to it. The shim waits for ngspice to catch up, and d_cosim emits the
outputs it got at their own times plus the model's delay, so the compares above land on the same
edges. An input change inside such a step would be dropped with the warning "simulated event is
in the past", which fails the run.

## Solver

With `option klu` the nominal tt run took 21,399 time points against 21,407 with the default
solver, and 294 against 336 CPU seconds, both runs side by side on a loaded machine. Codes,
decisions and impedances were the same, and no compare moved by more than 3 µV, so the bench
uses KLU.

## What failed on the way

The first study fed ck312 from a PULSE source. With the co-simulation in the deck, ngspice lost
the breakpoint at the end of some rising edges: in the first 400 ns at 1 ns, 28 of 125 rising
edges had no time point inside them. The step then jumped the edge, the adc_bridge saw the
crossing up to 75 ps late, and windows that began or ended on such an edge were 65 ps long or
short. That moved the verify compare by 0.9 mV between 1 ns and 0.1 ns, while the other compares
agreed within 0.03 mV. The same PULSE alone in a small deck lost no edge. ck312 is now a PWL
source with every corner listed. It lost no edge, and costs about 7 % more time points than the
PULSE did.
