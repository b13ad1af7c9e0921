* power.sp  supply power after power-up, no signal
.include ../spice/ladder_filter.spice
.include fixture.spice
.include trim_lines.spice

Vdd      vdd      0        pwl(0 0 1u {vdd})
Iin      iinn     iinp     dc 0

.option method=gear reltol=1e-4
.save i(vdd) v(vdd)
.control
* The tuning loop is still settling at 10 us, where the supply current
* reads 5 % low; every loop has settled by 20 us (startup bench).
tran 20n 50u 0 100n
meas tran supply_a avg i(vdd) from=40u to=50u
let p_mw = -1e3 * supply_a * v(vdd)[length(v(vdd)) - 1]
print p_mw
.endc
.end
