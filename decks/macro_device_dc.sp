* plivet bare-device DC: {{block}} at {{corner}}, pad swept from {{first}} V to {{last}} V at each gate voltage
.include "{{diode_fix}}"
{{models}}
.global sub!
.include "{{netlist}}"
.temp {{temp}}
.options {{options}}

* SUPPLIES
vsub sub! 0 0
viovss iovss 0 0
viovdd iovdd 0 {{iovdd}}

* DEVICE
vgate gate 0 0
vpad pad 0 0
xdut iovss iovdd pad gate {{block}}

* One pad sweep per gate voltage, appended to one file in the order of the list.
.control
set num_threads=1
set appendwrite
foreach vg {{gates}}
  alter vgate dc = $vg
  dc vpad {{first}} {{last}} {{step}}
  wrdata device_dc.txt i(vpad)
  destroy
end
.endc
.end
