* integrator_l2.sp  unity-gain frequency of integrator_l2
* ----------------------------------------------------------------------
* integrator_l2.sp  node 2 unity gain with real bias and tuning
* ----------------------------------------------------------------------
.include ../spice/integrator_l2.spice
.include integrator_fixture.spice
.option method=gear reltol=1e-4

Vdd      vdd      0        {vdd}

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
Xdut     vdd 0 n2p n2n n1p n1n n3p n3n
+        vtune nbias pbias                            integrator_l2

* start of Newton, fitted as in the fixture
.nodeset v(n2n)={0.473 - 0.05*(vdd - 1.2)}                      v(n2p)={0.473 - 0.05*(vdd - 1.2)}
+        v(xdut.avg2)={0.660 + 1.13*(vdd - 1.2)}
+        v(xdut.ln1)={0.126 + 0.37*(vdd - 1.2)}                 v(xdut.ln2)={0.080 + 0.25*(vdd - 1.2)}
+        v(xdut.ln3)={0.048 + 0.15*(vdd - 1.2)}                 v(xdut.ln4)={0.022 + 0.07*(vdd - 1.2)}
+        v(xdut.lp1)={0.126 + 0.37*(vdd - 1.2)}                 v(xdut.lp2)={0.080 + 0.25*(vdd - 1.2)}
+        v(xdut.lp3)={0.048 + 0.15*(vdd - 1.2)}                 v(xdut.lp4)={0.022 + 0.07*(vdd - 1.2)}
+        v(xdut.xavg.sum)={0.509 + 0.15*(vdd - 1.2)}            v(xdut.xavg.tail)={0.260 + 0.66*(vdd - 1.2)}
+        v(xdut.xcm.cascode)={0.543 - 0.93*(vdd - 1.2)}         v(xdut.xcm.cascode_bias)={0.553 + 0.62*(vdd - 1.2)}
+        v(xdut.xcm.gain)={0.682 + 1.22*(vdd - 1.2)}            v(xdut.xcm.mirror)={0.268 - 0.38*(vdd - 1.2)}
+        v(xdut.xcm.mirror_low)={0.272 - 0.32*(vdd - 1.2)}      v(xdut.xcm.reference)={0.586 + 1.21*(vdd - 1.2)}
+        v(xdut.xcm.reference_top)={0.979 + 0.18*(vdd - 1.2)}   v(xdut.xcm.sense)={0.585 + 1.21*(vdd - 1.2)}
+        v(xdut.xcm.sense_top)={0.980 + 0.20*(vdd - 1.2)}       v(xdut.xcm.sinkn)={0.068 + 0.19*(vdd - 1.2)}
+        v(xdut.xcm.sinkp)={0.068 + 0.19*(vdd - 1.2)}           v(xdut.xcm.zero)={0.682 + 1.22*(vdd - 1.2)}

* ----------------------------------------------------------------------
* Source, 1 MOhm and 0.25 pF per side
* ----------------------------------------------------------------------
Iin      n2n      n2p      dc 0 ac 1
Rsrcp    n2p      0        1meg     noisy=0
Csrcp    n2p      0        0.25p
Rsrcn    n2n      0        1meg     noisy=0
Csrcn    n2n      0        0.25p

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
* Node 3 as the ADC input, 2 kOhm and 1 pF per side to 0.6 V
* ----------------------------------------------------------------------
Vs3p     n3p      adc3p    0
Rs3p     adc3p    vload    2k       noisy=0
Cs3p     adc3p    vload    1p
Vs3n     n3n      adc3n    0
Rs3n     adc3n    vload    2k       noisy=0
Cs3n     adc3n    vload    1p

Vload    vload    0        0.6

.save i(vs1p) i(vs1n)

.control
set num_threads=1
ac dec 50 10k 1g

* ----------------------------------------------------------------------
* Unity gain of node 1 current over input current
* ----------------------------------------------------------------------
let ratio = abs((i(vs1p) - i(vs1n)) / 2)
let target = 1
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
  let unity_mhz = exp(f1 + fraction * (f2 - f1)) / 1e6
  let gain_lf = ratio[0]
  print gain_lf
  print unity_mhz
else
  echo "no unity crossing between 10 kHz and 1 GHz"
end
.endc
.end
