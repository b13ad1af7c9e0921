* ----------------------------------------------------------------------
* trim_lines.spice  trim code on the SEL lines, one 1 kOhm output each
* ----------------------------------------------------------------------
.param code = 8

* Each line is a logic output of 1 kOhm that follows the supply at power-up.
Rsel0h   sel0     vdd      {code == 0 ? 1e3 : 1e12}
Rsel0l   sel0     0        {code == 0 ? 1e12 : 1e3}
Rsel1h   sel1     vdd      {code == 1 ? 1e3 : 1e12}
Rsel1l   sel1     0        {code == 1 ? 1e12 : 1e3}
Rsel2h   sel2     vdd      {code == 2 ? 1e3 : 1e12}
Rsel2l   sel2     0        {code == 2 ? 1e12 : 1e3}
Rsel3h   sel3     vdd      {code == 3 ? 1e3 : 1e12}
Rsel3l   sel3     0        {code == 3 ? 1e12 : 1e3}
Rsel4h   sel4     vdd      {code == 4 ? 1e3 : 1e12}
Rsel4l   sel4     0        {code == 4 ? 1e12 : 1e3}
Rsel5h   sel5     vdd      {code == 5 ? 1e3 : 1e12}
Rsel5l   sel5     0        {code == 5 ? 1e12 : 1e3}
Rsel6h   sel6     vdd      {code == 6 ? 1e3 : 1e12}
Rsel6l   sel6     0        {code == 6 ? 1e12 : 1e3}
Rsel7h   sel7     vdd      {code == 7 ? 1e3 : 1e12}
Rsel7l   sel7     0        {code == 7 ? 1e12 : 1e3}
Rsel8h   sel8     vdd      {code == 8 ? 1e3 : 1e12}
Rsel8l   sel8     0        {code == 8 ? 1e12 : 1e3}
Rsel9h   sel9     vdd      {code == 9 ? 1e3 : 1e12}
Rsel9l   sel9     0        {code == 9 ? 1e12 : 1e3}
Rsel10h  sel10    vdd      {code == 10 ? 1e3 : 1e12}
Rsel10l  sel10    0        {code == 10 ? 1e12 : 1e3}
Rsel11h  sel11    vdd      {code == 11 ? 1e3 : 1e12}
Rsel11l  sel11    0        {code == 11 ? 1e12 : 1e3}
Rsel12h  sel12    vdd      {code == 12 ? 1e3 : 1e12}
Rsel12l  sel12    0        {code == 12 ? 1e12 : 1e3}
Rsel13h  sel13    vdd      {code == 13 ? 1e3 : 1e12}
Rsel13l  sel13    0        {code == 13 ? 1e12 : 1e3}
Rsel14h  sel14    vdd      {code == 14 ? 1e3 : 1e12}
Rsel14l  sel14    0        {code == 14 ? 1e12 : 1e3}
Rsel15h  sel15    vdd      {code == 15 ? 1e3 : 1e12}
Rsel15l  sel15    0        {code == 15 ? 1e12 : 1e3}
