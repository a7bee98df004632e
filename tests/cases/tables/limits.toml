# locked rows of the tables test configuration
kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 150
corners = ["ss"]
about = "far-end inner eye height"

[[spec]]
name = "zpu"
figure = "imped.zpu_ohm"
min = 46
max = 54
samples = 10
about = "driver pull-up after trim"

[[spec]]
name = "zpu_stretch"
figure = "imped.zpu_ohm"
min = 48
max = 52
samples = 10
stretch = true
about = "stretch: pull-up within 4 % after trim"

[[spec]]
name = "energy"
figure = "lane.energy_pj_bit"
max = 10
corners = ["tt"]
about = "supply energy per bit"

[[spec]]
name = "ami_eye"
figure = "lane.ami_eye_error_pct"
max = 20
corners = ["tt"]
about = "IBIS-AMI far-end eye height against the lane's"

[[spec]]
name = "reset_cal"
figure = "model.reset_to_cal_us"
max = 10
about = "reset released to both codes calibrated"
