* ----------------------------------------------------------------------
* gm_average.spice  averaging pair and level-shifted mirror diode
* ----------------------------------------------------------------------

.subckt gm_average VDD VSS INP INN AVG NBIAS PBIAS VREF

* averaging pair
* two halves, like a unit pair copy, IC 10 at typical
XMA1A SUM   INP    VSS   VSS  sg13_lv_nmos  w=0.75u l=1.5u ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u
XMA1B SUM   INP    VSS   VSS  sg13_lv_nmos  w=0.75u l=1.5u ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u
* two halves, other phase
XMA2A SUM   INN    VSS   VSS  sg13_lv_nmos  w=0.75u l=1.5u ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u
XMA2B SUM   INN    VSS   VSS  sg13_lv_nmos  w=0.75u l=1.5u ng=1 as=0.255p  ad=0.255p  ps=2.18u   pd=2.18u

* mirror diode
* twice a unit average source, IC 16 at typical, W/L 2.5 for less gm, L 3 um for
* flicker noise; at 4 um its gate load on AVG costs the node-2 loop its margin
XMD1  SUM   AVG    VDD   VDD  sg13_lv_pmos  w=7.5u  l=3u  ng=1  as=2.55p   ad=2.55p   ps=15.68u  pd=15.68u
* second half of the diode, a separate device for matching
XMD2  SUM   AVG    VDD   VDD  sg13_lv_pmos  w=7.5u  l=3u  ng=1  as=2.55p   ad=2.55p   ps=15.68u  pd=15.68u

* level shift
* The diode closes through XRS, and a servo sets the current in it so that
* SUM, the drain of the averaging pair, sits at VREF like the drains of the
* pair copies. A plain diode leaves SUM at VDD - Vsg, which starves the
* averaging pair at ss, 85 C and 1.08 V and at 1.32 V leaves a common-mode
* error of about 1 uA on every output. Every current that the shift draws
* from AVG or SUM is returned to the other node, so the diode still carries
* the pair current alone.
* 100 kOhm, shift range +-0.5 V
XRS   SUM   AVG    VSS   rppd          w=2u   l=770u
* unit sink, 5 uA through XRS from SUM to AVG
XMS   AVG   NBIAS  VSS   VSS  sg13_lv_nmos  w=1u   l=2u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
* unit source, returns the 5 uA to SUM
XMC   SUM   PBIAS  VDD   VDD  sg13_lv_pmos  w=4u   l=2u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u

* shift servo
* ten 4 um fingers, weak inversion, low Vgs keeps the tail saturated
XSA   SUM   SUM    TAIL  VSS  sg13_lv_nmos  w=40u  l=1u  ng=10 as=6.8p    ad=6.8p    ps=43.4u   pd=43.4u
* ten 4 um fingers, matched to XSA
XSB   AVG   VREF   TAIL  VSS  sg13_lv_nmos  w=40u  l=1u  ng=10 as=6.8p    ad=6.8p    ps=43.4u   pd=43.4u
* two unit sinks, 10 uA
XST   TAIL  NBIAS  VSS   VSS  sg13_lv_nmos  w=2u   l=2u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
* two unit sources, return the tail current to AVG
XSS   AVG   PBIAS  VDD   VDD  sg13_lv_pmos  w=8u   l=2u  ng=1  as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u

.ends gm_average
