# Wake bench

`benches/wake.py` takes the transistor lane from idle to data at the pads with the real
tx_digital co-simulated in Icarus, and measures the time from the wake command to the moment
the differential pad voltage stays within 5 % of its final level for every later bit. It is
the bench of the specification's wake row (20 ns or less at the slow corner) and prints the
figure at every corner, with the time that the clock restart, the monitor and park each add.

## What is simulated

The lane is `circuits/tx_lane.sp` as it stands, less its 16:8. The bench reads the file at run
time and writes `tx_lane_wake.sp` into its run folder: the ser16to8 instance is dropped, the
word ports go, and ck312 and d8[7:0] become ports. Every other instance and wire load is the
lane's: five ckbuf (four gated, one always on), ckmon on ckq_0 with its three held copies and
the and2 gate that holds it in reset while ck_en is low,
ckdiv, retime, both mux4, the driver at h = 8 from `circuits/driver_netlist.py`, and both pads.
The pads drive two 50 Ω to a 1 pF common-mode capacitor, as at the lane's far end, with no
channel. The four 625 MHz phases and rstb come from `stimulus.py` through 100 Ω with 50 ps
edges. The codes are held at the ones that tx_digital finds on the model at the same corner
(`lane.model_codes`).

tx_digital runs in Icarus through d_cosim inside the wrapper `benches/wake_cosim.sv`. Its
ck312 is the divider's output, so the monitor's synchroniser, the settle count and the park
register act on the lane's own clock edges. Its ck_en, park, wclk and d8 reach the lane through
dac bridges and 100 Ω. Its own 16:8 (the RTL that the lane's standard-cell 16:8 is synthesized
from) feeds the retimer through d8's output flops, which keeps its 642 MOSFETs out of the transient. tx_lane_wake drops the 16:8's supply port with the cell, and the deck ties every other
supply port of tx_lane to the one lane supply. A 66 fF capacitor on
ck312 stands for the 16:8's 17 flop clock pins (2.9 fF each in the kit's Liberty) and its clock
wire. The logic's outputs change a flop's clock-to-output after each edge: the kit's
sg13g2_dfrbpq_1 into 23 fF, 260 ps at tt, 390 ps at ss (from the 1.08 V library) and 180 ps at
ff. This delay also exceeds the largest time step, which d_cosim needs so that it never has to
cut back a step that ngspice has already taken.

| Net | From | To |
|---|---|---|
| ck0 to ck270, rstb | bench sources, 100 Ω, 50 ps edges | lane |
| ck312 | ckdiv | logic (adc bridge), retime |
| mon | ckmon | logic (adc bridge) |
| ck_en, park, wclk, d8[7:0] | logic (dac bridge, 50 ps edges) | lane, through 100 Ω |
| pub[4:0], pd[4:0] | static sources at the model's codes, 100 Ω | driver |

## Sequence

The wrapper resets tx_digital and runs it on a 250 GHz clock of its own through reset, bias,
the six calibration frames (the comparators read valid in every frame) and FFE load into
mission, in about 3 ns of simulated time. The lane's clocks start at 0.8 ns and ckdiv and ckmon
leave reset at 5.2 ns. At 5.9 ns, inside the high phase of the first ck0 rise after ckmon's
reset, the wrapper writes CTRL.idle. The sequencer drops ck_en, so the gated phases stop after
that one rise, which toggles mon, and ckmon goes back into reset as ck_en falls. The sequencer
reaches idle at once, with ck_en low and park high, because its monitor has not yet seen that
edge. The fast clock runs on, so the monitor
takes the edge and is quiet again well before the first fall of ck312 after idle (7.4 to 7.5 ns),
where the logic switches to ck312 for good. The bench checks that the logic took every ck312
rise after the switch, that it shows idle, a quiet monitor and no time-out just before the
command, and mission with no time-out at the end.

Because ckmon is held in reset through idle, its divider starts from the same state at every
wake and toggles mon on the first ckq rise, whatever it held when the clocks stopped.

The wrapper makes both CTRL writes itself, at times the bench sets when it compiles the image.
A first version took the request from a bench source through an adc bridge, and in the lane's
transient the logic never saw that line rise, although the same deck without the lane passed
it. The clock and mon bridges are watched instead: the bench counts the ck312 rises that the
logic took after the switch, which must equal those that the divider made.

The wake command is the write that clears CTRL.idle, taken on the second ck312 rise after the
switch (12.2 ns). From there the logic follows the Modes table: ck_en rises on the next edge,
the gated clocks restart, the synchronised monitor edge sets the monitor running, and park is
released two ck312 cycles later.

## Data and final level

tx_digital sends one 16-bit window of PRBS7 (bits 24 to 39 from the all-ones state,
1111001000101100, runs of one to four bits of either level) in every word, so the pads carry a
pattern of 16 bits repeated. The final level of a bit is the differential pad voltage of the
same pattern bit in the last pattern period of the run, which starts 28 ns after the command.
Each bit is sampled at its centre: the phase of the zero crossings in that last period, folded
into one UI, plus half a UI. A bit is settled when it lies within 5 % of the magnitude of its own
final level. The settled moment is the centre of the first bit after the last unsettled one,
and every bit from there to the reference must be settled for at least one whole pattern
period, or the bench fails. The figures therefore do not move with the length of the run once
it settles, and their resolution is one UI (0.4 ns).

## Figures

| Figure | From | To |
|---|---|---|
| wake_ns | the ck312 rise that takes the wake command | the settled bit's centre |
| wake_clock_ns | the command | the first ckq_0 rise |
| wake_monitor_ns | the first ckq_0 rise | the ck312 rise on which the logic's monitor runs (its output, moved back to that edge) |
| wake_park_ns | the monitor running | the settled bit's centre: the settle count, the park register, the muxes and the driver |

The three parts add up to wake_ns. The measurement is `wake.measure_wake` and its helpers,
tested in `tests/test_wake.py` with synthetic waveforms of known answer.

## Results

From `signoff sim signoff/inseries.toml wake --corner C -j 1 --out build/wake/C` on
20 December 2026: the schematic lane with the extracted mux4, ckmon held in reset while ck_en
is low, the monitor running in the cycle of its synchronised edge (`wake-latency.md`), largest
step 40 ps.

| Corner | wake_ns | wake_clock_ns | wake_monitor_ns | wake_park_ns | Codes (PU, PD) |
|---|---|---|---|---|---|
| ss | 17.621 | 4.654 | 4.947 | 8.021 | 25, 25 |
| tt | 17.453 | 4.696 | 4.904 | 7.852 | 16, 16 |
| ff | 16.932 | 4.722 | 4.879 | 7.332 | 9, 10 |

Sign-off runs the bench at ss alone, where the specification's row binds. The tt and ff rows above take about 800 CPU s each, so `make wake-corners` makes them outside CI.

The specification's row (20 ns at ss) is met with 2.4 ns to spare. Whole ck312 cycles still
make up most of the time: one for the sequencer to raise ck_en, two for the synchroniser, and
two settle cycles before park falls. The mon edge now comes on the first ckq rise after the
restart and lands about 0.9 ns before a ck312 rise, so the synchroniser takes it on that edge.
The first bit at the pads whose centre comes after the release is still parked or a few percent
short, so the settled bit is the second or third after park.

Before ckmon was held in reset, the same bench gave 24.02 ns at ss, 23.85 at tt and 23.33 at ff
(monitor 11.3 ns at each), with the divider left right after a toggle so that its next edge
needed four ckq rises. A real idle entry reaches that state, because ck_en falls just after a
ck312 edge and the gated clock then stops after a ck0 rise that also makes a ck312 edge.

## Step and CPU

The largest step is 40 ps. At tt, with codes 16 and 16 and the schematic mux4, a 20 ps and a
40 ps run gave the same four figures to the printed digit (23.832, 4.693, 11.308 and 7.832 ns)
and took 608 and 580 s of ngspice CPU. The clock and data edges set most steps, and about a
quarter of the time points are rejected, so a larger step saves little.

A run simulated 55.4 ns and cost 470 to 760 CPU seconds of ngspice, plus 70 to 90 s for the
model bench that finds the codes (`doc/notes/bench-cpu.md`), two to three times the 5 minutes
aimed for. Leaving the 16:8 to the logic took a third of the MOSFETs out of the transient. The first version
of the bench, with the transistor 16:8 and a 10 ps co-simulation delay that made d_cosim cut back
steps ngspice had taken, needed 1092 s for 58 ns at tt. The run ends one pattern period after the
28 ns window, at 47.45 ns, so that a wake of up to 21.6 ns, beyond the row's 20 ns, still leaves a
whole settled pattern period to check. With `chgtol=3e-14` a run at ss took 240 to 260 CPU s here
and 284 s in CI (`lane-cpu.md`, `bench-cpu.md`).
