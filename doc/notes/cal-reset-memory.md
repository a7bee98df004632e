# Calibration: a reset that remembered the last decision

## What failed

The first CI run of the continuous trim (imped, 10 samples at each corner) raised cal_fail_pu at
ss in sample 1 and cal_fail_pd at ff in sample 5. Both verifies had re-read a code that the
search had already decided, and read it the other way.

In the ss sample the pull-up's second compare read code 24 at −0.240 mV ("above"), and the
verify read the same code at +1.437 mV ("below"). The search had therefore ended one step low,
at 23, and the driver came out at 52.4 Ω. In the ff sample the pull-down read code 10 at
−2.809 mV and −2.919 mV, on either side of that comparator's offset.

## Cause

A rerun of the ss sample with the currents saved showed the replica and its 1:5 copy within
0.03 % between the two reads of code 24, but the currents steered into the integrating cap 0.14 %
(first window) and 0.19 % (second window) apart. Both ramps had started from different levels.
The reset ties the integrating and hold caps of both loops (53 pF in all) to vzero, which came
from a 2/7 divider behind 300 Ω. Each reset dumps the caps' charge into vzero, and that charge
follows the decision just made, so with a 16 ns time constant the level was still 0.1 to
12.9 mV off at the end of the 16 ns reset, depending on the frame before. At ss the mirrors run
short of headroom near the top of the ramp, so a different start level changes the current.

## Fix

The divider now has nine units in parallel (24 Ω each, 35 Ω at vzero) and a PMOS switch nine
times as wide. It draws about 7 mA while cal_en is high and nothing in mission. The two samples
rerun on the changed cell:

| Sample | Code read twice | Before | After |
|---|---|---|---|
| ss 1, pull-up | 24, then 25 | −0.240 and +1.437 mV | 25 read −4.146 and −4.134 mV |
| ss 1, pull-down | 27 | −6.714 and −6.470 mV | −6.352 and −6.350 mV |
| ff 5, pull-down | 10, then 9 | −2.809 and −2.919 mV | 9 read +6.081 and +6.084 mV |

The ss pull-up now ends at code 24, and neither verify fails. Two reads of a code now give
integrator levels within 0.012 mV, against a step of about 6 mV a code. The comparator's trip
point still moves with its previous decision, so two reads of one code can still disagree when
the replica sits within a fraction of a millivolt of it. The verify frame now flags only codes 0
and 31, where it makes a compare of its own (`cal-verify-repeat.md`).
