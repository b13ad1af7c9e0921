* function.sp  1 MHz passband tone through the whole circuit after power-up
.include ../spice/ladder_filter.spice
.include fixture.spice
.include trim_drive.spice

* 2 uA on the floating source is 4 uA peak of differential current
Vdd      vdd      0        pwl(0 0 1u {vdd})
Iin      iinn     iinp     dc 0 sin(0 2u 1meg)

.csparam supply = {vdd}

.option method=gear reltol=1e-4
.save i(vsensep) i(vsensen)
+     v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+     v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
.control
tran 5n 40u 0 10n

* passband gain
let out = i(vsensep) - i(vsensen)
meas tran out_mean avg out from=30u to=40u
meas tran out_rms rms out from=30u to=40u
let tone_rms = sqrt(out_rms^2 - out_mean^2)
let gain_db = 20 * log10(tone_rms / (4u / sqrt(2)))
print gain_db

* SEL lines off code 8
* A failed measure keeps its old value in this loop, so each is preset
* to -1 kV. A window past the last time point reads 0 without failing,
* so the run must reach 40 us. A line holds its state above 90 % or
* below 10 % of the supply.
let sel_faults = 0
let failed = 0
if time[length(time) - 1] < 40u - 1n
  let failed = 1
end
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sel_min = -1k
  let sel_max = -1k
  meas tran sel_min min v(sel$line) from=1.2u to=40u
  meas tran sel_max max v(sel$line) from=1.2u to=40u
  if sel_min < -1 | sel_max < -1
    let failed = failed + 1
  end
  if $line = 8
    if sel_min < 0.9 * supply
      let sel_faults = sel_faults + 1
    end
  else
    if sel_max > 0.1 * supply
      let sel_faults = sel_faults + 1
    end
  end
end
if failed = 0
  print sel_faults
else
  echo "Error: SEL lines not measured"
end
.endc
.end
