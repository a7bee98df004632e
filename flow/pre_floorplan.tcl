# The wclk divider's own output net is kept as synthesised. A generated clock on the wclk port
# crashes the timer when the resizer rebuffers that net (it also feeds the byte select).
set_dont_touch [get_nets wclk]
