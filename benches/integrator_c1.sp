* integrator_c1.sp  node 1 pole of integrator_c1
* ----------------------------------------------------------------------
* integrator_c1.sp  node 1 pole with real bias and tuning
* ----------------------------------------------------------------------
.include ../spice/integrator_c1.spice
.include integrator_fixture.spice
.option method=gear reltol=1e-4

Vdd      vdd      0        {vdd}

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
Xdut     vdd 0 n1p n1n n2p n2n vtune nbias pbias      integrator_c1

* start of Newton, fitted as in the fixture
.nodeset v(n1n)={0.473 - 0.05*(vdd - 1.2)}                      v(n1p)={0.473 - 0.05*(vdd - 1.2)}
+        v(xdut.avg1)={0.660 + 1.13*(vdd - 1.2)}
+        v(xdut.xavg.sum)={0.509 + 0.15*(vdd - 1.2)}            v(xdut.xavg.tail)={0.260 + 0.66*(vdd - 1.2)}
+        v(xdut.xcm.cascode)={0.543 - 0.93*(vdd - 1.2)}         v(xdut.xcm.cascode_bias)={0.553 + 0.62*(vdd - 1.2)}
+        v(xdut.xcm.gain)={0.687 + 1.24*(vdd - 1.2)}            v(xdut.xcm.mirror)={0.268 - 0.38*(vdd - 1.2)}
+        v(xdut.xcm.mirror_low)={0.272 - 0.32*(vdd - 1.2)}      v(xdut.xcm.reference)={0.586 + 1.21*(vdd - 1.2)}
+        v(xdut.xcm.reference_top)={0.979 + 0.18*(vdd - 1.2)}   v(xdut.xcm.sense)={0.585 + 1.21*(vdd - 1.2)}
+        v(xdut.xcm.sense_top)={0.980 + 0.20*(vdd - 1.2)}       v(xdut.xcm.sinkn)={0.068 + 0.19*(vdd - 1.2)}
+        v(xdut.xcm.sinkp)={0.068 + 0.19*(vdd - 1.2)}           v(xdut.xcm.zero)={0.687 + 1.24*(vdd - 1.2)}

* ----------------------------------------------------------------------
* Source, 1 MOhm and 0.25 pF per side
* ----------------------------------------------------------------------
Iin      n1n      n1p      dc 0 ac 1
Rsrcp    n1p      0        1meg     noisy=0
Csrcp    n1p      0        0.25p
Rsrcn    n1n      0        1meg     noisy=0
Csrcn    n1n      0        0.25p

* ----------------------------------------------------------------------
* Node 2 as the ADC input, 2 kOhm and 1 pF per side to 0.6 V
* ----------------------------------------------------------------------
Vs2p     n2p      adc2p    0
Rs2p     adc2p    vload    2k       noisy=0
Cs2p     adc2p    vload    1p
Vs2n     n2n      adc2n    0
Rs2n     adc2n    vload    2k       noisy=0
Cs2n     adc2n    vload    1p

Vload    vload    0        0.6

.save i(vs2p) i(vs2n)

.control
set num_threads=1
ac dec 50 10k 1g

* ----------------------------------------------------------------------
* Pole of node 2 current over input current
* ----------------------------------------------------------------------
let ratio = abs((i(vs2p) - i(vs2n)) / 2)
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
