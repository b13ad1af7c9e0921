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
* The bias takes up to 8 us to start at ss and 85 C, and the loop settles
* within 5 us of it, so the fast ramp leaves a 10 us window from 20 us on.
* Steps of at most 20 ns: with 50 ns the fast ramp at fast_cold stops on
* the time step while NBIAS rises (Design failures, 7.9).
tran 10n 30u 0 20n
let last = length(time) - 1
let iref_ua = 1e6 * i(vref)[last]
let vtune_v = v(xdut.vtune)[last]
set fast_v = $&vtune_v
let late = time ge (time[last] - 10u)
let held = v(xdut.vtune) * late + vtune_v * (1 - late)
let vtune_pp_mv = 1e3 * (vecmax(held) - vecmin(held))
print iref_ua
print vtune_v
print vtune_pp_mv

alterparam ramp = 100u
reset
tran 50n 140u 0 200n
let last = length(time) - 1
let iref_ua = 1e6 * i(vref)[last]
let vtune_v = v(xdut.vtune)[last]
let late = time ge (time[last] - 10u)
let held = v(xdut.vtune) * late + vtune_v * (1 - late)
let vtune_pp_mv = 1e3 * (vecmax(held) - vecmin(held))
print iref_ua
print vtune_v
print vtune_pp_mv

let vtune_ramp_difference_mv = 1e3 * abs($fast_v - vtune_v)
print vtune_ramp_difference_mv
.endc
.end
