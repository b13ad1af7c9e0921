* ----------------------------------------------------------------------
* gm_average.spice  averaging pair and level-shifted mirror diode
* ----------------------------------------------------------------------

.subckt gm_average VDD VSS INP INN AVG NBIAS PBIAS

* averaging pair
XMA1  SUM  INP    VSS  VSS  sg13_lv_nmos  w=0.82u  l=1u  ng=1  as=0.279p  ad=0.279p  ps=2.32u   pd=2.32u
* same W and L as every pair copy
XMA2  SUM  INN    VSS  VSS  sg13_lv_nmos  w=0.82u  l=1u  ng=1  as=0.279p  ad=0.279p  ps=2.32u   pd=2.32u
* same W and L as every pair copy

* mirror diode, twice the unit source
XMD1  SUM  AVG    VDD  VDD  sg13_lv_pmos  w=10u    l=2u  ng=1  as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
* IC 9 at typical, L for gds and flicker noise
XMD2  SUM  AVG    VDD  VDD  sg13_lv_pmos  w=10u    l=2u  ng=1  as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
* second half of the diode, repeated for matching

* level shift
* SUM sits one resistor drop above AVG, which keeps the averaging pair
* saturated at ss, 85 C and 1.08 V where a plain diode would not. The
* shift current is drawn at AVG and put back at SUM, so the diode still
* carries only the pair current.
XRS   SUM  AVG    VSS  rppd          w=2u     l=230u
* 30 kOhm, 0.15 V at 5 uA
XMS   AVG  NBIAS  VSS  VSS  sg13_lv_nmos  w=1u     l=2u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* unit sink, 5 uA
XMC   SUM  PBIAS  VDD  VDD  sg13_lv_pmos  w=4u     l=2u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
* unit source, returns the shift current

.ends gm_average
