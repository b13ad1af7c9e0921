* startup.sp  bias and tuning voltage after a fast and a slow supply ramp
.include ../spice/ladder_filter.spice
.include fixture.spice
.include trim_lines.spice

.param ramp = 1u
Vdd      vdd      0        pwl(0 0 {ramp} {vdd})
Iin      iinn     iinp     dc 0

* reference current, read in a unit copy of the bias sink
Vref     vdd      ref      0
XMref    ref xdut.nbias 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.option method=gear reltol=1e-4
.save i(vref) v(xdut.vtune)
.control
tran 10n 20u 0 50n
let iref_ua = 1e6 * i(vref)[length(i(vref)) - 1]
let vtune_v = v(xdut.vtune)[length(v(xdut.vtune)) - 1]
print iref_ua
print vtune_v

alterparam ramp = 100u
reset
tran 50n 140u 0 200n
let iref_ua = 1e6 * i(vref)[length(i(vref)) - 1]
let vtune_v = v(xdut.vtune)[length(v(xdut.vtune)) - 1]
print iref_ua
print vtune_v
.endc
.end
