* dfxtp_1 at tt: master regeneration (CLK held high) against slave regeneration (CLK falls on an unresolved master)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.temp 25
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vclk clk 0 pwl(0 0 100p 0 120p 1.8 350p 1.8 370p 0 600p 0 620p 1.8 3.5n 1.8 3.52n 0)
vd d 0 pwl(0 0 570p 0 590p 1.8)
x1 clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
cq q 0 2f

.control
set num_threads=1
set numdgt=16

* timing (s)
* The first CLK pulse (100-370 ps) captures D low, so Q starts at 0 V.
* The measured CLK edge starts at 600 ps and its 50 % point is at 610 ps.
let ramp = 20e-12
let edge = 600e-12
let edge_mid = edge + ramp/2
let floor = 1e-21
let max_steps = 70

* sweep 0 keeps CLK high past the stop time, sweep 1 lowers it after high_time (50 % to 50 %)
let high_time = vector(2)
let high_time[0] = 3e-9
let high_time[1] = 290e-12

* master and slave nodes are read at the short pulse's CLK fall (50 %) in both sweeps
let node_time = edge_mid + high_time[1]

* capture-side offsets 1e-11 ... 1e-20 s in half decades
let offsets = 10^(-11 - vector(19)/2)
let fit_first = vector(2)
let fit_last = vector(2)
let fit_first[0] = 2
let fit_last[0] = 18
let fit_first[1] = 8
let fit_last[1] = 18

* Q is timed at 50 % and at 90 % of VDD.
* While the slave hangs, Q sits close to 0.9 V, so its 50 % crossing does not mark the resolution.
let levels = vector(2)
let levels[0] = 0.9
let levels[1] = 1.62

let dpwl = 0*vector(6)
let dpwl[5] = 1.8
let cpwl = 0*vector(18)
let cpwl[2] = 100e-12
let cpwl[4] = 120e-12
let cpwl[5] = 1.8
let cpwl[6] = 350e-12
let cpwl[7] = 1.8
let cpwl[8] = 370e-12
let cpwl[10] = edge
let cpwl[12] = edge + ramp
let cpwl[13] = 1.8
let cpwl[15] = 1.8

* readings taken inside the tran plot: Q at the stop time, Q crossings, master and slave nodes
let readings = vector(5)
let sweep = 0
let failed = 0
let cross_50_ps = vector(19)
let cross_90_ps = vector(19)
let master_at_fall = vector(19)
let slave_at_fall = vector(19)

while sweep lt 2
  let fall = edge + high_time[sweep]
  let cpwl[14] = fall
  let cpwl[16] = fall + ramp
  alter @vclk[pwl] = cpwl

  let phase = 0
  let steps = 0
  let lo = 15e-12
  let hi = 45e-12
  let point = 0
  let cross_50_ps = 0*cross_50_ps - 1
  let cross_90_ps = 0*cross_90_ps - 1
  let master_at_fall = 0*master_at_fall
  let slave_at_fall = 0*slave_at_fall

  * phase 0 checks lo, 1 checks hi, 2 bisects, 3 runs the offsets, 4 ends
  while phase lt 4
    if phase eq 0
      let delta = lo
    end
    if phase eq 1
      let delta = hi
    end
    if phase eq 2
      let delta = (lo + hi)/2
    end
    if phase eq 3
      let delta = (lo + hi)/2 + offsets[point]
    end

    let dpwl[2] = edge - delta
    let dpwl[4] = edge - delta + ramp
    alter @vd[pwl] = dpwl
    let readings = 0*readings - 1
    tran 0.5p 3n 0 0.5p
    let readings[0] = v(q)[length(v(q)) - 1]
    if phase eq 3
      meas tran q50 when v(q)=0.9 rise=1 td=605p
      meas tran q90 when v(q)=1.62 rise=1 td=605p
      meas tran mf find v(x1.a_634_159#) at=$&node_time
      meas tran sf find v(x1.a_891_413#) at=$&node_time
      let readings[1] = q50
      let readings[2] = q90
      let readings[3] = mf
      let readings[4] = sf
    end
    destroy $curplot
    let q_end = readings[0]

    if phase eq 0
      if q_end gt 0.45
        echo "error: Q ends high at the retaining end of the bracket"
        let failed = 1
        let phase = 4
      else
        let phase = 1
      end
    else
      if phase eq 1
        if q_end lt 1.35
          echo "error: Q ends low at the capturing end of the bracket"
          let failed = 1
          let phase = 4
        else
          let phase = 2
        end
      else
        if phase eq 2
          let steps = steps + 1
          if q_end gt 1.35
            let hi = delta
          else
            if q_end lt 0.45
              let lo = delta
            else
              echo "error: Q ends between the rails, bisection stopped"
              let failed = 1
              let phase = 3
            end
          end
          if hi - lo lt floor
            let phase = 3
          end
          if steps ge max_steps
            let phase = 3
          end
        else
          let cross_50_ps[point] = (readings[1] - edge_mid)*1e12
          let cross_90_ps[point] = (readings[2] - edge_mid)*1e12
          let master_at_fall[point] = readings[3]
          let slave_at_fall[point] = readings[4]
          if readings[2] lt 0
            echo "error: Q did not reach 90 % at this offset"
            let failed = 1
          end
          let point = point + 1
          if point ge length(offsets)
            let phase = 4
          end
          * offsets closer than ten brackets to delta0 are not run
          if phase eq 3
            if offsets[point] lt 10*(hi - lo)
              let phase = 4
            end
          end
        end
      end
    end
  end

  * report
  if sweep eq 0
    echo "sweep = master (CLK high 3 ns)"
  else
    echo "sweep = slave (CLK high for high_time)"
  end
  let high_time_ps = high_time[sweep]*1e12
  let bisection_steps = steps
  let delta0_s = (lo + hi)/2
  let bracket_s = hi - lo
  print high_time_ps bisection_steps delta0_s bracket_s

  let k = 0
  while k lt point
    let offset_s = offsets[k]
    let q_50_ps = cross_50_ps[k]
    let q_90_ps = cross_90_ps[k]
    let master_v = master_at_fall[k]
    let slave_v = slave_at_fall[k]
    echo "offset_s = $&offset_s  q_50_ps = $&q_50_ps  q_90_ps = $&q_90_ps  master_v = $&master_v  slave_v = $&slave_v"
    let k = k + 1
  end

  * least-squares line through the chosen points: cross = a - tau ln(offset)
  let first = fit_first[sweep]
  let last = fit_last[sweep]
  if last ge point
    let last = point - 1
  end
  let count = last - first + 1
  if count lt 3
    echo "error: fewer than three points to fit"
    let failed = 1
  else
    let fit_offset_first_s = offsets[first]
    let fit_offset_last_s = offsets[last]
    print fit_offset_first_s fit_offset_last_s count
    let x = ln(offsets[first,last])
    let x_mean = mean(x)
    let level = 0
    while level lt 2
      if level eq 0
        let y = cross_50_ps[first,last]
      else
        let y = cross_90_ps[first,last]
      end
      let y_mean = mean(y)
      let slope = mean((x - x_mean)*(y - y_mean))/mean((x - x_mean)^2)
      let level_v = levels[level]
      let tau_ps = -slope
      let intercept_ps = y_mean - slope*x_mean
      let residual_ps = y - (intercept_ps + slope*x)
      let residual_rms_ps = sqrt(mean(residual_ps^2))
      print level_v tau_ps intercept_ps residual_rms_ps
      print residual_ps
      let level = level + 1
    end
  end

  let sweep = sweep + 1
end

print failed
rusage
.endc
.end
