# ckbuf: gated quarter-rate clock buffer

## Design

ckq follows ck through a NAND and one inverter. ckqb is the NAND output buffered by two small
inverters, so it adds about 1 fF to the ckq path. The NAND's other input
is the latched enable, enl. The lane has four gated copies on ck0 to ck270 and an always-on
copy on ck0, with en tied to vdd, that feeds ckdiv.

The enable passes two latches. The first is transparent while ck is high and holds en over
the low phase. The second, the gate latch, is transparent while ck is low. enl can therefore
change only just after a falling edge of ck, while the NAND is held off by ck, and it has the
whole low phase to settle. A stop ends after a whole high phase and a restart begins on a whole
high phase. An en edge that meets the falling edge of ck can leave the first latch undecided,
but it has 800 ps to resolve before the gate latch closes.

The NAND's clock devices and the ckq driver are eight parallel instances each, so the kit's
per-instance dL draws average out (see `ckbuf-phase-mismatch.md`).

| Port | Direction | Function |
|---|---|---|
| ck | in | 625 MHz clock, about 15 fF |
| en | in | asynchronous enable, high runs ckq |
| ckq | out | ck delayed, low while gated, sized for 60 fF |
| ckqb | out | complement of ckq, high while gated, for light loads |
| vdd, vss | supply | |

## Results

`benches/ckbuf.sp` drives the four gated buffers and the always-on one from 100 Ω sources with
50 ps edges. Each ckq carries both mux4 cells, 6 fF for the retime pin and 20 fF of wire. The
always-on buffer drives ckdiv, which drives twenty kit flops and 36 fF. en is high from 3 ns to
16 ns for the delay and power figures. A separate transient pulses en 32 times, each pulse one
clock period high and one low: 20 pulses whose edges step by 23 ps against the clocks, so the
four phases together cover a whole period, then 12 whose edges step by 2 ps across the falling
edge of ck0 (`clock-benches-cpu.md`). Every ckq pulse after 2.5 ns is measured at half swing,
and the crossings of 10 %, 50 % and 90 % are counted. A glitch is any pulse or gap narrower than
600 ps, or a count that differs between the three levels. Schematic figures:

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| delay, worst edge (ps) | 95.7 | 130.5 | 73.3 | 150 at ss |
| phase error between the four, nominal (ps) | 1.2 | 1.3 | 1.0 | 5 |
| rise against fall delay (ps) | 2.3 | 3.9 | 3.2 | |
| always-on buffer delay into ckdiv (ps) | 77.7 | 105.4 | 60.2 | |
| narrowest ckq pulse and gap (ps) | 798, 802 | 796, 803 | 797, 803 | |
| restart glitch (0 or 1) | 0 | 0 | 0 | 0 |
| supply power, all five (mW) | 0.63 | 0.56 | 0.70 | 1.5 at tt |

The nominal phase error comes from the bench: ck0 also feeds the always-on buffer, so its edge
at the pin is slower than the other three. With mismatch, a scratch copy of the bench that keeps
only the delay figures gave a phase error of 1.2 to 3.3 ps at tt and 1.4 to 4.2 ps at ss, over
10 samples each (`--samples 10`). Ten samples show the spread, not a 3-sigma bound.

The glitch check was tried on a scratch copy of the cell with en wired straight into the NAND.
It reported a 45 ps pulse and `ckbuf_restart_glitch = 1` at tt.

With the pre-cursor tap each phase clocks three mux4 cells, and the buffer was resized for
that load (`ckbuf-three-muxes.md`). The sizes, loads and figures above are those of the two-mux
design.
