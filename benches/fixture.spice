* ----------------------------------------------------------------------
* fixture.spice  source and ADC load around the filter
* ----------------------------------------------------------------------
* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
* Each bench brings its own supply source Vdd on net vdd.
Xdut     vdd 0 iinp iinn ioutp ioutn
+        sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+        sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+        ladder_filter

* ----------------------------------------------------------------------
* Source, 1 MOhm and 0.25 pF per side
* ----------------------------------------------------------------------
* The source's own noise is not the filter's, so its resistors are noiseless.
Rsrcp    iinp     0        1meg     noisy=0
Csrcp    iinp     0        0.25p
Rsrcn    iinn     0        1meg     noisy=0
Csrcn    iinn     0        0.25p

* ----------------------------------------------------------------------
* ADC input, 2 kOhm and 1 pF per side to 0.6 V
* ----------------------------------------------------------------------
Vsensep  ioutp    adcp     0
Radcp    adcp     vadc     2k       noisy=0
Cadcp    adcp     vadc     1p
Vsensen  ioutn    adcn     0
Radcn    adcn     vadc     2k       noisy=0
Cadcn    adcn     vadc     1p
Vadc     vadc     0        0.6
