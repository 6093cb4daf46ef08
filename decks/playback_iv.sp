* plivet I-V playback {{side}}: {{cell}} {{state}} at {{corner}}, pad swept from {{from}} V to {{to}} V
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
vpad pad 0 0
xdut {{ports}} {{subckt}}

.control
set num_threads=1
dc vpad {{from}} {{to}} 0.01
wrdata iv.txt i(vpad)
{{probes}}
.endc
.end
