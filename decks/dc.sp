* plivet DC bench {{bench}}: {{cell}} at {{corner}}, pad swept from -4.2 V to 7.2 V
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
dc vpad -4.2 7.2 0.01
wrdata dc.txt i(vpad) i(viovss) i(viovdd)
.endc
.end
