* ----------------------------------------------------------------------
* gm_output.spice  one output of the transconductor
* ----------------------------------------------------------------------

.subckt gm_output VDD VSS INP INN AVG OUTP OUTN wn=1u lenn=1u wp=10u lenp=2u

* pair copy
* unit 1u/1u gives G at VTUNE, scaled by wn for fractional outputs
XMP  OUTP  INP  VSS  VSS  sg13_lv_nmos  w={wn}  l={lenn}  ng=1  as={wn*0.34u}  ad={wn*0.34u}  ps={2*(wn+0.34u)}  pd={2*(wn+0.34u)}
* unit 1u/1u gives G at VTUNE, scaled by wn for fractional outputs
XMN  OUTN  INN  VSS  VSS  sg13_lv_nmos  w={wn}  l={lenn}  ng=1  as={wn*0.34u}  ad={wn*0.34u}  ps={2*(wn+0.34u)}  pd={2*(wn+0.34u)}

* average sources
* half the averaging diode, scaled by wp with the pair copy
XSP  OUTP  AVG  VDD  VDD  sg13_lv_pmos  w={wp}  l={lenp}  ng=1  as={wp*0.34u}  ad={wp*0.34u}  ps={2*(wp+0.34u)}  pd={2*(wp+0.34u)}
* half the averaging diode, scaled by wp with the pair copy
XSN  OUTN  AVG  VDD  VDD  sg13_lv_pmos  w={wp}  l={lenp}  ng=1  as={wp*0.34u}  ad={wp*0.34u}  ps={2*(wp+0.34u)}  pd={2*(wp+0.34u)}

.ends gm_output
