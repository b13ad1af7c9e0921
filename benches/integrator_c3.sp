* integrator_c3.sp  node 3 pole of integrator_c3
* ----------------------------------------------------------------------
* integrator_c3.sp  node 3 pole with real bias and tuning
* ----------------------------------------------------------------------
.include ../spice/integrator_c3.spice
.include integrator_fixture.spice
.option method=gear reltol=1e-4

Vdd      vdd      0        {vdd}

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
Xdut     vdd 0 n3p n3n n2p n2n n1p n1n ioutp ioutn
+        vtune nbias pbias                            integrator_c3

* start of Newton, fitted as in the fixture
.nodeset v(n3n)={0.473 - 0.05*(vdd - 1.2)}                      v(n3p)={0.473 - 0.05*(vdd - 1.2)}
+        v(xdut.avg3)={0.660 + 1.13*(vdd - 1.2)}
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
