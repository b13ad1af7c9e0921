* integrator_c3.sp  node 3 pole of integrator_c3
* ----------------------------------------------------------------------
* integrator_c3.sp  node 3 pole with real bias and tuning
* ----------------------------------------------------------------------
.include ../spice/integrator_c3.spice
.include ../spice/bias_generator.spice
.include ../spice/tuning_loop.spice
.option method=gear reltol=1e-4

Vdd      vdd      0        {vdd}

* ----------------------------------------------------------------------
* Bias, tuning and device under test
* ----------------------------------------------------------------------
Xbias    vdd 0 pbias nbias                            bias_generator
Xtune    vdd 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+        sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+        nbias pbias vtune                            tuning_loop
Xdut     vdd 0 n3p n3n n2p n2n n1p n1n ioutp ioutn
+        vtune nbias pbias                            integrator_c3

* Newton finds the operating point only from a start near it, and falls
* back to a transient one otherwise. The start follows the supply,
* because the bias lines move by up to 0.24 V over the corners. It was
* fitted to this bench's own operating point at the three corners.
.nodeset v(n3n)={0.473 - 0.05*(vdd - 1.2)}                      v(n3p)={0.473 - 0.05*(vdd - 1.2)}
+        v(nbias)={0.476 + 0.08*(vdd - 1.2)}                    v(pbias)={0.616 + 1.00*(vdd - 1.2)}
+        v(vtune)={0.472 - 0.05*(vdd - 1.2)}                    v(xdut.avg3)={0.660 + 1.13*(vdd - 1.2)}
+        v(xdut.xavg.sum)={0.509 + 0.15*(vdd - 1.2)}            v(xdut.xavg.tail)={0.260 + 0.66*(vdd - 1.2)}
+        v(xdut.xcm.cascode)={0.543 - 0.93*(vdd - 1.2)}         v(xdut.xcm.cascode_bias)={0.553 + 0.62*(vdd - 1.2)}
+        v(xdut.xcm.gain)={0.687 + 1.24*(vdd - 1.2)}            v(xdut.xcm.mirror)={0.268 - 0.38*(vdd - 1.2)}
+        v(xdut.xcm.mirror_low)={0.272 - 0.32*(vdd - 1.2)}      v(xdut.xcm.reference)={0.586 + 1.21*(vdd - 1.2)}
+        v(xdut.xcm.reference_top)={0.979 + 0.18*(vdd - 1.2)}   v(xdut.xcm.sense)={0.585 + 1.21*(vdd - 1.2)}
+        v(xdut.xcm.sense_top)={0.980 + 0.20*(vdd - 1.2)}       v(xdut.xcm.sinkn)={0.068 + 0.19*(vdd - 1.2)}
+        v(xdut.xcm.sinkp)={0.068 + 0.19*(vdd - 1.2)}           v(xdut.xcm.zero)={0.687 + 1.24*(vdd - 1.2)}
+        v(xtune.bottom)={0.377 - 0.35*(vdd - 1.2)}             v(xtune.centre)={0.472 - 0.05*(vdd - 1.2)}
+        v(xtune.dn)={0.476 - 0.05*(vdd - 1.2)}                 v(xtune.dp)={0.479 - 0.04*(vdd - 1.2)}
+        v(xtune.lower)={1.200 + 1.00*(vdd - 1.2)}              v(xtune.tapn)={0.398 - 0.28*(vdd - 1.2)}
+        v(xtune.tapp)={0.546 + 0.18*(vdd - 1.2)}               v(xtune.xamplifier.drive)={0.366 - 0.38*(vdd - 1.2)}
+        v(xtune.xamplifier.first)={0.585 + 0.51*(vdd - 1.2)}   v(xtune.xamplifier.mirror)={0.676 + 0.94*(vdd - 1.2)}
+        v(xtune.xamplifier.tail)={0.286 + 0.40*(vdd - 1.2)}    v(xtune.xamplifier.zero)={0.585 + 0.51*(vdd - 1.2)}
+        v(xtune.xreplica.load)={0.519 + 1.32*(vdd - 1.2)}      v(xtune.xreplica.smir)={0.764 + 1.27*(vdd - 1.2)}
+        v(xtune.xreplica.sout)={0.930 + 1.18*(vdd - 1.2)}      v(xtune.xreplica.stail)={0.306 + 0.44*(vdd - 1.2)}

* ----------------------------------------------------------------------
* Trim code 8 from 1 kOhm logic outputs
* ----------------------------------------------------------------------
Rsel0    sel0     0        1k
Rsel1    sel1     0        1k
Rsel2    sel2     0        1k
Rsel3    sel3     0        1k
Rsel4    sel4     0        1k
Rsel5    sel5     0        1k
Rsel6    sel6     0        1k
Rsel7    sel7     0        1k
Rsel8    sel8     vdd      1k
Rsel9    sel9     0        1k
Rsel10   sel10    0        1k
Rsel11   sel11    0        1k
Rsel12   sel12    0        1k
Rsel13   sel13    0        1k
Rsel14   sel14    0        1k
Rsel15   sel15    0        1k

* ----------------------------------------------------------------------
* Source, 1 MOhm and 0.25 pF per side
* ----------------------------------------------------------------------
Iin      n3n      n3p      dc 0 ac 1
Rsrcp    n3p      0        1meg     noisy=0
Csrcp    n3p      0        0.25p
Rsrcn    n3n      0        1meg     noisy=0
Csrcn    n3n      0        0.25p

* ----------------------------------------------------------------------
* Node 2 as the ADC input, 2 kOhm and 1 pF per side to 0.6 V
* ----------------------------------------------------------------------
Vs2p     n2p      adc2p    0
Rs2p     adc2p    vload    2k       noisy=0
Cs2p     adc2p    vload    1p
Vs2n     n2n      adc2n    0
Rs2n     adc2n    vload    2k       noisy=0
Cs2n     adc2n    vload    1p

* ----------------------------------------------------------------------
* Node 1 as the ADC input, 2 kOhm and 1 pF per side to 0.6 V
* ----------------------------------------------------------------------
Vs1p     n1p      adc1p    0
Rs1p     adc1p    vload    2k       noisy=0
Cs1p     adc1p    vload    1p
Vs1n     n1n      adc1n    0
Rs1n     adc1n    vload    2k       noisy=0
Cs1n     adc1n    vload    1p

* ----------------------------------------------------------------------
* Output as the ADC input, 2 kOhm and 1 pF per side to 0.6 V
* ----------------------------------------------------------------------
Vsop     ioutp    adcop    0
Rsop     adcop    vload    2k       noisy=0
Csop     adcop    vload    1p
Vson     ioutn    adcon    0
Rson     adcon    vload    2k       noisy=0
Cson     adcon    vload    1p

Vload    vload    0        0.6

.save i(vsop) i(vson)

.control
set num_threads=1
ac dec 50 10k 1g

* ----------------------------------------------------------------------
* Pole of output current over input current
* ----------------------------------------------------------------------
let ratio = abs((i(vsop) - i(vson)) / 2)
let target = ratio[0] / sqrt(2)
let hit = -1
let k = 1
while k < length(ratio)
  if (hit < 0) & (ratio[k] < target)
    let hit = k
  end
  let k = k + 1
end
if (hit > 0) & (ratio[0] > target)
  let upper = ln(ratio[hit - 1] / target)
  let lower = ln(ratio[hit] / target)
  let fraction = upper / (upper - lower)
  let f1 = ln(real(frequency[hit - 1]))
  let f2 = ln(real(frequency[hit]))
  let pole_mhz = exp(f1 + fraction * (f2 - f1)) / 1e6
  let gain_lf = ratio[0]
  print gain_lf
  print pole_mhz
else
  echo "no -3 dB point between 10 kHz and 1 GHz"
end
.endc
.end
