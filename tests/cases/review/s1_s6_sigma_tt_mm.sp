dfxtp_1 clk-q at two far setup offsets, 8 seeded redraws on section tt_mm
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0

* ramps of 16.67 ps 0-100% (10 ps 20-80%)
* first CLK edge (50% at 200 ps) loads Q = 0, measured CLK edge at 1500 ps, D rises at 800 ps
vclk clk 0 pwl(0 0 191.667p 0 208.333p 1.8 691.667p 1.8 708.333p 0 1491.667p 0 1508.333p 1.8)
vd d 0 pwl(0 0 791.667p 0 808.333p 1.8)

x1 clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
cq q 0 2f

.control
set num_threads=1
let clk_q = vector(8)
let clk_q_near = vector(8)
let k = 0
foreach seed 700003 700004 700005 700006 700007 700008 700009 700010
  setseed $seed
  reset
  echo "seed = $seed"

  * delta 700 ps
  tran 1p 2.2n
  meas tran cq trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 cross=LAST
  meas tran q_before find v(q) at=1.45n
  let q_end = v(q)[length(v(q)) - 1]
  let this_clk_q = cq * 1e12
  let clk_q[k] = this_clk_q
  echo "clk_q_delta700_ps = $&this_clk_q"
  echo "q_before_edge_v = $&q_before"
  echo "q_end_v = $&q_end"
  destroy all

  * delta 500 ps, same draw
  alter @vd[pwl] = [ 0 0 991.667p 0 1008.333p 1.8 ]
  tran 1p 2.2n
  meas tran cq trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 cross=LAST
  let q_end = v(q)[length(v(q)) - 1]
  let near_clk_q = cq * 1e12
  let clk_q_near[k] = near_clk_q
  let plateau_step = near_clk_q - clk_q[k]
  echo "clk_q_delta500_ps = $&near_clk_q"
  echo "clk_q_500_minus_700_ps = $&plateau_step"
  echo "q_end_v = $&q_end"
  destroy all
  let k = k + 1
end

let clk_q_mean = mean(clk_q)
let clk_q_sigma = stddev(clk_q)
echo "clk_q_delta700_mean_ps = $&clk_q_mean"
echo "clk_q_delta700_sigma_ps = $&clk_q_sigma"
let plateau_worst = vecmax(abs(clk_q_near - clk_q))
echo "clk_q_500_minus_700_max_abs_ps = $&plateau_worst"
.endc
.end
