* three integrators in the schematic's hierarchy, cut down to what the pair-copy search reads
.subckt gm_output VDD VSS INP INN AVG OUTP OUTN wn=2u lenn=2u
XMPA  OUTP  INP  VSS  VSS  sg13_lv_nmos  w={wn/2}  l={lenn}
XMPB  OUTP  INP  VSS  VSS  sg13_lv_nmos  w={wn/2}  l={lenn}
XMNA  OUTN  INN  VSS  VSS  sg13_lv_nmos  w={wn/2}  l={lenn}
XMNB  OUTN  INN  VSS  VSS  sg13_lv_nmos  w={wn/2}  l={lenn}
XSP   OUTP  AVG  VDD  VDD  sg13_lv_pmos  w=10u  l=4u
XSN   OUTN  AVG  VDD  VDD  sg13_lv_pmos  w=10u  l=4u
.ends gm_output

.subckt gm_average VDD VSS INP INN AVG
XMA1A SUM   INP    VSS   VSS  sg13_lv_nmos  w=1u   l=2u
XMA2A SUM   INN    VSS   VSS  sg13_lv_nmos  w=1u   l=2u
XMD1  SUM   AVG    VDD   VDD  sg13_lv_pmos  w=10u  l=4u
.ends gm_average

.subckt integrator_c1 VDD VSS N1P N1N N2P N2N VREF
XAVG  VDD  VSS  N1P  N1N  AVG1  gm_average
XRS   VDD  VSS  N1P  N1N  AVG1  N1P  N1N  gm_output  wn=1.785u
XT12  VDD  VSS  N1P  N1N  AVG1  N2N  N2P  gm_output  wn=1.5u
* a common-mode sense device drains into an inner net
XDS1  SENSE  N1P  VSS  VSS  sg13_lv_nmos  w=6u  l=6u
.ends integrator_c1

.subckt integrator_l2 VDD VSS N2P N2N N1P N1N N3P N3N VREF
XAVG  VDD  VSS  N2P  N2N  AVG2  gm_average
XT21  VDD  VSS  N2P  N2N  AVG2  N1P  N1N
+     gm_output  wn=2.575u
XLP1  N2N  N2P   LP1  VSS  sg13_lv_nmos  w=0.555u l=2u
XLP2  LP1  N2P   VSS  VSS  sg13_lv_nmos  w=0.555u l=2u
.ends integrator_l2

.subckt integrator_c3 VDD VSS N3P N3N N2P N2N N1P N1N IOUTP IOUTN VREF
XAVG  VDD  VSS  N3P  N3N  AVG3  gm_average
XOA   VDD  VSS  N3P  N3N  AVG3  IOUTN  IOUTP  gm_output  wn=1.964u
.ends integrator_c3
