* dapwis pin capacitance {{title}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.option scale=1e-6
.options {{options}}
.temp {{temp}}
{{circuit}}
.control
set noaskquit
* Charge drawn from the ramp source over each edge, divided by the swing.
let ramp = {{ramp}}
let settle = {{settle}}
let t0 = {{start}}
let t1 = t0 + ramp
let t2 = t1 + settle
let t3 = t2 + ramp
let tstop = t3 + settle
alter cload {{load}}
alter @vin[pwl] = [ 0 {{rest}} {$&t0}p {{rest}} {$&t1}p {{active}} {$&t2}p {{active}} {$&t3}p {{rest}} ]
tran {{step}} {$&tstop}p
meas tran charge1 integ i(vin) from={$&t0}p to={$&t2}p
meas tran charge2 integ i(vin) from={$&t2}p to={$&tstop}p
let cap1 = abs(charge1) / {{swing}}
let cap2 = abs(charge2) / {{swing}}
echo DAPWIS capacitance $&cap1 $&cap2
quit
.endc
.end
