* plivet driver-off playback {{side}}: {{cell}} at {{corner}}, pad {{direction}} behind {{r_source}} ohm with a {{edge}} s edge
{{setup}}
.options {{options}}

* SUPPLIES
vsub sub! 0 0
vvss vss 0 0
vvdd vdd 0 {{vdd}}
viovss iovss 0 0
viovdd iovdd 0 {{iovdd}}

* SOURCE
{{inputs}}
vsource source 0 pwl(0 {{from}} {{start}} {{from}} {{end}} {{to}})
rsource source pad {{r_source}}
xdut {{ports}} {{subckt}}

.control
set num_threads=1
tran 1p {{window}} 0 5p
wrdata hiz.txt v(pad)
{{probes}}
.endc
.end
