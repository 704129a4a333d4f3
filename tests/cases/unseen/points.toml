# Unseen points of `lucidflop check unseen` (spec/gates.toml [constraints]: two a table, off the grid in
# both axes, one inside the last interval of both axes). related_ns is index_1 (related_pin_transition),
# constrained_ns index_2 (constrained_pin_transition). Fixed for every table by one rule, not by the
# errors: (0.3, 0.7) ns for a rise_constraint and (0.7, 0.3) ns for a fall_constraint, off every
# midpoint the refinement can add; (1.3, 1.4) ns inside the last interval of both axes. The check fails
# if a grid ever holds one of them.

[[point]]
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCD"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "DE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "DE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "DE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "DE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "DE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 0.3
constrained_ns = 0.7
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "DE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "DE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 0.7
constrained_ns = 0.3
last_interval = false

[[point]]
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "DE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 1.3
constrained_ns = 1.4
last_interval = true
