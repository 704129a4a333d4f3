* lucidflop pin_cap_ac: small-signal capacitance of {cell} pin {pin} at {corner}, {netlist_kind} netlist
* The pin's source carries `ac 1`; every step sets its DC level by `alter`, runs `op` and a one-point
* `ac` at {freq_hz} Hz, and C(V) = imag(i(v{pin_lc})) / (2 pi f). The other inputs hold a fixed state.
.lib "{model_lib}" {section}
.include "{netlist}"
.temp {temp_c}
.option {options}
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
{sources}
xdut {ports} {cell}
{loads}
{saves}
.end
