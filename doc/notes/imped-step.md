# imped: time step of the continuous trim

## Study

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

## Why the step buys so little

Most time points come from ck312. Each 50 ps edge has a breakpoint at both ends, and after every
breakpoint ngspice restarts the step at a tenth of the distance to the next one, then doubles it
at most once a point. A clock cycle therefore takes about 29 points whatever the largest step,
and 721 cycles take about 21,000. Each point costs about 10 to 12 ms for tx_cal and the p side of
the driver, so a run takes about 200 to 260 CPU seconds, above the 150 s aimed at for the 31
imped runs of CI. A clock made inside the digital domain would remove these breakpoints, but the
bench feeds ck312 like every other input, from a source through 100 Ω into an adc_bridge.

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
