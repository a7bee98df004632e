# Logic: the FFE register with the pre-cursor tap

FFE now holds h_post in bits 3:0 (reset 8) and h_pre in bits 7:4 (reset 0). tx_registers takes
a write only when no bit above 7 is set, h_pre is 8 or less and h_pre + h_post is 20 or less.
Any other write is ignored as a whole, as an out-of-range write always was. tx_digital drives
pre_sel[4:0] beside post_sel[7:0], both from flops: four whole pre slices as a thermometer of
floor(h_pre / 2) and half-slice B for an odd h_pre. The driver takes post slices from slice 0 up
and pre slices from slice 22 down (`doc/tx_digital.md`, FFE taps). The flow's constraints put
pre_sel under the same output delays as post_sel and the other analog outputs.

## Logic bench

The bench runs tx_digital in Icarus with its loops closed around the real-number model, at tt,
on parameters measured from the schematic block decks (`logic-bench.md`). Three cases were added
and every existing case kept:

| Case | What it checks |
|---|---|
| ffe_pairs | every valid (h_pre, h_post), 138 of them, written in mission: the selects are placed on the 23 whole slices and two half-slices of a side, and post and pre must fill from opposite ends as thermometers, never share a slice, and give floor(h / 2) whole and h mod 2 half slices each, with the rest on the main cursor; the selects move on the write's edge and not before, and FFE reads back both fields |
| ffe_invalid | every invalid pair (h_pre 9 to 15 with any h_post, and the six sums of 21 to 23), written over the reset setting and over h_pre 8, h_post 12: both fields and both selects held, 236 writes |
| ffe_mission | five writes in mission, among them h_pre 2 with h_post 8 and h_pre 8 with h_post 12: the selects follow on the next edge, and for 72 cycles after each write (past the 64-cycle watchdog) the lane stays in MISSION with park low, ck_en high, no time-out and the codes unchanged |

Four existing cases changed with the register. registers wrote 0x0013 to FFE as an out-of-range
word, which is now h_pre 1 with h_post 3, so it writes 0x0103. reset_states writes h_pre 4 with
h_post 13, checks that both selects took it, and checks that both return to reset. power_up and
ffe check pre_sel as well, and the reset test watches its five bits. In `tests/cases/tx_digital_tb.sv`
the out-of-range FFE word 0x0010 became 0x0100 for the same reason, and the settings 0x0035 and
0x008C and the ignored words 0x0090 and 0x008D were added.

## Results

The reference is the committed RTL, run before any change. signoff sim, tt, 21 December 2026,
schematic block parameters:

| Figure | Before | After (run a) | After (run b) |
|---|---|---|---|
| logic_failures | 0 of 947 checks in 35 cases | 0 of 1385 checks in 38 cases | 0 of 1385 checks in 38 cases |
| cal_fail_flagged | 4 | 4 | 4 |
| reset_x_outputs | 0 (62 output bits) | 0 (67 output bits) | 0 (67 output bits) |
| CPU | 86.2 s | 71.9 s | 79.6 s |
| of which block decks and link extraction | 31.5 s | 24.9 s | 29.8 s |
| of which logic simulation | 52.1 s | 44.7 s | 47.7 s |

The three new cases take about 1.8 s of CPU between them when run alone in Icarus, so the
difference in the table is the load of the shared machine. The model bench (signoff sim, tt,
same day) still passes every row with the new register, in 51.5 s of CPU.

The flow (signoff sim, one run each, same day) closes with the new outputs:

| Figure | Before | After |
|---|---|---|
| setup_slack_slow_ns | 0.049 | 0.1166 |
| hold_slack_slow_ns | 0.1749 | 0.156 |
| setup_slack_fast_ns | 0.9152 | 0.8698 |
| hold_slack_fast_ns | 0.1031 | 0.1071 |
| drc_violations | 0 | 0 |
| antenna_violations | 0 | 0 |
| CPU | 372.8 s | 399.6 s |

The worst setup path is inside the PRBS checker in both runs, so the change in slack is placement.
Synthesis on the typical library grows from 1181 cells, 257 flops and 21644 µm² to 1211 cells,
264 flops and 22295 µm².

## Faults

To see that the new cases can fail, eight faults were planted one at a time in a copy of `rtl/`
and run by Icarus on the reference run's parameters. The first seven ran ffe_pairs, ffe_invalid,
ffe_mission, ffe and registers, and the last ran power_up, reset_states and ffe. The other cases
were not run on the faults.

| Fault in tx_registers | Cases that failed |
|---|---|
| FFE checks only its field bits (no tap limits) | ffe_invalid |
| sum limit 21 | ffe_invalid |
| pre thermometer filled from its top bit | ffe_pairs, ffe_mission |
| h_pre 8 refused | ffe_pairs, ffe_invalid, ffe_mission |
| half-slice B from bit 1 of h_pre | ffe_pairs, ffe_mission |
| FFE reads back h_post only | ffe_pairs, ffe_invalid |
| an FFE write also sets CTRL.start | ffe_mission, ffe, registers |
| h_pre and pre_sel reset to 2 | power_up, reset_states |
