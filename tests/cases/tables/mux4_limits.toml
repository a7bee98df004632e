# locked row of the tables test mux4 configuration
kind = "analog"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name = "mux4_skew_extracted"
figure = "mux4.mux4_skew_ps"
max = 10
about = "y against yb, extracted"
