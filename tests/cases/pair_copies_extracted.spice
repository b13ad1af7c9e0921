* integrators as flat extracted cells, devices renumbered and some drawn with source and drain swapped
.subckt integrator_c1 VDD VSS N1P N1N N2P N2N VREF NBIAS PBIAS
X3 VSS N1P xcm_sense VSS sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=6u
X7 VSS N1N N1N VSS sg13_lv_nmos ad=0.3p pd=2.8u as=0.3p ps=2.8u w=0.89u l=2u
X11 N1P N1P VSS VSS sg13_lv_nmos ad=0.3p pd=2.8u as=0.3p ps=2.8u w=0.89u l=2u
X12 VSS N1N N2P VSS sg13_lv_nmos ad=0.26p pd=2.5u as=0.26p ps=2.5u w=0.75u l=2u
X22 xavg_sum N1P VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u
X24 VDD avg1 N1P VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=4u
X5 VSS VSS VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.5p ps=2m w=3u l=6u
.ends

.subckt integrator_l2 VDD VSS N2P N2N N1P N1N N3P N3N VREF NBIAS PBIAS
X1 N1P N2P VSS VSS sg13_lv_nmos ad=0.4p pd=3u as=0.4p ps=3u w=1.29u l=2u
X2 N2N N2P xlp1 VSS sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.555u l=2u
.ends

.subckt integrator_c3 VDD VSS N3P N3N N2P N2N N1P N1N IOUTP IOUTN VREF NBIAS PBIAS
X9 VSS N3P IOUTN VSS sg13_lv_nmos ad=0.3p pd=2.9u as=0.3p ps=2.9u w=0.98u l=2u
.ends
