* psrr.sp  differential output for 10 mV supply ripple at 1 MHz
.include ../spice/ladder_filter.spice
.include fixture.spice

Vdd      vdd      0        dc {vdd} ac 0.01
Iin      iinn     iinp     dc 0

.save i(vsensep) i(vsensen)
.control
ac lin 1 1meg 1meg
let out_na = 1e9 * mag(i(vsensep) - i(vsensen))
print out_na
.endc
.end
