* The kit's darea and dparea diode cards without nbv.
* ngspice 45 aborts transients with "Timestep too small" once a junction with both a
* transit time and a soft breakdown comes near 0 V. Include this file ahead of the kit's
* libraries: ngspice keeps the first definition of a model.
.MODEL darea D (tnom=27 is=2.315E-019 n=1.009 ik=1.434E-007 rs=2.193E+005 cj0=9.371E-016 m=0.3036 vj=0.696 fc=0.5 bv=11.64 ibv=3.458E-007 tcv=0.001 isr=7.413E-019 xti=5.039 trs=0 trs2=0 tt=7.009E-007)
.MODEL dparea D (tnom=27 is=8.569E-020 n=1.003 ik=2.957E-007 rs=1.728E+005 cj=8.252E-016 m=0.3171 vj=0.6628 fc=0.5 bv=12.14 ibv=1E-006 tcv=0.001 isr=2.421E-019 xti=4.56 trs=0 trs2=0 tt=1E-012)
