* cmfb.sp  phase margin of the three common-mode loops in place
.include ../spice/ladder_filter.spice
.include fixture.spice

Vdd      vdd      0        {vdd}
Iin      iinn     iinp     dc 0

* ----------------------------------------------------------------------
* Test currents
* ----------------------------------------------------------------------
* All are AC only and the circuit itself is never altered, so every
* analysis starts from the same operating point. Opening a loop with a
* large capacitor gives the same return ratio in theory, but it changes
* the operating-point search, which then settles elsewhere at the slow
* corner.
Itp1     0        iinp                      dc 0 ac 1
Itn1     0        iinn                      dc 0 ac 1
Itg1     0        xdut.xcore.xi1.xcm.gain   dc 0 ac 0
Itp2     0        xdut.xcore.n2p            dc 0 ac 0
Itn2     0        xdut.xcore.n2n            dc 0 ac 0
Itg2     0        xdut.xcore.xi2.xcm.gain   dc 0 ac 0
Itp3     0        xdut.xcore.n3p            dc 0 ac 0
Itn3     0        xdut.xcore.n3n            dc 0 ac 0
Itg3     0        xdut.xcore.xi3.xcm.gain   dc 0 ac 0

.save v(iinp) v(iinn) v(xdut.xcore.n2p) v(xdut.xcore.n2n) v(xdut.xcore.n3p) v(xdut.xcore.n3n)
+ v(xdut.xcore.xi1.xcm.gain) v(xdut.xcore.xi2.xcm.gain) v(xdut.xcore.xi3.xcm.gain)

.control
* node 1: common-mode current into the node pair, then into the gain node
ac dec 20 10k 100meg
alter @itp1[acmag] = 0
alter @itn1[acmag] = 0
alter @itg1[acmag] = 1
ac dec 20 10k 100meg
alter @itg1[acmag] = 0

* node 2
alter @itp2[acmag] = 1
alter @itn2[acmag] = 1
ac dec 20 10k 100meg
alter @itp2[acmag] = 0
alter @itn2[acmag] = 0
alter @itg2[acmag] = 1
ac dec 20 10k 100meg
alter @itg2[acmag] = 0

* node 3
alter @itp3[acmag] = 1
alter @itn3[acmag] = 1
ac dec 20 10k 100meg
alter @itp3[acmag] = 0
alter @itn3[acmag] = 0
alter @itg3[acmag] = 1
ac dec 20 10k 100meg

* The node common mode and the gain node form a two-port. The return
* ratio of the loop through both is -z12 z21 / (z11 z22), which is what
* opening the loop at either port and comparing impedances would give.
let ret1 = -(ac2.v(iinp) + ac2.v(iinn)) * ac1.v(xdut.xcore.xi1.xcm.gain) / ((ac1.v(iinp) + ac1.v(iinn)) * ac2.v(xdut.xcore.xi1.xcm.gain))
let ret2 = -(ac4.v(xdut.xcore.n2p) + ac4.v(xdut.xcore.n2n)) * ac3.v(xdut.xcore.xi2.xcm.gain) / ((ac3.v(xdut.xcore.n2p) + ac3.v(xdut.xcore.n2n)) * ac4.v(xdut.xcore.xi2.xcm.gain))
let ret3 = -(ac6.v(xdut.xcore.n3p) + ac6.v(xdut.xcore.n3n)) * ac5.v(xdut.xcore.xi3.xcm.gain) / ((ac5.v(xdut.xcore.n3p) + ac5.v(xdut.xcore.n3n)) * ac6.v(xdut.xcore.xi3.xcm.gain))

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
