* plivet C_comp check: {{cell}} with the driver off at {{corner}}, admittance at {{bias}} V and 100 MHz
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
vpad pad 0 dc {{bias}} ac 1
xdut {{ports}} {{subckt}}

.control
set num_threads=1
ac lin 1 100meg 100meg
let admittance = -i(vpad)
wrdata ac.txt imag(admittance) real(admittance)
.endc
.end
