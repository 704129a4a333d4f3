dlxtp_1 clk-q and d-q against GATE falling, GATE widths 2 ns and 1 ns
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0

* ramps of 16.67 ps 0-100% (10 ps 20-80%)
* first GATE pulse (200 to 600 ps) loads Q = 0, the measured pulse opens at 1500 ps
vgate gate 0 pwl(0 0 191.667p 0 208.333p 1.8 591.667p 1.8 608.333p 0 1491.667p 0 1508.333p 1.8 3491.667p 1.8 3508.333p 0)
vd d 0 pwl(0 0 2991.667p 0 3008.333p 1.8)

x1 d gate vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dlxtp_1
cq q 0 2f

.control
set num_threads=1
let gate_open = 1500p
let ramp_half = 8.333p

foreach width_ps 2000 1000
  let gate_close = gate_open + $width_ps * 1p
  let fall_start = gate_close - ramp_half
  let fall_end = gate_close + ramp_half
  alter @vgate[pwl] = [ 0 0 191.667p 0 208.333p 1.8 591.667p 1.8 608.333p 0 1491.667p 0 1508.333p 1.8 $&fall_start 1.8 $&fall_end 0 ]

  * D before GATE opens (far side) or inside the open window, never before the first pulse closes
  foreach delta_ps 2500 2300 1500 1300 1000 600 500 400
    let d_time = gate_close - $delta_ps * 1p
    let d_start = d_time - ramp_half
    let d_end = d_time + ramp_half
    if d_time > 700p
      alter @vd[pwl] = [ 0 0 $&d_start 0 $&d_end 1.8 ]
      tran 1p 4.5n
      meas tran t_rise when v(gate)=0.9 rise=2
      meas tran t_fall when v(gate)=0.9 fall=2
      meas tran t_d when v(d)=0.9 rise=1
      meas tran t_q when v(q)=0.9 cross=LAST
      meas tran q_low find v(q) at=1.0n
      let q_end = v(q)[length(v(q)) - 1]
      let clk_q = (t_q - t_fall) * 1e12
      let d_q = (t_q - t_d) * 1e12
      let open_q = (t_q - t_rise) * 1e12
      let open_q_less_width = open_q - $width_ps
      let delta_check = (t_fall - t_d) * 1e12
      echo "width_ps = $width_ps  delta_ps = $delta_ps"
      echo "delta_measured_ps = $&delta_check"
      echo "clk_q_ps = $&clk_q"
      echo "d_q_ps = $&d_q"
      echo "gate_rise_to_q_ps = $&open_q"
      echo "gate_rise_to_q_minus_width_ps = $&open_q_less_width"
      echo "q_at_1ns_v = $&q_low"
      echo "q_end_v = $&q_end"
      destroy all
    end
  end
end
.endc
.end
