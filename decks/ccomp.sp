* plivet C_comp bench: {{cell}} with the driver off at {{corner}}, pad ramped from 0 V to Vcc from {{ramp_start}} s to {{ramp_end}} s
.include "{{diode_fix}}"
{{models}}
.global sub!
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* SUPPLIES
vsub sub! 0 0
vvss vss 0 0
vvdd vdd 0 {{vdd}}
viovss iovss 0 0
viovdd iovdd 0 {{iovdd}}

* PAD
* The record ends with the ramp: charge that arrives later behind the diodes'
* series resistance is seen by no edge of the same speed.
{{inputs}}
vpad pad 0 pwl(0 0 {{ramp_start}} 0 {{ramp_end}} {{iovdd}})
xdut {{ports}} {{subckt}}

.control
set num_threads=1
tran 1p {{ramp_end}} 0 2p
wrdata ccomp.txt v(pad) i(vpad)
.endc
.end
