[IBIS Ver]          4.2
[File Name]         receiver_thresholds.ibs
[File Rev]          0.1
[Source]            Synthetic Input model for the tests of the receiver threshold bench.
[Notes]             The Max A_to_D line holds a vhigh of its own.
[Disclaimer]        The tables model no silicon and no simulation.
|
[Component]         case
[Manufacturer]      IHP open PDK ihp-sg13g2
[Package]
| variable          typ               min               max
R_pkg               0.000000000e0     NA                NA
L_pkg               0.000000000e0     NA                NA
C_pkg               0.000000000e0     NA                NA
|
[Pin]   signal_name             model_name
1       pad_in                  sg13g2_IOPadIn
|
[Model]             sg13g2_IOPadIn
Model_type          Input
Vinl = 0.5500
Vinh = 0.6400
|                   typ               min               max
C_comp              1.000000000e-13   1.100000000e-13   9.000000000e-14
|
|                   typ               min               max
[Temperature Range] 2.500000000e1     1.250000000e2     -4.000000000e1
[Voltage Range]     3.300000000e0     3.000000000e0     3.600000000e0
|
[GND Clamp]
| Voltage         I(typ)            I(min)            I(max)
-3.300000000e0    -1.000000000e-1   -9.000000000e-2   -1.100000000e-1
0.000000000e0     0.000000000e0     0.000000000e0     0.000000000e0
3.300000000e0     0.000000000e0     0.000000000e0     0.000000000e0
|
[POWER Clamp]
| Voltage         I(typ)            I(min)            I(max)
-3.300000000e0    1.000000000e-1    9.000000000e-2    1.100000000e-1
0.000000000e0     0.000000000e0     0.000000000e0     0.000000000e0
3.300000000e0     0.000000000e0     0.000000000e0     0.000000000e0
|
[External Model]
Language            Verilog-A(MS)
| Corner            name    file_name                               circuit_name
Corner              Typ     in_typ.va                               in_typ
Corner              Min     in_min.va                               in_min
Corner              Max     in_max.va                               in_max
Ports               A_signal A_puref A_pdref
| A_to_D d_port    port1   port2    vlow             vhigh            corner_name
A_to_D  D_receive A_signal A_pdref  0.5500           0.6400           Typ
A_to_D  D_receive A_signal A_pdref  0.5500           0.6400           Min
A_to_D  D_receive A_signal A_pdref  0.5500           0.6600           Max
[End External Model]
|
[End]
