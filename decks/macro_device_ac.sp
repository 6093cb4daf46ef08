* plivet bare-device AC grid: {{block}} at {{corner}}, {{frequency}} Hz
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

* DEVICES
* Two copies at the same bias, one driven on the gate and one on the pad, so
* one AC point gives all four partials.
vgate_g gate_g 0 dc 0 ac 1
vpad_g pad_g 0 dc 0 ac 0
xgate iovss iovdd pad_g gate_g {{block}}
vgate_p gate_p 0 dc 0 ac 0
vpad_p pad_p 0 dc 0 ac 1
xpad iovss iovdd pad_p gate_p {{block}}

.control
set num_threads=1
set appendwrite
foreach vg {{gates}}
  alter vgate_g dc = $vg
  alter vgate_p dc = $vg
  foreach vp {{pads}}
    alter vpad_g dc = $vp
    alter vpad_p dc = $vp
    ac lin 1 {{frequency}} {{frequency}}
    wrdata device_ac.txt imag(i(vgate_g)) imag(i(vpad_g)) imag(i(vgate_p)) imag(i(vpad_p))
    destroy
  end
end
.endc
.end
