* dapwis nominal {{title}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.option scale=1e-6
.options {{options}}
.temp {{temp}}
{{circuit}}
.control
set noaskquit
* POINTS (times in ps, loads in F)
* A trailing zero keeps a one-point list a vector, which ngspice can index.
compose ramps values {{ramps}} 0
compose loads values {{loads}} 0
compose settles values {{settles}} 0
compose steps values {{steps}} 0
let npoint = {{count}}
let p = 0
while p lt npoint
  let ramp = ramps[p]
  let load = loads[p]
  let settle = settles[p]
  let tstep = steps[p]
  let tretry = 0.85 * tstep
  let t0 = {{start}}
  let t1 = t0 + ramp
  let t2 = t1 + settle
  let t3 = t2 + ramp
  let tstop = t3 + settle
  alter cload $&load
  alter @vin[pwl] = [ 0 {{rest}} {$&t0}p {{rest}} {$&t1}p {{active}} {$&t2}p {{active}} {$&t3}p {{rest}} ]
  tran {$&tstep}p {$&tstop}p

  * A transient can stop early on a PWL corner (timestep too small); retry it once with another step.
  let reached = time[length(time) - 1] * 1e12
  if reached lt tstop * 0.9999
    tran {$&tretry}p {$&tstop}p
  end

  * EDGE TIMES
  meas tran tin1 when v({{in}})={{vth_in}} cross=1
  meas tran tin2 when v({{in}})={{vth_in}} cross=2
  meas tran tout1 when v({{out}})={{vth_out}} cross=1
  meas tran tout2 when v({{out}})={{vth_out}} cross=2
  meas tran tlow1 when v({{out}})={{v_lower}} cross=1
  meas tran thigh1 when v({{out}})={{v_upper}} cross=1
  meas tran tlow2 when v({{out}})={{v_lower}} cross=2
  meas tran thigh2 when v({{out}})={{v_upper}} cross=2
  meas tran vsettled find v({{out}}) at={$&t2}p
  let vfinal = v({{out}})[length(v({{out}})) - 1]
  let vstart = v({{out}})[0]
  let delay1 = tout1 - tin1
  let delay2 = tout2 - tin2
  let trans1 = abs(thigh1 - tlow1)
  let trans2 = abs(thigh2 - tlow2)
  echo DAPWIS nominal $&p $&delay1 $&trans1 $&delay2 $&trans2 $&vstart $&vsettled $&vfinal
  setplot const
  destroy all
  let p = p + 1
end
quit
.endc
.end
