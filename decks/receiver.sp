* plivet receiver bench: {{cell}} with the driver off at {{corner}}, pad swept from 0 V to Vcc and back in {{step}} V steps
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
vpad pad 0 0
xdut {{ports}} {{subckt}}

.control
set num_threads=1
dc vpad 0 {{iovdd}} {{step}}
wrdata rising.txt v(p2c)
dc vpad {{iovdd}} 0 -{{step}}
wrdata falling.txt v(p2c)
.endc
.end
