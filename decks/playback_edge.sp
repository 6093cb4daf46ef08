* plivet timing playback {{side}}: {{cell}} at {{corner}}, c2p {{edge}} into {{load}}, {{window}} window
{{setup}}
.options {{options}}

* SUPPLIES
vsub sub! 0 0
vvss vss 0 0
vvdd vdd 0 {{vdd}}
viovss iovss 0 0
viovdd iovdd 0 {{iovdd}}

* STIMULUS AND LOAD
* The DC value is the input after the edge, so op gives the settled pad and
* the transient starts from the input before it.
vc2p c2p 0 dc {{c2p_after}} pwl(0 {{c2p_before}} 20p {{c2p_after}})
{{inputs}}
{{load_lines}}
xdut {{ports}} {{subckt}}

.control
set num_threads=1
op
wrdata settled.txt v(pad)
tran 1p {{window}} 0 5p
wrdata edge.txt v(pad)
{{probes}}
.endc
.end
