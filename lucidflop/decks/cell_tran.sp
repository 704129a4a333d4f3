* lucidflop cell_tran: {cell} at {corner}, {netlist_kind} netlist
* One instance. Each input is driven by a PWL source that every step sets by `alter`; each output
* carries a load capacitor that every step sets by `alter`. Supplies at the corner's levels.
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
