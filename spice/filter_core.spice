* ----------------------------------------------------------------------
* filter_core.spice  third-order elliptic ladder of three integrators
* ----------------------------------------------------------------------

.include integrator_c1.spice
.include integrator_l2.spice
.include integrator_c3.spice

.subckt filter_core VDD VSS IINP IINN IOUTP IOUTN VTUNE NBIAS PBIAS

* node 1 is the input
XI1  VDD  VSS  IINP  IINN  N2P   N2N   VTUNE  NBIAS  PBIAS  integrator_c1
XI2  VDD  VSS  N2P   N2N   IINP  IINN  N3P    N3N    VTUNE  NBIAS  PBIAS  integrator_l2
XI3  VDD  VSS  N3P   N3N   N2P   N2N   IINP   IINN   IOUTP  IOUTN  VTUNE  NBIAS  PBIAS  integrator_c3

* node nets cross the core, about 150 um each
CWN1P  IINP  VSS  15f
CWN1N  IINN  VSS  15f
CWN2P  N2P   VSS  15f
CWN2N  N2N   VSS  15f
CWN3P  N3P   VSS  15f
CWN3N  N3N   VSS  15f

.ends filter_core
