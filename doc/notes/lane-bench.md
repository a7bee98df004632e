# Lane bench

`benches/lane.py` runs the whole lane in ngspice: PRBS7 words and the four clock phases go in,
the driver sends the bits through the pads and the channel, and the far-end differential
voltage is sliced at 0 V and compared with the bits sent. It prints the bit count, the eye and
the energy per bit, and exits non-zero when ngspice fails or a measurement can't be made.

## Deck

| Part | Source |
|---|---|
| models, temperature, vdd, vref, iref | `$SIGNOFF_HEADER` |
| leaf cells | `$SIGNOFF_NETLIST` (or `--cells`) |
| ser16to8 | the cell netlist, else `build/rtl/ser16to8.sp` with the kit cells it uses |
| tx_lane | `circuits/tx_lane.sp` |
| tx_driver at h = 8 | written by `circuits/driver_netlist.py` into the run folder |
| channel | `build/channel/channel.sp` (or `--channel`) |
| far end | a pad cell on each line from its own supply, 50 Ω from each line to a 1 pF common-mode capacitor |

The lane has its own supply, `vlane`, which feeds every cell of tx_lane including the clock
buffers and the near-end pads. tx_lane has a supply port for each group of blocks (clock
buffers, ckdiv, ckmon, 16:8, retime, mux4, driver with the pads), and each port is fed from
`vlane` through its own 0 V sense source, behind a 1 mΩ resistor (`energy-split.md`). The
bench sources and the far-end pad supply are separate, so the energy figure holds the lane
alone. Every bench input goes through 100 Ω with 50 ps edges.
ck_en, park and the ten code bits are static sources behind 100 Ω as well.

The codes are the ones that tx_digital finds on the real-number model at the same corner. The
bench first runs the model bench (`run` of `benches/model.py`) in the subfolder `model/` of its
run folder, on the same header and cells, and then runs the transistor deck with the codes that
the logic's search ended at. `--codes PU PD` sets them instead and skips the model. The bench
prints code_pu, code_pd and h with its figures. A model bench that fails fails the lane bench,
since there are no codes without it.

## Timing

ck0 first rises at 0.8 ns and each later phase one UI (400 ps) after the one before. rstb
rises at 5.2 ns, in the middle of a low phase of ck0, so ckdiv starts cleanly on the next rise
of ck0 and ck312 first rises one buffer and one divider delay later, near 5.7 ns. The 16:8
takes a word on each ck312 edge at which wclk falls (the second, fourth, and so on). The bench
therefore changes the words on the other ck312 edges, where wclk rises, so each word is steady
for a whole ck312 period either side of its capture edge.

The words are written before the run from an estimate of the ck312 delay (250 ps), and the
run itself checks the placement. The bench finds each capture edge in the simulated ck312 and
wclk and fails when a word change comes within 1 ns of one. The margin is printed in a note
(3.05 ns with the stand-ins, 3.1 ns or more with the transistor clock cells at tt, ss and ff).

The run is long enough for the latency (up to 9.2 ns from the capture of bit 0 to the far end),
15 bits of warm-up, and the 127 bits that are compared (one PRBS7 period), 75.45 ns or about 189
bits in all (`lane-cpu.md`).

## Run time

The transient's largest step is now 30 ps with `chgtol=1e-13` (`lane-cpu.md`). Before that it
was 20 ps, and a whole transistor lane at tt (215 bits simulated) took
481 s of CPU with it, 665 s with 10 ps and 1007 s with 5 ps, and the three gave the same
figures within 0.3 mV, 0.001 UI and 0.011 pJ/bit. A run with any stand-in is held to 5 ps,
because the XSPICE bridges add up to a time step of jitter. The model bench before the lane,
which replaced the replica trim, took 60 to 99 s of CPU a corner when run on its own (block
decks, the link extraction and the Icarus run).

## Model comparison

The model bench also runs PRBS7 at h = 8 (FFE's reset value) through the link model and
measures its far-end eye with the same `compare_bits` over 10 000 bits or more
(`model-link.md`). The lane bench prints the model's eye height and its error against the
lane's own at h = 8:

  model_eye_error_pct = 100 · |model eye height − lane eye height| / lane eye height

| Figure | Meaning |
|---|---|
| model_eye_height_mv | the model's PRBS7 eye height, mVppd |
| model_eye_error_pct | the error above, %; the specification's model_eye row holds it to 20 at tt, and model_eye_corners prints it at every corner |

With `--codes` or at an h other than 8 neither is printed, and with a closed lane eye the error
is not, so the rows then fail as not measured.

`signoff sim signoff/inseries.toml lane --corner tt` took its codes (16 and 16) from the model
and gave 0 errors in 144 bits, 385.1 mVppd, 0.879 UI, 7.41 pJ/bit, model_eye_height_mv = 393.8
and model_eye_error_pct = 2.26. It took 732 s of CPU, 65 s of it in the model bench and 663 s
in the lane's transient. Against the last lane figures at ss and ff the model is 6.2 % and
1.0 % high (372.3 and 415.7 mVppd against 350.6 and 411.6), at the same codes as the replica
trim gave. Those two corners were not run through the lane bench.

## Measurement

`benches/measure.py` does the comparison. The far-end differential waveform is sampled once a
UI, and the time of bit 0 is searched in steps of UI/200 over the latency range. At each step
the samples are correlated with the bits sent (as ±1), normalised by the sum of the samples'
magnitudes. The best step must reach 0.5, or the bench reports a failure to align. The range
is shorter than the 127-bit period, so the answer is unique.

From there the phase is scanned a UI either way. Where the eye is open at 0 V, the bits are
sampled in the middle between its two 0 V crossings, and the eye width is the distance between
them. The eye height is the lowest one less the highest zero at that phase, differential. A
closed eye is sampled at the phase with the fewest errors and then the largest inner height,
and its width is 0. Bit errors are counted at the chosen phase against a 0 V threshold.

The energy per bit is the integral of vdd times the current of `vlane` over the far-end window
of the compared bits (127 UI), divided by 127. The same integral of each sense source gives the group's share, and the
bench fails if the shares miss the total by more than 0.01 %. The window sits about a
channel delay after the lane sent those bits, which does not matter in a steady PRBS run.

The far-end waveform, the sampling time and the bits sent are saved in `far_end.npz` in the run
folder. `benches/plot_eye.py far_end.npz eye.png` draws the eye of the compared bits.

## Stand-ins

`benches/standin/cells.sp` holds a behavioural model of each leaf with the contract's ports:
XSPICE flops and gates for ckbuf, ckdiv, ser16to8, retime and mux4, and behavioural sources for
predrv, the slices and the pad. Their outputs are resistive stages that draw their current from
vdd, and a multiplier scales a pre-driver's or slice's drive and load together. The stand-in
ser16to8 follows the cycles of `rtl/ser16to8.sv`. The stand-in retime captures d8 on the fall
of ck312, holds the high nibble on ckq_3 and clocks each dm_k and dp_k flop on ckq_(k+2), two
phases after its window opens. `benches/standin/channel.sp` is a short lossy LC line for the
test, which does not depend on the channel build.

`--standins FILE` fills in from the stand-ins every leaf that the cell netlist does not define,
and the bench names those leaves in a note. The signoff lane deck never gets stand-ins.
`make lane-standin` runs the lane on the stand-ins alone, and `make lane-eye` plots its eye.
