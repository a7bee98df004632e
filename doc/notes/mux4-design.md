# mux4: quarter-rate mux and first pre-driver stages

## Design

The cell sends d_k on y during window k and its complement on yb. Window k opens on the rise
of ckq_k and closes on the fall of ckq_(k+3), which is the rise of ckq_(k+1), so it is the AND
of two clock phases. Each side has four window gates, a pair merge, a NOR and an output
inverter, 148 devices in all.

A window gate is a NAND3 of ckq_k, ckq_(k+3) and the data, with the opening clock next to the
output. It goes low only while its window is open and its data is 1. The y side takes d_k
directly and the yb side takes it through one inverter. Two pair gates (windows 0 and 1, and
2 and 3) and a NOR rebuild the OR of the four windows, and the output inverter drives 25
pre-driver inputs and 50 fF of wire. Every series stack in the pair gates and the NOR is built
twice with its inputs swapped, so each window passes the same stack position.

y rises on an opening edge (a window gate pulled down by its NMOS stack) and falls on a closing
edge (pulled up by a PMOS). Both paths have two NMOS-driven and two PMOS-driven transitions, so
their balance tracks the corners, and the skew between y and yb and the duty error are the
difference between them. The output PMOS (8 × 1.16 µm) sets that balance at ss. The window
closing, pair, NOR and output PMOS are split into one-finger instances, because the kit draws
length mismatch once per instance (see `mux4-mismatch.md`).

Park pulls both pair nodes of each side low through a 0.3 µm NMOS and cuts their PMOS supply
with a 6 µm switch, so y = yb = 0 whatever the clocks and data do. Stopped clocks (ckq low)
close every window and give the same outputs. The data stay off the clock-to-output path and
need only reach the window gates before their window opens.

| Port | Direction | Function |
|---|---|---|
| d_0 .. d_3 | in | data, d_k sent in window k, stable 150 ps beyond both ends of it |
| ckq_0 .. ckq_3 | in | quarter-rate phases, ckq_k one UI after ckq_(k-1) |
| park | in | high forces y = yb = 0, static and asynchronous |
| y, yb | out | data and its complement, each into 25 predrv inputs and wire |
| vdd, vss | supply | |

Each ckq pin drives four window gates (14.0 µm of gate, about 23 fF) plus 3 fF of wire. Each
d_k pin drives one window gate input and one data inverter, about 8 fF. These wire loads were
the schematic's estimates. The drawn cell carries 13.5 to 17.9 fF of wiring on each ckq pin
(`mux4-layout.md`).

## Results

benches/mux4.sp sends 68 bits: four ones, then 64 bits that hold every 4-bit sequence once in
each window phase, so each window's rising and falling edges meet every 3-bit history, with
runs of one to seven bits. The data move 200 to 150 ps before each window opens, the tightest
setup the retimer allows. Each output carries 25 predrv cells, each with a slice, and 50 fF of
wire. y drives the P pad's slices and yb the N pad's, and each pad has the pad cell and 50 Ω to
a 1 pF common-mode node, so the pads swing in opposition as in the lane (`mux4-pad-load.md`).
The bench checks every bit of y and yb mid-bit and counts every crossing, then parks the
cell as window 2 opens, with clocks and data still running. The supply power is taken over
bits 4 to 67, which have one edge in two bits as PRBS7 has. Schematic figures, `signoff sim
signoff/inseries.toml mux4 --corner tt,ff` and `--corner ss --samples 10`:

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| y/yb skew, worst edge (ps) | 1.7 | 2.8 | 3.3 | 10 |
| duty error, worst pulse width against whole UIs (ps) | 1.9 | 4.6 | 3.3 | 10 |
| skew with mismatch, worst sample (ps) | 6.7 | 10.1 | 7.2 | 10 |
| duty error with mismatch, worst sample (ps) | 8.5 | 13.1 | 7.2 | 10 |
| ckq edge to y/yb, mean (ps) | 243 | 332 | 180 | |
| ckq edge to y/yb, spread over edges (ps) | 2.8 | 4.9 | 3.4 | |
| y/yb edge 20-80 % (ps) | 73 | 98 | 52 | |
| bit errors in 136 bits (y and yb) | 0 | 0 | 0 | 0 |
| park high to y low (ps) | 223 | 316 | 158 | |
| y, yb while parked (mV) | 0.2 | 0.2 | 0.2 | |
| supply power, one cell (mW) | 0.56 | 0.49 | 0.64 | |
| supply power, both cells (mW) | 1.12 | 0.98 | 1.28 | 1.3 at tt |

The mismatch rows use five samples at tt and ff and ten at ss, seeds 1 upwards. They miss at ss
(one sample of skew and three of duty error over 10 ps), see `mux4-mismatch.md`.

The delay is measured from the 50 % point of the ckq rise that opens a window, or of the ckq
fall that closes one, at the cell's pins. Swapping d_1 and d_2 at the cell in a copy of the deck
gave 35 bit errors, so the bit check sees a wrong window order.

The pattern and the step were checked against the first version of the bench, 128 bits of
PRBS7 with a 1 ps largest step, on the first cell. At ss the old bench gave 2.33 ps of skew,
4.16 ps of duty error and a 352.0 ps mean delay with a 1 ps step, and the same three figures
with 5 ps (a 10 ps step moved the edge figure by 0.3 ps, so 5 ps was kept). The new bench gave
2.31, 4.29 and 352.0 ps there. At tt the old bench gave 3.11, 3.24 and 256.1 ps with 1 ps and
3.13, 3.26 and 256.2 ps with 5 ps, and the new bench 3.03, 3.29 and 256.2 ps. At ff the three
were 1.73, 1.62 and 189.7 ps, then 1.70, 1.58 and 189.8 ps, and 1.65, 1.61 and 189.8 ps. So the
5 ps step moves these figures by 0.04 ps at most, and the shorter pattern finds the same worst
edges within 0.13 ps.

A 40-bit scratch run at ss with 60 ps and 80 ps clock edges, in place of 50 ps, moved the skew
and the duty error by less than 1.5 ps (first cell).

Not run: the hold side of the data window, because the bench holds the data for 1 ns after each
window.

The mux4 now has one merge for both outputs, with y and yb split in the last stages
(`mux4-merge-shared.md`). The sizes and figures above are those of the cell with a merge for
each output.
