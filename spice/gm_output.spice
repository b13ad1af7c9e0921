* ----------------------------------------------------------------------
* gm_output.spice  one output of the transconductor
* ----------------------------------------------------------------------

.subckt gm_output VDD VSS INP INN AVG OUTP OUTN wn=0.82u lenn=1u wp=10u lenp=2u

* pair copy
XMP  OUTP  INP  VSS  VSS  sg13_lv_nmos  w={wn}  l={lenn}  ng=1  as={wn*0.34u}  ad={wn*0.34u}  ps={2*(wn+0.34u)}  pd={2*(wn+0.34u)}
* unit 0.82u/1u sets G, scaled by wn
XMN  OUTN  INN  VSS  VSS  sg13_lv_nmos  w={wn}  l={lenn}  ng=1  as={wn*0.34u}  ad={wn*0.34u}  ps={2*(wn+0.34u)}  pd={2*(wn+0.34u)}
* unit 0.82u/1u sets G, scaled by wn

* average sources, half the averaging diode
XSP  OUTP  AVG  VDD  VDD  sg13_lv_pmos  w={wp}  l={lenp}  ng=1  as={wp*0.34u}  ad={wp*0.34u}  ps={2*(wp+0.34u)}  pd={2*(wp+0.34u)}
* unit 10u/2u, IC 9 at typical
XSN  OUTN  AVG  VDD  VDD  sg13_lv_pmos  w={wp}  l={lenp}  ng=1  as={wp*0.34u}  ad={wp*0.34u}  ps={2*(wp+0.34u)}  pd={2*(wp+0.34u)}
* unit 10u/2u, IC 9 at typical

.ends gm_output
