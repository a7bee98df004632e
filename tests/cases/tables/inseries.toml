include = "tests/cases/tables/limits.toml"

[[spec]]
name = "cal_round_pu"
figure = "imped.residual_pu_lsb"
min = -0.5
max = 0.5
corners = ["tt"]
about = "trimmed pull-up replica against 1200 ohm"

[[spec]]
name = "opamp_settle"
figure = "cal_opamp_settle.opamp_settle_ns"
max = 10
about = "replica loop settles to 0.1 %"

[[spec]]
name = "cmp_offset"
figure = "cal_cmp.cmp_offset_mv"
max = 10
corners = ["tt"]
samples = 10
statistic = "3sigma"
about = "StrongARM input offset, 3 sigma"

[[spec]]
name = "mux4_duty"
figure = "mux4.mux4_duty_error_ps"
max = 10
corners = ["ss"]
samples = 5
about = "mux output duty error"

[[spec]]
name = "driver_cap"
figure = "driver_cap.driver_pad_cap_ff"
stretch = true
about = "printed: driver capacitance on one pad"
