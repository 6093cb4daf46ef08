* plivet V-t bench {{bench}}: {{cell}} at {{corner}}, c2p {{edge}} into {{fixture}}, {{window}} window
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

* STIMULUS AND FIXTURE
* The DC value is the input after the edge, so op gives the settled pad and
* the transient starts from the input before it.
vc2p c2p 0 dc {{c2p_after}} pwl(0 {{c2p_before}} 20p {{c2p_after}})
{{inputs}}
rfixture pad fixture {{r_fixture}}
vfixture fixture 0 {{v_fixture}}
xdut {{ports}} {{subckt}}

.control
set num_threads=1
op
wrdata settled.txt v(pad)
tran 1p {{window}} 0 5p
wrdata vt.txt v(pad)
.endc
.end
