* ----------------------------------------------------------------------
* integrator_fixture.spice  real bias and tuning around one integrator
* ----------------------------------------------------------------------
.include ../spice/bias_generator.spice
.include ../spice/tuning_loop.spice

Xbias    vdd 0 pbias nbias                            bias_generator
Xtune    vdd 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+        sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+        nbias pbias vtune                            tuning_loop

* Newton finds the operating point only from a start near it, and falls
* back to a transient one otherwise. The start follows the supply,
* because the bias lines move by up to 0.24 V over the corners. It was
* fitted to the benches' own operating points at the three corners.
.nodeset v(nbias)={0.476 + 0.08*(vdd - 1.2)}                    v(pbias)={0.616 + 1.00*(vdd - 1.2)}
+        v(vtune)={0.476 - 0.11*(vdd - 1.2)}
+        v(xtune.bottom)={0.383 - 0.39*(vdd - 1.2)}             v(xtune.centre)={0.476 - 0.11*(vdd - 1.2)}
+        v(xtune.dn)={0.479 - 0.10*(vdd - 1.2)}                 v(xtune.dp)={0.479 - 0.10*(vdd - 1.2)}
+        v(xtune.lower)={1.200 + 1.00*(vdd - 1.2)}              v(xtune.tapn)={0.404 - 0.32*(vdd - 1.2)}
+        v(xtune.tapp)={0.549 + 0.11*(vdd - 1.2)}               v(xtune.top)={0.570 + 0.18*(vdd - 1.2)}
+        v(xtune.xamplifier.drive)={0.373 - 0.42*(vdd - 1.2)}   v(xtune.xamplifier.first)={0.775 + 1.52*(vdd - 1.2)}
+        v(xtune.xamplifier.mirror)={0.779 + 1.27*(vdd - 1.2)}  v(xtune.xamplifier.tail)={0.276 + 0.37*(vdd - 1.2)}
+        v(xtune.xamplifier.zero)={0.775 + 1.52*(vdd - 1.2)}    v(xtune.xreplica.load)={0.740 + 1.34*(vdd - 1.2)}
+        v(xtune.xreplica.sense)={0.623 + 1.00*(vdd - 1.2)}     v(xtune.xreplica.mean)={0.629 + 1.02*(vdd - 1.2)}
+        v(xtune.xreplica.turn)={0.431 + 0.16*(vdd - 1.2)}      v(xtune.xreplica.stail)={0.237 + 0.32*(vdd - 1.2)}

* ----------------------------------------------------------------------
* Trim lines, code 8 unless a bench sets it
* ----------------------------------------------------------------------
.include trim_lines.spice
