* plivet receiver playback: {{cell}} at {{corner}}, the transistor pad held at the file's {{threshold}} ({{pad}} V)
{{setup}}
.options {{options}}

* SUPPLIES
vsub sub! 0 0
vvss vss 0 0
vvdd vdd 0 {{vdd}}
viovss iovss 0 0
viovdd iovdd 0 {{iovdd}}

* PAD
{{inputs}}
vpad pad 0 {{pad}}
xdut {{ports}} {{subckt}}

.control
set num_threads=1
dc vpad {{pad}} {{pad}} 1m
wrdata p2c.txt v(p2c)
.endc
.end
