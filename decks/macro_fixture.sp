* plivet pre-driver fixture: {{block}} into {{nmos}} and {{pmos}} at {{corner}}, c2p {{edge}}, gates {{load}}, {{window}} window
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

* PRE-DRIVER
* The DC value is the input before the edge, so the transient starts settled.
vcore core 0 dc {{core_before}} pwl(0 {{core_before}} {{edge_time}} {{core_after}})
{{enable}}
xpre {{nodes}} {{block}}

* GATES
vngate ngate_out ngate 0
vpgate pgate_out pgate 0
vpad pad 0 {{pad}}
xnmos iovss iovdd pad ngate {{nmos}}
xpmos iovss iovdd pad pgate {{pmos}}
{{loads}}

* The operating point with the input after the edge gives the settled gates.
.control
set num_threads=1
tran 1p {{window}} 0 {{step}}
wrdata fixture.txt v(ngate) v(pgate) i(vngate) i(vpgate)
alter vcore dc = {{core_after}}
op
wrdata settled.txt v(ngate) v(pgate)
.endc
.end
