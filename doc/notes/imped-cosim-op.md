# imped: an operating point after the co-simulated trim lost the logic

## What failed

The first continuous imped deck ran the trim as one transient with tx_digital on Icarus through
d_cosim, then altered the driver's code sources and ran `op` for each driver figure, as the
earlier bench did. The `op` printed "This VVP simulation has already run and can not be reused",
the d_cosim instance reported 8/0 inputs and 32/0 outputs, and every logic output read 0 V. cal_en
was therefore low, the replica loops were off, and the replica's residual could not be measured.

## Cause

An `op` after a transient restarts the event-driven simulation from time zero. d_cosim starts
the Icarus image once per ngspice session, and a finished run can't be started again, so the
instance comes up with no ports and its bridges drive their low level.

## Fix

The bench no longer leaves the transient. It stops it with `stop when time > T`, alters sources
and resumes, four times. The ck312 source is a pulse with a fixed number of periods that ends
after the codes are loaded, so the logic stands still and holds its outputs. cal_en and the
twelve replica lines reach tx_cal through a bench source in series with each bridge output,
at 0 V during the trim. After it, each is set to the step that takes the line from the logic's
last level to the level the bench wants, and the driver's own code sources are altered as
before. Each segment runs until the replica conductances move by less than 2e-4 of their value
over its last 40 ns, which the bench checks.

## Run that showed it

A scratch deck in build/work with 30 ns of transient, then two `op` at tt.
