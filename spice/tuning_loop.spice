* ----------------------------------------------------------------------
* tuning_loop.spice  master loop that sets VTUNE
* ----------------------------------------------------------------------

.include trim_ladder.spice
.include tuning_replica.spice
.include tuning_amplifier.spice

.subckt tuning_loop VDD VSS
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ NBIAS PBIAS VTUNE

* ----------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------
XLADDER    VDD VSS PBIAS TOP BOTTOM CENTRE TAPP TAPN
+          SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+          SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+          trim_ladder
XREPLICA   VDD VSS TAPP TAPN CENTRE DP DN LOWER RAISE NBIAS PBIAS
+          tuning_replica
XAMPLIFIER VDD VSS DP DN BOTTOM TOP LOWER RAISE NBIAS PBIAS
+          tuning_amplifier

* ----------------------------------------------------------------------
* VTUNE low-pass
* ----------------------------------------------------------------------
* Outside the loop, so it costs no phase. VTUNE drives gates only.
XRF     CENTRE  VTUNE   VSS          rppd          w=2u    l=1200u                                                     $ 155 kOhm
XCF     VTUNE   VSS                  cap_cmim      w=63u   l=63u                                                       $ 6 pF, corner 170 kHz

.ends tuning_loop
