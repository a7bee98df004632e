# IBIS-AMI model and its far-end eye

The lane's IBIS-AMI model is the IBIS driver of `build/ibis/inseries.ibs` with an algorithmic
model of the two-tap FFE beside it. The IBIS tables carry the analog driver at h = 0, and the
AMI library adds the de-emphasis, as a channel simulator expects of a transmitter model.

## FFE

`ibis/ami/inseries_tx.cpp` is built by `ibis/ami.mk` with g++ (`-O2 -fPIC -shared`) into
`build/ibis/inseries_tx.so`, and `ibis/inseries_tx.ami` is copied beside it. The library
exports AMI_Init, AMI_GetWave and AMI_Close. AMI_Init filters the impulse response that it is
given (every row, aggressors included) and returns it, and AMI_GetWave filters a waveform in
blocks, keeping the last bit of each block for the next.

| Parameter | Usage | Type | Range | Default | Meaning |
|---|---|---|---|---|---|
| h | In | Integer | 0 to 15 | 8 | post half-slices out of 48, as in the FFE register |

The taps are

  main = 1 − h/48,    post = −h/48,

so a bit after a change keeps the whole swing (main − post = 1) and a repeated bit falls to
(24 − h)/24 of it. At h = 8 the taps are 0.8333 and −0.1667, a de-emphasis of 3.52 dB.

The taps are the ideal ones. The de-emphasis bench (`deemph-bench.md`) measured every setting
at tt, ss and ff on transistors, and the largest difference from 20·log10(24/(24 − h)) is
0.027 dB (ss, h = 15), 0.3 % of the steady level. We therefore hold the ideal taps to be within
0.05 dB of the transistors at every setting and corner, and typed in no table.

The library rejects an h outside 0 to 15, a value that is not a whole number, and a bit time
that is not a whole number of sample intervals. It returns 0 and a message starting with
`error:`. pyibis-ami drops AMI_Init's return value, so `ibis/ami.py` reads the message instead.
The parameter file's Range makes pyibis-ami's configurator refuse h = 16 before the library
sees it.

`ibis/ami.py` loads the library with pyibis-ami's `AMIModel`, takes the parameters from the
.ami file through `AMIParamConfigurator` and builds the `AMIModelInitializer` from it. `Ffe`
returns the equalised impulse response (`equalise`) or a filtered waveform (`get_wave`).

## Far-end eye

`ibis/ami_eye.py` builds the far-end waveform of the bits that the lane sent and measures it
with the lane's `measure.compare_bits`, over the same bits (16 to 159). The steps are:

1. pyibis-ami's IBIS parser reads the .ibs. The one [Model] with an [Algorithmic Model] is
   the driver, and the library and parameter file are those it names, beside the .ibs.
2. Each side's source impedance is the chord of [Pullup] and of [Pulldown] from its rail to
   vdd/2, and the source conductance is the mean of the two, as in the real-number model.
3. The source edge comes from [Rising Waveform] and [Falling Waveform]. Each table's pin
   waveform s(t), from 0 to 1, holds the pin's own pole, C_comp against the driver and the
   50 Ω fixture. The source edge is s + τ·ds/dt with τ = C_comp / (G + 1/R_fixture), and the
   edges of all tables are averaged.
4. `model/link.py`'s `transfer` gives the far-end voltage per volt of differential source
   voltage through C_comp at the near end, the package of [Package], the channel
   (`build/channel/channel.s4p`) and the bench receiver, 100 Ω and 200 fF a line. Its step
   response to the source edge, scaled to the full swing of 2·vdd, gives the analog impulse
   response, sampled 32 times a UI.
5. AMI_Init at the lane's h applies the FFE, and the PRBS7 bits, as ±0.5, are convolved with
   the result.
6. `compare_bits` looks for bit 0 within a UI of the single-bit response's peak and measures
   the inner eye at 0 V.

pyibis-ami's parser skips the V/t tables, so `ami_eye.py` reads the two waveform keywords of
the [Model] itself, with pyibis-ami's number syntax, and checks each table's swing against
the swing that the V/I tables give into the same fixture, within 10 %. [Ramp] is not used. An NA in a table takes the typical value, as IBIS says, but a column that [Voltage Range]
leaves out fails, since the file then holds no such corner. Every table must be present, and a
missing .ibs, library or table, or one that pyibis-ami can't parse, fails the eye.

The lane bench prints `ami_eye_height_mv` and `ami_eye_error_pct` after the model's figures,
at every corner with the IBIS column of that corner (typ at tt, min at ss, max at ff). A failure
of the IBIS-AMI eye fails the lane bench.

## Results

PRBS7 at h = 8, the lane's bits 16 to 159, from `build/ibis/inseries.ibs` as `make ibis` wrote
it on 21 December 2026 (tables from the schematic driver at the codes that the logic found on
the model at each corner).

| Corner | IBIS column | Source impedance, pull-up / pull-down (Ω) | C_comp (pF) | IBIS-AMI eye (mVppd) | Lane eye (mVppd) | Error | Limit |
|---|---|---|---|---|---|---|---|
| tt | typ | 49.97 / 49.98 | 1.874 | 390.9 | 384.1 | 1.77 % | at most 20 % |
| ss | min | 50.99 / 50.93 | 1.830 | 367.6 | 349.4 | 5.2 % | none |
| ff | max | 48.84 / 48.79 | 1.912 | 417.0 | 411.3 | 1.4 % | none |

The tt line is the lane bench's own output, from `signoff sim signoff/inseries.toml lane
--corner tt -j 1 --out build/ami/lane`: the schematic lane with the extracted mux4, 0 errors in
144 bits, 384.1 mVppd, and `ami_eye_height_mv = 390.9`, `ami_eye_error_pct = 1.77`, so row
ami_eye is met. The real-number model gave 393.8 mVppd (2.50 %) in the same run. The ss and ff
lines were not run through the lane bench here. They are `ibis/ami_eye.py` on the bits of the
CI run of commit ec460e8 (the lane sends the same bits at every corner), against that run's
lane eyes, schematic lane with the extracted mux4. The IBIS-AMI eye has no bit error and an
opening of 0.89 UI at every corner, against the lane's 0.877, 0.833 and 0.881 UI. Like the
real-number model's eye, it holds no noise or jitter.

The lane run took 18 min 45 s of wall time on one core (18 min 5 s of user CPU), of which the
IBIS-AMI eye is about 2 s.

## Failure: an edge from [Ramp] alone

The first eye took the source edge from [Ramp]: a linear ramp fitted so that, through C_comp and
the 50 Ω fixture, it gave the table's 20-80 % time. On the own test driver (50 Ω, 1.8 pF and an
80 ps [Ramp]) and the lane's bits it gave 456.7 mVppd, 18.9 % over the lane's 384.1 mVppd and the
figure that the real-number model had reached with a fixed 1.8 pF in place of the driver's
admittance (`model-link.md`). Rerun on the typ column of `inseries.ibs`, the same method gives
454.0 mVppd (a 140 ps ramp for the table's 89 and 109 ps), 18.2 % over the lane and close to
the limit.

The cause is the driver's admittance. Its legs hide their far ends behind their own resistance,
so the pad sees about 3 pF at 100 MHz and 1.1 pF at 5 GHz. A single C_comp can't hold that, and a
20-80 % time leaves out the slow end of the edge that the large low-frequency capacitance gives.

The fix is the V/t tables. They are the pad's edge into the fixture on transistors, slow end
included, and with the C_comp pole taken out they give the source edge that reproduces them
through the IBIS driver's own network. The eye from the same .ibs is then 390.9 mVppd, 1.77 %
over the lane.

## Tests

`tests/test_ami.py` loads the library through pyibis-ami and checks the taps of an impulse at
h = 8 (0.8333 at the main cursor, −0.1667 one UI later), h = 0 (unchanged) and h = 15, the
levels of AMI_GetWave on a bit pattern across calls (±0.5 after a change, ±1/3 after a repeat),
h = 16 refused by the parameter file and by the library, and a missing or invalid library or
parameter file.

`tests/test_ami_eye.py` reads the own test drivers in `tests/cases/`: ideal linear drivers of
50, 60 and 40 Ω at typ, min and max, whose V/t tables are a source ramp computed through the
pin's pole. It checks the columns' order, the unequal sides both ways, the source edge
recovered from each table (60 ps from 20 to 80 % for a 100 ps ramp), and on an ideal thru the
eye heights at h = 0, 8 and 15 (1.2, 0.8 and 0.45 V), the levels after a change and after a
repeat, which a swapped post tap or a doubled one moves, and a swapped polarity. A missing,
garbled or inconsistent .ibs, table or library fails.
