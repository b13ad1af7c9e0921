* ----------------------------------------------------------------------
* ladder_filter.spice  analog top of the anti-alias filter
* ----------------------------------------------------------------------
.include filter_core.spice
.include tuning_loop.spice
.include bias_generator.spice

.subckt ladder_filter VDD VSS IINP IINN IOUTP IOUTN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15

* ----------------------------------------------------------------------
* Bias, tuning and core
* ----------------------------------------------------------------------
Xbias    VDD VSS pbias nbias                          bias_generator
Xtune    VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+        SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+        nbias pbias vtune                            tuning_loop
Xcore    VDD VSS IINP IINN IOUTP IOUTN vtune nbias pbias
+                                                     filter_core

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
* bias and tuning lines run about 300 um from the loop to the core
Cwvtune  vtune    VSS      30f
Cwnbias  nbias    VSS      30f
Cwpbias  pbias    VSS      30f

.ends ladder_filter
