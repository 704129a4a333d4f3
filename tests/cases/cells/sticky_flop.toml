# A made-up flop whose Q, once high, stays high: no first capture loads Q=0
[defaults]
pg_pins = []
degrade_pct = 10.0

[cell.test_sticky_flop]
state_group = "ff"
pins = { CLK = "clock", D = "data", Q = "output" }
ff = { iq = "IQ", iqn = "IQ_N", clocked_on = "CLK", next_state = "D | IQ" }
functions = { Q = "IQ" }
arcs = []
