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
wire.

The logic's timing is that of the routed tx_digital at each corner's library, with no derate,
as `make flow logic-delays` prints it. Each output to the lane reaches the lane's port its own
routed rise or fall delay after the ck312 edge that launches it at the block's port, and the
logic's clock is ck312 delayed to the point where the synchroniser's first flop takes mon: the
tree's latency at that flop less the input buffer and the flop's setup time. The outputs leave
d_cosim 100 ps after that clock (more than the largest step, so d_cosim never has to cut back a
step that ngspice took) and then pass an XSPICE d_buffer with the rest of their delay.

| Delay (ns) | ss | tt | ff |
|---|---|---|---|
| ck_en, from the fall of ck312, rise and fall | 1.217, 1.224 | 0.757, 0.763 | 0.500, 0.501 |
| park, rise and fall | 1.138, 1.139 | 0.710, 0.712 | 0.471, 0.471 |
| d8 (latest bit) and wclk, rise and fall | 1.081, 1.077 | 0.677, 0.676 | 0.446, 0.448 |
| mon taken at the port, after the ck312 rise | 0.365 | 0.240 | 0.159 |

The delays come from `make flow` and `make logic-delays` on 22 December 2026, on the
sequencer with ck_en from a falling-edge flop. The routing after the change to the calibration
flags (`cal-verify-repeat.md`) moves them by up to 17 ps (park's rise at ss 1.155 ns, mon taken
at 0.380 ns). The bench keeps the constants above, for the reason given at the end of this
note. The tree has four buffer levels (0.50 to 0.72 ns at
the slow library), and each output passes its flop, an inverter and an output buffer.

| Net | From | To |
|---|---|---|
| ck0 to ck270, rstb | bench sources, 100 Ω, 50 ps edges | lane |
| ck312 | ckdiv | logic (adc bridge, then the delay to the synchroniser's sampling point), retime |
| mon | ckmon | logic (adc bridge) |
| ck_en, park, wclk, d8[7:0] | logic (each at its routed delay, dac bridge, 50 ps edges) | lane, through 100 Ω |
| pub[4:0], pd[4:0] | static sources at the model's codes, 100 Ω | driver |

## Sequence

The wrapper resets tx_digital and runs it on a 250 GHz clock of its own through reset, bias,
the six calibration frames (the comparators read valid in every frame) and FFE load into
mission, in about 3 ns of simulated time. The lane's clocks start at 0.8 ns and ckdiv and ckmon
leave reset at 5.2 ns. At 5.9 ns, inside the high phase of the first ck0 rise after ckmon's
reset, the wrapper writes CTRL.idle. The sequencer drops ck_en, which reaches the lane at 6.8 ns
at ss, after the next ck0 fall, so the gated phases stop after two rises. The first toggles mon,
and ckmon goes back into reset as ck_en falls, so the second toggles nothing. The sequencer
reaches idle at once, with ck_en low and park high, because its monitor has not yet seen that
edge. The fast clock runs on, so the monitor takes the edge and is quiet again well before the
first fall of ck312 after idle (8.0 ns at ss), where the logic switches to ck312 for good. The bench checks that the logic took every ck312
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
switch (12.3 ns). From there the logic follows the Modes table: ck_en rises on the next fall of
ck312, the gated clocks restart, the synchronised monitor edge sets the monitor running, and
park is released two ck312 cycles later.

Two sampling points decide how many whole cycles this takes. ckbuf's resync latch takes ck_en
at a fall of its phase, and the first gated ckq_0 rise follows the first ck0 fall after ck_en
arrives. ck312 toggles on every ck0 rise, so that first gated rise either makes a ck312 rise or a
ck312 fall. mon follows it by about 0.85 ns at ss (the gated buffer and ckmon's ripple), against
0.28 ns from a ck0 rise to the ck312 rise that it makes, so a restart on a rise that makes a ck312
rise puts mon just after the synchroniser's sampling point, and the synchroniser takes it a
whole cycle later. The bench prints how far ck_en lands from the ck0 falls on either side and
how far mon lands from the sampling points on either side.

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

From `signoff sim signoff/inseries.toml wake --corner C -j 1 --out build/wake/fix_C` on
22 December 2026: the schematic lane with the extracted mux4, ckmon held in reset while ck_en
is low (`wake-latency.md`), ck_en from a falling-edge flop and the routed logic delays above
(`wake-routed-delay.md`), largest step 40 ps.

| Corner | wake_ns | wake_clock_ns | wake_monitor_ns | wake_park_ns | Codes (PU, PD) |
|---|---|---|---|---|---|
| ss | 18.45 | 4.654 | 4.947 | 8.849 | 25, 25 |
| tt | 17.874 | 4.698 | 4.904 | 8.272 | 16, 16 |
| ff | 17.347 | 3.123 | 6.479 | 7.746 | 9, 10 |

| Corner | ck_en after a ck0 fall, before the next (ns) | mon after a sampling point, before the next (ns) |
|---|---|---|
| ss | 0.755, 0.845 | 1.940, 1.261 |
| tt | 0.212, 1.388 | 1.857, 1.345 |
| ff | 1.494, 0.106 | 0.199, 3.001 |

Sign-off runs the bench at ss alone, where the specification's row binds. The tt and ff rows
take about 600 CPU s each, so `make wake-corners` makes them outside CI.

The specification's row (20 ns at ss) is met with 1.55 ns to spare, and at ss both sampling
points have more than 0.75 ns of margin. Whole ck312 cycles make up most of the time: half a
cycle for the sequencer to raise ck_en, two for the gated restart and the synchroniser's first
flop, one for its second flop, and two settle cycles before park falls. The first bit at the
pads whose centre comes after the release is still parked or a few percent short, so the
settled bit is the second to fourth after park.

At ff the logic is faster, so ck_en reaches ckbuf 0.11 ns before a ck0 fall and mon lands
0.2 ns after a sampling point. Either outcome gives the same time there: had ck_en missed that
fall, the first gated rise would have come 1.6 ns later and made no ck312 rise, and mon would
have landed 1.4 ns before the same sampling point that takes it now. At tt ck_en lands 0.21 ns
after a fall, with the same property.

Before ckmon was held in reset, the bench (with the bare clock-to-output of one flop as the
logic's delay) gave 24.02 ns at ss, 23.85 at tt and 23.33 at ff (monitor 11.3 ns at each), with
the divider left right after a toggle so that its next edge needed four ckq rises. A real idle
entry reaches that state, because ck_en falls just after a ck312 edge and the gated clock then
stops after a ck0 rise that also makes a ck312 edge.

## Step and CPU

The largest step is 40 ps. At tt, with codes 16 and 16 and the schematic mux4, a 20 ps and a
40 ps run gave the same four figures to the printed digit (23.832, 4.693, 11.308 and 7.832 ns)
and took 608 and 580 s of ngspice CPU. The clock and data edges set most steps, and about a
quarter of the time points are rejected, so a larger step saves little.

The run ends one pattern period after the 30 ns window, at 49.45 ns, so that a wake of up to
23.6 ns still leaves a whole settled pattern period to check and reads as a figure. Leaving the
16:8 to the logic takes a third of the MOSFETs out of the transient. The first version of the
bench, with the transistor 16:8 and a 10 ps co-simulation delay that made d_cosim cut back steps
ngspice had taken, needed 1092 s for 58 ns at tt. With `chgtol=3e-14` a run at ss took 284 s
in the CI run of c1ec728 (`lane-cpu.md`, `bench-cpu.md`). Run side by side on a loaded machine on
22 December 2026, the bench before the routed delays took 374.6 s for 47.4 ns and the bench as
it is 400.2 s for 49.4 ns, 7 % more, most of it the longer window. The model bench that finds the
codes adds 50 to 90 s.

d_cosim lost an output change of the logic when a delayed input event reached it between that
change and its report: with ck312 delayed by an XSPICE d_buffer in the deck, the logic's move
from IDLE_ENTRY to IDLE at ff (4 ps after the previous change, on the fast clock) never reached
its output, and the bench read IDLE_ENTRY at the command. The wrapper therefore delays ck312
itself (`CLOCK_DELAY`), and only the outputs pass d_buffers.

d_cosim can still lose output changes that the logic makes on the fast clock. With the delays
of the later routing (up to 17 ps from the table above), the ss run lost the state's bit 1 and
park at the logic's move from MISSION to IDLE_ENTRY, kept bit 0 of the move to IDLE a few ps
later, and stopped with "no park release after the wake command"; at tt and ff the same
constants ran through (17.874 and 16.947 ns). With the constants in the table, the same logic
gives 18.45 ns at ss as before (`signoff sim signoff/inseries.toml wake --corner ss`, 22 December
2026, `build/i25/wake_old`). Here the lost change stopped the bench with an error; before the
command the bench also checks the state, running and time-out that the logic reports. The
constants therefore stay until the idle entry is moved off the fast clock, and each new set
of routed delays must be run at the three corners before it is taken.
