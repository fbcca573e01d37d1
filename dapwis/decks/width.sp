* dapwis output pulse width {{title}}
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
* Point p drives counts[p] input widths, widths[firsts[p]] onwards.
compose widths values {{widths}} 0
compose firsts values {{firsts}} 0
compose counts values {{counts}} 0
let npoint = {{count}}
let t0 = {{start}}
let p = 0
while p lt npoint
  let ramp = ramps[p]
  let load = loads[p]
  let settle = settles[p]
  let tstep = steps[p]
  let tretry = 0.85 * tstep
  alter cload $&load

  let k = 0
  while k lt counts[p]
    let w = widths[firsts[p] + k]

{{include pulse_trial}}
      echo DAPWIS width $&p $&k $&w $&margin $&width $&vend $&reached $&tstop
      setplot const
      destroy all
    let k = k + 1
  end
  let p = p + 1
end
quit
.endc
.end
