* plivet driver-off pad admittance: {{cell}} at {{corner}}, pad at {{bias}} V, {{first}} Hz to {{last}} Hz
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

* One AC point per listed frequency, so both ends of the range are on it.
.control
set num_threads=1
set appendwrite
foreach f {{frequencies}}
  ac lin 1 $f $f
  let admittance = -i(vpad)
  wrdata admittance.txt real(admittance) imag(admittance)
  destroy
end
.endc
.end
