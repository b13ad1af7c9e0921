* function.sp  1 MHz passband tone through the whole circuit after power-up
.include ../spice/ladder_filter.spice
.include fixture.spice
.include trim_lines.spice

* 2 uA on the floating source is 4 uA peak of differential current
Vdd      vdd      0        pwl(0 0 1u {vdd})
Iin      iinn     iinp     dc 0 sin(0 2u 1meg)

.option method=gear reltol=1e-4
.save i(vsensep) i(vsensen)
.control
tran 5n 40u 0 10n
let out = i(vsensep) - i(vsensen)
meas tran out_mean avg out from=30u to=40u
meas tran out_rms rms out from=30u to=40u
let tone_rms = sqrt(out_rms^2 - out_mean^2)
let gain_db = 20 * log10(tone_rms / (4u / sqrt(2)))
print gain_db
.endc
.end
