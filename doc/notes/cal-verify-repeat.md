# Calibration: the verify flagged a right code

## Failure

`signoff sim benches/crossed/crossed.toml imped --corner ff_hot --samples 20` (ff transistors,
bcs passives and HBT, 1.26 V, 125 °C, vref 0.594 V, iref 101 µA) raised cal_fail_pd in mismatch
sample 4, whose pull-down search ended at code 13 with Zpd 49.13 Ω, well inside 46 to 54 Ω
(`build/i25/imped_ffhot_before`, 22 December 2026). Its last two compares read the same code:

    compare 5 at 2065.06 ns: ... pd code 13 half 0 +1.301 mV below valid 1
    compare 6 at 2269.86 ns: ... pd code 13 half 0 +1.276 mV above valid 1

The nominal run and the other 19 samples raised no flag. STATUS then read as a replica that the
bank can't reach, while the code and the lane were right.

## Cause

The verify frame flagged any disagreement with the search. For every code but 0 and 31 its
compare repeats one that the search has made: below at c for 0 < c < 16 (the trial that set c's
lowest bit), above at c + 1 for 16 ≤ c < 31 (the trial that cleared c's lowest clear bit). Two
reads of one code can then differ only through the comparator. In sample 4 the integrator gave
1.301 and 1.276 mV, 0.025 mV apart, and the comparator read them on either side of its trip
point. The two reads followed different decisions (above at code 14, then below at code 13), and
a StrongARM's trip point moves with its previous decision through the charge left on its inner
nodes, and on silicon with its noise, which the transient leaves out. Any replica whose last
compare falls within a fraction of a millivolt of the trip point, against a code step of 8.1 mV
here, can do this. CI runs `imped` at tt, ss and ff with 10 samples, where no last compare
fell that close. `cal-reset-memory.md` had made the integrator's two reads agree, which does not
bind the comparator.

The logic bench's reference search had the same rule, so it expected the flag in such a case:
in round_sweep, a crossing exactly on code 17 ends at code 16, the model's two reads of code 17
fall on either side of the tie, and both flags rose with the bench's approval.

## Fix

`rtl/cal_search.sv` raises fail only for a saturated code: still above at code 0, or still
below at code 31 with the half leg on, the two compares that the search has not made. For the
other codes the verify frame keeps its trial and runs, so the calibration still takes six
frames (721 ck312 cycles from reset to mission), and its decision is not used. The model's
search (`model/cal.py`) and the logic bench's reference follow the same rule.

## Benches that show it

| Bench | Before the fix | After |
|---|---|---|
| logic, case verify_reversed: crossings at 13.5 and 20.5 on each side, the comparator's decision reversed through the verify frame | 8 failed checks, both flags raised in both passes; round_sweep 2 more at crossing 17.0 | 0 failed of 1413 checks in 39 cases, cal_fail_flagged 4, reset_x_outputs 0 |
| imped at ff_hot, 20 samples, row cal_pass_pd_ff_hot in `benches/crossed/crossed.toml` | sample 4: cal_fail_pd 1 | 0 in all 20; the codes, zpu and zpd of every sample and of the nominal run unchanged |

Both from `signoff sim`, 22 December 2026, on the schematic (`build/i25/logic_before`,
`logic_after`, `imped_ffhot_before`, `imped_ffhot_after`). The 45 % flag cases still raise
their flag, and `make crossed-verify` reruns the imped case.

The routed logic from `make flow` on the fix (`build/i25/flow`) gives setup +0.166 and
+0.872 ns and hold +0.160 and +0.113 ns at the slow and fast libraries, and 0 DRC, against
+0.149/+0.880 and +0.174/+0.116 ns before. Synthesis gives 1211 cells, 265 of them flops. The
reroute moved the outputs' routed delays by up to 17 ps. The wake bench keeps its constants
(`wake-bench.md` says why) and gives 18.45 ns at ss on this logic, as before.
