# A made-up enable flop with the next_state of edfxtp_1, for the state search
[defaults]
pg_pins = []
degrade_pct = 10.0

[cell.test_enable_flop]
state_group = "ff"
pins = { CLK = "clock", D = "data", DE = "enable", Q = "output" }
ff = { iq = "IQ", iqn = "IQ_N", clocked_on = "CLK", next_state = "(D&DE) | (IQ&!DE)" }
functions = { Q = "IQ" }
arcs = []
