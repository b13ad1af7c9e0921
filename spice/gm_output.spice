* ----------------------------------------------------------------------
* gm_output.spice  one output of the transconductor
* ----------------------------------------------------------------------

.subckt gm_output VDD VSS INP INN AVG OUTP OUTN wn=1.5u lenn=1.5u wp=7.5u lenp=3u ngp=1

* pair copy
* Each copy is drawn as two halves in common centroid, and the replica
* is built of the same halves, so that the narrow-width drift of G over
* temperature is tracked.
* half of a unit 1.5u/1.5u, scaled by wn for fractional outputs, L for flicker noise
XMPA  OUTP  INP  VSS  VSS  sg13_lv_nmos  w={wn/2}  l={lenn}  ng=1  as={wn*0.17u}  ad={wn*0.17u}  ps={wn+0.68u}  pd={wn+0.68u}
XMPB  OUTP  INP  VSS  VSS  sg13_lv_nmos  w={wn/2}  l={lenn}  ng=1  as={wn*0.17u}  ad={wn*0.17u}  ps={wn+0.68u}  pd={wn+0.68u}
* half of a unit, other phase
XMNA  OUTN  INN  VSS  VSS  sg13_lv_nmos  w={wn/2}  l={lenn}  ng=1  as={wn*0.17u}  ad={wn*0.17u}  ps={wn+0.68u}  pd={wn+0.68u}
XMNB  OUTN  INN  VSS  VSS  sg13_lv_nmos  w={wn/2}  l={lenn}  ng=1  as={wn*0.17u}  ad={wn*0.17u}  ps={wn+0.68u}  pd={wn+0.68u}

* average sources
* half the averaging diode, scaled by wp with the pair copy, ngp fingers of at most 8 um
XSP  OUTP  AVG  VDD  VDD  sg13_lv_pmos  w={wp}  l={lenp}  ng={ngp}  as={wp*0.34u}  ad={wp*0.34u}  ps={2*(wp+ngp*0.34u)}  pd={2*(wp+ngp*0.34u)}
* half the averaging diode, scaled by wp with the pair copy, ngp fingers of at most 8 um
XSN  OUTN  AVG  VDD  VDD  sg13_lv_pmos  w={wp}  l={lenp}  ng={ngp}  as={wp*0.34u}  ad={wp*0.34u}  ps={2*(wp+ngp*0.34u)}  pd={2*(wp+ngp*0.34u)}

.ends gm_output
