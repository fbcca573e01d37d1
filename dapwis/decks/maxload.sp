* dapwis maximum load {{title}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.option scale=1e-6
.options {{options}}
.temp {{temp}}
{{circuit}}
.control
set noaskquit
* Bisect on the logarithm of the load until the slower output edge meets the target transition.
let target = {{target}}
let ramp = {{ramp}}
let lo = ln({{load_low}})
let hi = ln({{load_high}})
let k = 0
while k lt {{iterations}} + 2
  if k eq 0
    let logload = lo
  else
    if k eq 1
      let logload = hi
    else
      let logload = (lo + hi) / 2
    end
  end
  let load = exp(logload)
  * A weak cell at the upper end needs far longer than the base settle time to finish its edge.
  let settle = {{settle}} + load * {{settle_per_farad}}
  let t0 = {{start}}
  let t1 = t0 + ramp
  let t2 = t1 + settle
  let t3 = t2 + ramp
  let tstop = t3 + settle
  alter cload $&load
  alter @vin[pwl] = [ 0 {{rest}} {$&t0}p {{rest}} {$&t1}p {{active}} {$&t2}p {{active}} {$&t3}p {{rest}} ]
  tran {{step}} {$&tstop}p
  meas tran tlow1 when v({{out}})={{v_lower}} cross=1
  meas tran thigh1 when v({{out}})={{v_upper}} cross=1
  meas tran tlow2 when v({{out}})={{v_lower}} cross=2
  meas tran thigh2 when v({{out}})={{v_upper}} cross=2
  let trans1 = abs(thigh1 - tlow1)
  let trans2 = abs(thigh2 - tlow2)
  let trans = (trans1 + trans2 + abs(trans1 - trans2)) / 2
  echo DAPWIS maxload $&k $&load $&trans
  set slower = "$&trans"
  setplot const
  destroy all
  if k gt 1
    if $slower gt target
      let hi = logload
    else
      let lo = logload
    end
  end
  let k = k + 1
end
quit
.endc
.end
