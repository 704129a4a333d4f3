[defaults]
pg_pins = []
degrade_pct = 10.0
[cell.nokit_dff]
state_group = "ff"
pins = { CK = "clk", D = "data", Q = "output" }
ff = { iq = "IQ", iqn = "IQ_N", clocked_on = "CK", next_state = "D" }
functions = { Q = "IQ" }
arcs = []
