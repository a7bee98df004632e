# imped: the co-simulated logic lost its ports in a clean clone

## Failure

The first CI run of the continuous trim, in a clone under a temporary folder whose name held
capitals, failed every imped run with `meas tran t_enable when v(cal_en_logic)=0.6 rise=1
failed`. cal_en never rose. The ngspice log showed why, but only as a warning:
`mismatched XSPICE/co-simulator input counts: 8/0` and `output counts: 32/0`. The same deck and
the same Icarus image ran correctly from the working tree.

## Cause

ngspice lowercases the `sim_args` string of the d_cosim model. The bench wrote the image's
absolute path there, and in a folder such as `/tmp/ci.Z06b/...` the lowercased path names no
file. ivlng then starts with no design and no ports, and every logic output reads 0 V. Copies of
the image under `/tmp/ci.z06b`, `/tmp/has.dot` and `/work` loaded; any capital in the path broke
it.

## Fix

The deck names the image relative to the run folder (`sim_args=["tx_digital_cosim.vvp"]`), where
ngspice runs and where the bench compiles it, so no capital can reach it. The bench now also
treats the `mismatched XSPICE/co-simulator` warning as a failed run (`benches/calibrate.py`,
with a case in `tests/test_imped.py`), so a logic that loads without its ports stops the bench
with that message instead of a failed measure further on.
