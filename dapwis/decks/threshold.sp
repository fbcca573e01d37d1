* dapwis switching threshold {{title}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.option scale=1e-6
.options {{options}}
.temp {{temp}}
{{circuit}}
.control
set noaskquit
* The input level at which the output crosses its threshold in a slow DC sweep.
dc vin 0 {{vdd}} {{step}}
meas dc vswitch when v({{out}})={{vth_out}} cross=1
echo DAPWIS threshold $&vswitch
quit
.endc
.end
