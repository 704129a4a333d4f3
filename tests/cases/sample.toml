# Committed figures that CI solves again: lucidflop lib --from-figures FILE --rerun

# extracted netlist
[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "Q"
related_pin = "CLK"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "Q"
related_pin = "CLK"
related_ns = 1.5
load_pf = 0.162058

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "Q"
related_pin = "CLK"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "Q"
related_pin = "CLK"
related_ns = 1.5
load_pf = 0.551157

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "Q"
related_pin = "RESET_B"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "Q"
related_pin = "RESET_B"
related_ns = 1.5
load_pf = 0.551157

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "CLK"
related_pin = "CLK"
table = "rise_constraint"
related_ns = 0.01

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "CLK"
related_pin = "CLK"
table = "rise_constraint"
related_ns = 0.5

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "CLK"
related_pin = "CLK"
table = "fall_constraint"
related_ns = 0.01

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "CLK"
related_pin = "CLK"
table = "fall_constraint"
related_ns = 0.5

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "CLK"
related_pin = "CLK"
table = "rise_constraint"
related_ns = 0.01

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "CLK"
related_pin = "CLK"
table = "rise_constraint"
related_ns = 0.5

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "CLK"
related_pin = "CLK"
table = "fall_constraint"
related_ns = 0.01

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "CLK"
related_pin = "CLK"
table = "fall_constraint"
related_ns = 0.5

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "RESET_B"
related_pin = "RESET_B"
table = "fall_constraint"
related_ns = 0.01

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dfrtp_4"
pin = "RESET_B"
related_pin = "RESET_B"
table = "fall_constraint"
related_ns = 0.5

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "Q"
related_pin = "CLK"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "Q"
related_pin = "CLK"
related_ns = 1.5
load_pf = 0.162974

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "Q"
related_pin = "CLK"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "Q"
related_pin = "CLK"
related_ns = 1.5
load_pf = 0.171214

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "CLK"
related_pin = "CLK"
table = "rise_constraint"
related_ns = 0.01

# the latch and the clock gate
[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "GATE"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "GATE"
related_ns = 1.5
load_pf = 0.160227

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "D"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "GCLK"
related_pin = "CLK"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "GCLK"
related_pin = "CLK"
related_ns = 1.5
load_pf = 0.152903

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "D"
related_pin = "GATE"
timing_type = "hold_falling"
table = "fall_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "GATE"
related_pin = "GATE"
table = "rise_constraint"
related_ns = 0.01

[[pulse]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "CLK"
related_pin = "CLK"
table = "fall_constraint"
related_ns = 0.01

# the path and mapping cells: the first and the last point of each timing group's delay grid
[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "Y"
related_pin = "A0"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "Y"
related_pin = "A0"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.0686745

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "Y"
related_pin = "A1"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "Y"
related_pin = "A1"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.0686745

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "Y"
related_pin = "S"
timing_sense = "positive_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "Y"
related_pin = "S"
timing_sense = "positive_unate"
related_ns = 1.5
load_pf = 0.0686745

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "Y"
related_pin = "S"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "Y"
related_pin = "S"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.0686745

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "COUT"
related_pin = "A"
timing_sense = "positive_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "COUT"
related_pin = "A"
timing_sense = "positive_unate"
related_ns = 1.5
load_pf = 0.292979

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "COUT"
related_pin = "B"
timing_sense = "positive_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "COUT"
related_pin = "B"
timing_sense = "positive_unate"
related_ns = 1.5
load_pf = 0.292979

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "COUT"
related_pin = "CIN"
timing_sense = "positive_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "COUT"
related_pin = "CIN"
timing_sense = "positive_unate"
related_ns = 1.5
load_pf = 0.292979

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "SUM"
related_pin = "A"
timing_sense = "positive_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "SUM"
related_pin = "A"
timing_sense = "positive_unate"
related_ns = 1.5
load_pf = 0.288401

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "SUM"
related_pin = "A"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "SUM"
related_pin = "A"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.288401

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "SUM"
related_pin = "B"
timing_sense = "positive_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "SUM"
related_pin = "B"
timing_sense = "positive_unate"
related_ns = 1.5
load_pf = 0.288401

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "SUM"
related_pin = "B"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "SUM"
related_pin = "B"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.288401

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "SUM"
related_pin = "CIN"
timing_sense = "positive_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "SUM"
related_pin = "CIN"
timing_sense = "positive_unate"
related_ns = 1.5
load_pf = 0.288401

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "SUM"
related_pin = "CIN"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__fa_2"
pin = "SUM"
related_pin = "CIN"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.288401

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__a221oi_1"
pin = "Y"
related_pin = "A1"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__a221oi_1"
pin = "Y"
related_pin = "A1"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.0549416

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__a221oi_1"
pin = "Y"
related_pin = "A2"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__a221oi_1"
pin = "Y"
related_pin = "A2"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.0549416

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__a221oi_1"
pin = "Y"
related_pin = "B1"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__a221oi_1"
pin = "Y"
related_pin = "B1"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.0549416

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__a221oi_1"
pin = "Y"
related_pin = "B2"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__a221oi_1"
pin = "Y"
related_pin = "B2"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.0549416

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__a221oi_1"
pin = "Y"
related_pin = "C1"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__a221oi_1"
pin = "Y"
related_pin = "C1"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.0549416

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__xor2_1"
pin = "X"
related_pin = "A"
timing_sense = "positive_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__xor2_1"
pin = "X"
related_pin = "A"
timing_sense = "positive_unate"
related_ns = 1.5
load_pf = 0.0769143

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__xor2_1"
pin = "X"
related_pin = "A"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__xor2_1"
pin = "X"
related_pin = "A"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.0769143

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__xor2_1"
pin = "X"
related_pin = "B"
timing_sense = "positive_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__xor2_1"
pin = "X"
related_pin = "B"
timing_sense = "positive_unate"
related_ns = 1.5
load_pf = 0.0769143

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__xor2_1"
pin = "X"
related_pin = "B"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__xor2_1"
pin = "X"
related_pin = "B"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.0769143

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__inv_1"
pin = "Y"
related_pin = "A"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__inv_1"
pin = "Y"
related_pin = "A"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.181284

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__buf_1"
pin = "X"
related_pin = "A"
timing_sense = "positive_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__buf_1"
pin = "X"
related_pin = "A"
timing_sense = "positive_unate"
related_ns = 1.5
load_pf = 0.130015

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__nand2_1"
pin = "Y"
related_pin = "A"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__nand2_1"
pin = "Y"
related_pin = "A"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.166636

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__nand2_1"
pin = "Y"
related_pin = "B"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__nand2_1"
pin = "Y"
related_pin = "B"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.166636

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "Y"
related_pin = "A"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "Y"
related_pin = "A"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.0860695

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "Y"
related_pin = "B"
timing_sense = "negative_unate"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "extracted"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "Y"
related_pin = "B"
timing_sense = "negative_unate"
related_ns = 1.5
load_pf = 0.0860695

# rare branches, picked from the figures
[[rare]]
netlist = "extracted"
rule = "widest_widened_bracket"

[[rare]]
netlist = "extracted"
rule = "first_unsettled_probe"

[[rare]]
netlist = "extracted"
rule = "first_retried_step"

# plain netlist
[[delay]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "Q"
related_pin = "CLK"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "Q"
related_pin = "CLK"
related_ns = 1.5
load_pf = 0.162058

[[constraint]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "fall_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[pulse]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "CLK"
related_pin = "CLK"
table = "rise_constraint"
related_ns = 0.01

[[pulse]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "CLK"
related_pin = "CLK"
table = "rise_constraint"
related_ns = 0.5

[[pulse]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "CLK"
related_pin = "CLK"
table = "fall_constraint"
related_ns = 0.01

[[pulse]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "CLK"
related_pin = "CLK"
table = "fall_constraint"
related_ns = 0.5

[[delay]]
netlist = "plain"
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "Q"
related_pin = "CLK"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "plain"
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "Q"
related_pin = "CLK"
related_ns = 1.5
load_pf = 0.162974

[[constraint]]
netlist = "plain"
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin = "SCE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[delay]]
netlist = "plain"
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "Q"
related_pin = "CLK"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "plain"
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "Q"
related_pin = "CLK"
related_ns = 1.5
load_pf = 0.171214

[[constraint]]
netlist = "plain"
cell = "sky130_fd_sc_hd__edfxtp_1"
pin = "DE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

# the latch and the clock gate
[[delay]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "GATE"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "GATE"
related_ns = 1.5
load_pf = 0.160227

[[delay]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "Q"
related_pin = "D"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "GCLK"
related_pin = "CLK"
related_ns = 0.01
load_pf = 0.0005

[[delay]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "GCLK"
related_pin = "CLK"
related_ns = 1.5
load_pf = 0.152903

[[constraint]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "D"
related_pin = "GATE"
timing_type = "hold_falling"
table = "fall_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "GATE"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[constraint]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "GATE"
related_pin = "CLK"
timing_type = "hold_rising"
table = "fall_constraint"
related_ns = 0.5
constrained_ns = 0.5

[[pulse]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dlxtp_1"
pin = "GATE"
related_pin = "GATE"
table = "rise_constraint"
related_ns = 0.01

[[pulse]]
netlist = "plain"
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "CLK"
related_pin = "CLK"
table = "fall_constraint"
related_ns = 0.01

# rare branches, picked from the figures
[[rare]]
netlist = "plain"
rule = "widest_widened_bracket"

[[rare]]
netlist = "plain"
rule = "first_unsettled_probe"

[[rare]]
netlist = "plain"
rule = "first_retried_step"
