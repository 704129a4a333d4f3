[defaults]
pg_pins = []
degrade_pct = 10.0
[cell.nokit_dff
state_group = "ff"
