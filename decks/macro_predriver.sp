* plivet pre-driver DC and AC: {{block}} at {{corner}}, output {{state}}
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
vcore core 0 {{core}}
{{enable}}
xpre {{nodes}} {{block}}

* OUTPUTS
vngate ngate_out forced 0
vpgate pgate_out forced 0
vforce forced 0 dc 0 ac 1

.control
set num_threads=1
dc vforce {{first}} {{last}} {{step}}
wrdata predriver_dc.txt i(vngate) i(vpgate)
set appendwrite
foreach vf {{biases}}
  alter vforce dc = $vf
  ac lin 1 {{frequency}} {{frequency}}
  wrdata predriver_ac.txt imag(i(vngate)) imag(i(vpgate))
  destroy
end
.endc
.end
