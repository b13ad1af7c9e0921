* ----------------------------------------------------------------------
* filter_core.spice  third-order elliptic ladder core
* ----------------------------------------------------------------------

.include integrator_c1.spice
.include integrator_l2.spice
.include integrator_c3.spice

.subckt filter_core VDD VSS IINP IINN IOUTP IOUTN VTUNE NBIAS PBIAS

XI1  VDD  VSS  IINP  IINN  N2P   N2N   VTUNE  NBIAS  PBIAS  integrator_c1
XI2  VDD  VSS  N2P   N2N   IINP  IINN  N3P    N3N    VTUNE  NBIAS  PBIAS  integrator_l2
XI3  VDD  VSS  N3P   N3N   N2P   N2N   IINP   IINN   IOUTP  IOUTN  VTUNE  NBIAS  PBIAS  integrator_c3

.ends filter_core
