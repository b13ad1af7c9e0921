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
+        v(vtune)={0.472 - 0.05*(vdd - 1.2)}
+        v(xtune.bottom)={0.377 - 0.35*(vdd - 1.2)}             v(xtune.centre)={0.472 - 0.05*(vdd - 1.2)}
+        v(xtune.dn)={0.476 - 0.05*(vdd - 1.2)}                 v(xtune.dp)={0.479 - 0.04*(vdd - 1.2)}
+        v(xtune.lower)={1.200 + 1.00*(vdd - 1.2)}              v(xtune.tapn)={0.398 - 0.28*(vdd - 1.2)}
+        v(xtune.tapp)={0.546 + 0.18*(vdd - 1.2)}               v(xtune.xamplifier.drive)={0.366 - 0.38*(vdd - 1.2)}
+        v(xtune.xamplifier.first)={0.585 + 0.51*(vdd - 1.2)}   v(xtune.xamplifier.mirror)={0.676 + 0.94*(vdd - 1.2)}
+        v(xtune.xamplifier.tail)={0.286 + 0.40*(vdd - 1.2)}    v(xtune.xamplifier.zero)={0.585 + 0.51*(vdd - 1.2)}
+        v(xtune.xreplica.load)={0.519 + 1.32*(vdd - 1.2)}      v(xtune.xreplica.smir)={0.764 + 1.27*(vdd - 1.2)}
+        v(xtune.xreplica.sout)={0.930 + 1.18*(vdd - 1.2)}      v(xtune.xreplica.stail)={0.306 + 0.44*(vdd - 1.2)}

* ----------------------------------------------------------------------
* Trim lines, code 8 unless a bench sets it
* ----------------------------------------------------------------------
.include trim_lines.spice
