* sdfxtp_1 SCE setup rise against CLK: one state, one transient per offset
.lib "{model_lib}" {section}
.include "{netlist}"
.temp 25
.option reltol=1e-4

* supplies
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8

* inputs: D and SCD hold the state; CLK and SCE are set below
vclk clk 0 pwl(0 0 1 0)
vsce sce 0 pwl(0 0 1 0)
vd d 0 {d_v}
vscd scd 0 {scd_v}

* ports in the order of the plain netlist's .subckt line
xdut clk d scd sce vgnd vnb vpb vpwr q sky130_fd_sc_hd__sdfxtp_1
cload q 0 0.5f
.save v(clk) v(sce) v(q)

.control
set num_threads=1

* 10 ps 20-80% slews are 0-100% ramps of 10/0.6 ps
let half = 10e-12 / 0.6 / 2
let t_first = 0.1e-9
let t_clk_fall = 0.6e-9
let t_sce = t_first + 2.02e-9
let t_ready = t_sce - half - 1e-12

* CLK: first capture with SCE low, fall, tested rise at t_sce + offset
let clk_pwl = vector(14) * 0
let clk_pwl[2] = t_first - half
let clk_pwl[4] = t_first + half
let clk_pwl[5] = 1.8
let clk_pwl[6] = t_clk_fall - half
let clk_pwl[7] = 1.8
let clk_pwl[8] = t_clk_fall + half
let clk_pwl[13] = 1.8

* SCE rises 2 ns after the first capture
let sce_pwl = vector(6) * 0
let sce_pwl[2] = t_sce - half
let sce_pwl[4] = t_sce + half
let sce_pwl[5] = 1.8
alter @vsce[pwl] = sce_pwl

compose offsets_ps values {offsets_ps}
let k = 0
while k lt length(offsets_ps)
  let offset_ps = offsets_ps[k]
  let t_clk = t_sce + offset_ps * 1e-12
  let clk_pwl[10] = t_clk - half
  let clk_pwl[12] = t_clk + half
  alter @vclk[pwl] = clk_pwl
  let t_stop = t_clk + 0.7e-9
  tran 1p $&t_stop 0 1p

  meas tran t_sce_50 when v(sce)=0.9 rise=1
  meas tran t_clk_50 when v(clk)=0.9 rise=2
  meas tran q_ready_v find v(q) at=$&t_ready
  let lead_ps = (t_clk_50 - t_sce_50) * 1e12
  let q_end_v = v(q)[length(v(q)) - 1]

  * captured: Q ends within 10% of VDD of SCD's level
  if abs(q_end_v - {scd_v}) le 0.18
    meas tran t_q_50 when v(q)=0.9 cross=last
    let clk_q_ps = (t_q_50 - t_clk_50) * 1e12
    echo sce_setup $&offset_ps $&lead_ps $&q_ready_v $&q_end_v $&clk_q_ps
  else
    echo sce_setup $&offset_ps $&lead_ps $&q_ready_v $&q_end_v not_captured
  end
  destroy all
  let k = k + 1
end
.endc
.end
