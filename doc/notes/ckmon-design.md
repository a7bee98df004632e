# ckmon: gated-clock monitor

## Design

ckmon divides one gated quarter-rate phase by 8, so its output mon toggles on every fourth
rising edge of ck (every 6.4 ns at 625 MHz) while the phase runs, and stands still while ckbuf
holds the phase low. tx_digital synchronises mon to ck312 and counts the monitor as running
while an edge came within the last 8 cycles. A toggle every second ck312 cycle or so is seen
through the two synchroniser flops without a gap, and a stop is seen about 10 cycles after the
last edge.

Three toggle flops form a ripple chain. Each is a static master-slave flop in the style of
ckdiv: the master, transparent while its clock is low, takes the slave's state through an
inverter, a NAND with rstb drives the master's output into the slave, and clocked keepers hold
both latches. The first stage is clocked from the pin. The later ones are clocked by the output
of the stage before through minimum inverters, so only the first stage runs at 625 MHz. mon is
driven by two inverters sized for 30 fF of wire and a synchroniser flop.

The clock pin is the same pair of inverters as each ckq pin of retime: a 1u/2u inverter on the
pin, and a second 1u/2u inverter for the other clock phase. The pin therefore loads its phase
like the retimer does, about 6 fF.

rstb is asynchronous. While it is low, the NAND holds each master's output high and a 1 µm pmos
holds each slave high, so mon is low in either clock phase. A clock-high keeper pulls the master
low meanwhile, so a release in the high phase moves nothing. After the release the first rising
edge of ck takes mon high, and mon then toggles on the 5th, 9th and every fourth edge after.

In tx_lane, ckmon sits on ckq_0 and its mon is a port of the lane. Its rstb is the kit's and2 of
rstb and ck_en, so the cell is held in reset while the gated clock is off and toggles on the
first edge after a restart (`wake-latency.md`). Each of ckq_1 to ckq_3 carries
a second ckmon with rstb tied low. Its pin and its first-stage clock inverters switch exactly as
in the one on ckq_0, so the four gated buffers stay equally loaded. The three held copies cost
about 240 devices in the lane deck.

| Port | Direction | Function |
|---|---|---|
| ck | in | one gated 625 MHz phase (ckq_0 in the lane), about 6 fF |
| rstb | in | asynchronous, low holds mon low |
| mon | out | ck divided by 8, for 30 fF and a synchroniser flop |
| vdd, vss | supply | |

## Results

`benches/ckmon.sp` drives ck0 through 100 Ω with 50 ps edges into a gated ckbuf, whose ckq also
carries 36 fF for the retime and mux4 pins and 30 fF of wire. rstb is released at 5 ns while the
clock is still gated. en rises at 8 ns, falls at 44.7 ns and 73.7 ns and rises again at 55.2 ns
and 82.8 ns, so the divider stops at two different counts (7 and 3 of 8) and the run ends at
104 ns (`clock-benches-cpu.md`). mon drives a kit flop (sg13g2_dfrbpq_1)
on a 312.5 MHz clock and 30 fF. The bench counts the rising edges of ckq before each mon edge:
one before the first, then exactly four before each of the others, and no more than four after
the last. A count that differs is a wrong edge. A second ckmon, on its own 100 Ω source, gives the
pin's charge over one rising and one falling edge, divided by vdd. Schematic figures:

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| mon period (ns) | 12.80 | 12.80 | 12.80 | 12.7 to 12.9 |
| wrong divider edges | 0 | 0 | 0 | 0 |
| mon edges, ckq rises counted | 12, 47 | 12, 47 | 12, 47 | |
| mon swing while gated (mV) | 1.6 | 1.4 | 1.9 | |
| clock-pin charge over vdd (fF) | 5.94 | 5.71 | 6.27 | 4.8 to 7.2 |
| retime ckq_0 pin, same method (fF) | 5.93 | 5.66 | 6.27 | |
| CPU seconds | 180 | 171 | 165 | |

The ckbuf bench at tt, run once more with a ckmon on ckq_0 and a held one on each other phase
added to its deck, gave a phase error of 1.19 ps (1.17 ps without them), a delay of 97.9 ps
(96.2 ps) and no restart glitch. That copy of the deck is a scratch one, and the bench in
`benches/ckbuf.sp` does not carry the monitors.

The retime pin was measured once in a scratch deck that drives retime's ckq_0 and a ckmon from
two identical sources, with the other retime inputs static.

The first ss run, with the largest step at 20 ps, stopped with "timestep too small" at 172.2 ns,
where a falling edge of the bench's ck312 source met a falling edge of ck0 to the picosecond.
With ck312 moved to start at 1.1 ns it stopped again at 175.4 ns, on a falling edge of ck0 alone.
The bench now keeps the step at 10 ps or less, and all three corners run through. The CPU
seconds were taken with other simulations running on the machine.

With the pre-cursor tap each phase clocks three mux4 cells, so the ckmon bench now carries
81 fF of pins and 40 fF of wire on its ckq (`ckbuf-three-muxes.md`). The loads and figures
above are those of the two-mux design.
