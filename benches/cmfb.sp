* cmfb.sp  phase margin of the three common-mode loops in place
.include ../spice/ladder_filter.spice
.include fixture.spice

Vdd      vdd      0        {vdd}
Iin      iinn     iinp     dc 0

* ----------------------------------------------------------------------
* Common-mode test currents
* ----------------------------------------------------------------------
* AC only, so the operating point is that of the filter alone
Itp1     0        iinp                     dc 0 ac 1
Itn1     0        iinn                     dc 0 ac 1
Itp2     0        xdut.xcore.n2p           dc 0 ac 0
Itn2     0        xdut.xcore.n2n           dc 0 ac 0
Itp3     0        xdut.xcore.n3p           dc 0 ac 0
Itn3     0        xdut.xcore.n3n           dc 0 ac 0

* ----------------------------------------------------------------------
* Loop breakers
* ----------------------------------------------------------------------
* Each gain node of a loop gets a capacitor to VSS. At 1 aF it is absent,
* at 1 F it holds the node at AC ground and opens that loop alone. Both
* values leave the DC point unchanged.
Ck1      xdut.xcore.xi1.xcm.gain   0       1e-18
Ck2      xdut.xcore.xi2.xcm.gain   0       1e-18
Ck3      xdut.xcore.xi3.xcm.gain   0       1e-18

.save v(iinp) v(iinn) v(xdut.xcore.n2p) v(xdut.xcore.n2n) v(xdut.xcore.n3p) v(xdut.xcore.n3n)

.control
* node 1, loop closed and loop open
ac dec 20 10k 100meg
alter ck1 = 1
ac dec 20 10k 100meg
alter ck1 = 1e-18
alter @itp1[acmag] = 0
alter @itn1[acmag] = 0

* node 2
alter @itp2[acmag] = 1
alter @itn2[acmag] = 1
ac dec 20 10k 100meg
alter ck2 = 1
ac dec 20 10k 100meg
alter ck2 = 1e-18
alter @itp2[acmag] = 0
alter @itn2[acmag] = 0

* node 3
alter @itp3[acmag] = 1
alter @itn3[acmag] = 1
ac dec 20 10k 100meg
alter ck3 = 1
ac dec 20 10k 100meg

* Blackman's formula gives the return ratio of each gain node from the
* common-mode impedance with the loop closed and with it opened there.
let ret1 = (ac2.v(iinp) + ac2.v(iinn)) / (ac1.v(iinp) + ac1.v(iinn)) - 1
let ret2 = (ac4.v(xdut.xcore.n2p) + ac4.v(xdut.xcore.n2n)) / (ac3.v(xdut.xcore.n2p) + ac3.v(xdut.xcore.n2n)) - 1
let ret3 = (ac6.v(xdut.xcore.n3p) + ac6.v(xdut.xcore.n3n)) / (ac5.v(xdut.xcore.n3p) + ac5.v(xdut.xcore.n3n)) - 1

* unity crossing of each return ratio, interpolated in log magnitude
foreach loop 1 2 3
  let ret = ret$loop
  let gain = abs(ret)
  let phase = 180 / pi * cph(ret)
  let hit = -1
  let k = 1
  while k < length(gain)
    if (hit < 0) & (gain[k] < 1)
      let hit = k
    end
    let k = k + 1
  end
  if (hit > 0) & (gain[0] > 1)
    let upper = ln(gain[hit - 1])
    let lower = ln(gain[hit])
    let fraction = upper / (upper - lower)
    let pm_deg = 180 + phase[hit - 1] + fraction * (phase[hit] - phase[hit - 1])
    print pm_deg
  else
    echo "loop $loop has no unity crossing between 10 kHz and 100 MHz"
  end
end
.endc
.end
