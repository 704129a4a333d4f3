* {cell}: held-level probes, {related} against {tested}, one transient per probe
.lib "{model_lib}" {section}
.include "{netlist}"
.temp 25
.option reltol=1e-4

* supplies
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8

* both inputs are set by each probe below
v{related} {related} 0 pwl(0 0 1 0)
v{tested} {tested} 0 pwl(0 0 1 0)

* ports in the order of the plain netlist's .subckt line
xdut {ports} {cell}
cload {output} 0 0.5f
.save v({related}) v({tested}) v({output})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{probes}
.endc
.end
