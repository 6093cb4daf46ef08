* plivet C_comp bench: {{cell}} with the driver off at {{corner}}, pad ramped from 0 V to Vcc in 1 ns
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
{{inputs}}
vpad pad 0 pwl(0 0 100p 0 1.1n {{iovdd}})
xdut {{ports}} {{subckt}}

.control
set num_threads=1
tran 1p 5n 0 5p
wrdata ccomp.txt v(pad) i(vpad)
.endc
.end
