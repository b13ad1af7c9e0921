* ----------------------------------------------------------------------
* trim_ladder.spice  tapped rppd reference string with tap select
* ----------------------------------------------------------------------

.subckt trim_ladder VDD VSS PBIAS TOP BOTTOM CENTRE TAPP TAPN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15

* ----------------------------------------------------------------------
* I_T source
* ----------------------------------------------------------------------
XMT1    TOP     PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ long PBIAS unit, matches the reference units
XMT2    TOP     PBIAS   VDD     VDD  sg13_lv_pmos  w=8u    l=4u    ng=1 as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u   $ long PBIAS unit, matches the reference units

* ----------------------------------------------------------------------
* String
* ----------------------------------------------------------------------
* Tap pair n spans about 15.4 kOhm * 1.033^(7.5 - n). The lengths come
* from a calibration at typical that also takes out the replica's
* departure from square law, so they are not an exact geometric series.
* Every step segment was then shortened by 3 %, because the filter's edge
* steps run up to 0.1 % wider than the replica's G steps at ff, and by
* 2 % more for a largest step of 3.4 % or less at every corner.
* TOP and BOTTOM are the taps of code 0.
XRP0    TOP     TP1     VSS          rppd          w=2u    l=1.97u                                                     $ step segment
XRP1    TP1     TP2     VSS          rppd          w=2u    l=1.91u                                                     $ step segment
XRP2    TP2     TP3     VSS          rppd          w=2u    l=1.86u                                                     $ step segment
XRP3    TP3     TP4     VSS          rppd          w=2u    l=1.80u                                                     $ step segment
XRP4    TP4     TP5     VSS          rppd          w=2u    l=1.74u                                                     $ step segment
XRP5    TP5     TP6     VSS          rppd          w=2u    l=1.70u                                                     $ step segment
XRP6    TP6     TP7     VSS          rppd          w=2u    l=1.65u                                                     $ step segment
XRP7    TP7     TP8     VSS          rppd          w=2u    l=1.59u                                                     $ step segment
XRP8    TP8     TP9     VSS          rppd          w=2u    l=1.53u                                                     $ step segment
XRP9    TP9     TP10    VSS          rppd          w=2u    l=1.48u                                                     $ step segment
XRP10   TP10    TP11    VSS          rppd          w=2u    l=1.42u                                                     $ step segment
XRP11   TP11    TP12    VSS          rppd          w=2u    l=1.37u                                                     $ step segment
XRP12   TP12    TP13    VSS          rppd          w=2u    l=1.32u                                                     $ step segment
XRP13   TP13    TP14    VSS          rppd          w=2u    l=1.27u                                                     $ step segment
XRP14   TP14    TP15    VSS          rppd          w=2u    l=1.22u                                                     $ step segment
XRPC    TP15    CENTRE  VSS          rppd          w=2u    l=45.79u                                                    $ half of the code 15 span
XRNC    CENTRE  TN15    VSS          rppd          w=2u    l=45.79u                                                    $ half of the code 15 span
XRN14   TN15    TN14    VSS          rppd          w=2u    l=1.22u                                                     $ step segment
XRN13   TN14    TN13    VSS          rppd          w=2u    l=1.27u                                                     $ step segment
XRN12   TN13    TN12    VSS          rppd          w=2u    l=1.32u                                                     $ step segment
XRN11   TN12    TN11    VSS          rppd          w=2u    l=1.37u                                                     $ step segment
XRN10   TN11    TN10    VSS          rppd          w=2u    l=1.42u                                                     $ step segment
XRN9    TN10    TN9     VSS          rppd          w=2u    l=1.48u                                                     $ step segment
XRN8    TN9     TN8     VSS          rppd          w=2u    l=1.53u                                                     $ step segment
XRN7    TN8     TN7     VSS          rppd          w=2u    l=1.59u                                                     $ step segment
XRN6    TN7     TN6     VSS          rppd          w=2u    l=1.65u                                                     $ step segment
XRN5    TN6     TN5     VSS          rppd          w=2u    l=1.70u                                                     $ step segment
XRN4    TN5     TN4     VSS          rppd          w=2u    l=1.74u                                                     $ step segment
XRN3    TN4     TN3     VSS          rppd          w=2u    l=1.80u                                                     $ step segment
XRN2    TN3     TN2     VSS          rppd          w=2u    l=1.86u                                                     $ step segment
XRN1    TN2     TN1     VSS          rppd          w=2u    l=1.91u                                                     $ step segment
XRN0    TN1     BOTTOM  VSS          rppd          w=2u    l=1.97u                                                     $ step segment

* ----------------------------------------------------------------------
* Select inverters
* ----------------------------------------------------------------------
XMIN0   SELB0   SEL0    VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP0   SELB0   SEL0    VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN1   SELB1   SEL1    VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP1   SELB1   SEL1    VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN2   SELB2   SEL2    VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP2   SELB2   SEL2    VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN3   SELB3   SEL3    VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP3   SELB3   SEL3    VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN4   SELB4   SEL4    VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP4   SELB4   SEL4    VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN5   SELB5   SEL5    VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP5   SELB5   SEL5    VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN6   SELB6   SEL6    VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP6   SELB6   SEL6    VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN7   SELB7   SEL7    VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP7   SELB7   SEL7    VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN8   SELB8   SEL8    VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP8   SELB8   SEL8    VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN9   SELB9   SEL9    VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP9   SELB9   SEL9    VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN10  SELB10  SEL10   VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP10  SELB10  SEL10   VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN11  SELB11  SEL11   VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP11  SELB11  SEL11   VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN12  SELB12  SEL12   VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP12  SELB12  SEL12   VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN13  SELB13  SEL13   VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP13  SELB13  SEL13   VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN14  SELB14  SEL14   VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP14  SELB14  SEL14   VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length
XMIN15  SELB15  SEL15   VSS     VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ logic, minimum length
XMIP15  SELB15  SEL15   VDD     VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ logic, minimum length

* ----------------------------------------------------------------------
* Tap switches
* ----------------------------------------------------------------------
* The taps are sensed only, so the gates carry no current. L = 2 um gives
* the lower long-channel thresholds, which keep mid-rail taps conducting
* at ss, -40 C and 1.08 V.
XMSPN0  TOP     SEL0    TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP0  TOP     SELB0   TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN0  BOTTOM  SEL0    TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP0  BOTTOM  SELB0   TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN1  TP1     SEL1    TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP1  TP1     SELB1   TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN1  TN1     SEL1    TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP1  TN1     SELB1   TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN2  TP2     SEL2    TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP2  TP2     SELB2   TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN2  TN2     SEL2    TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP2  TN2     SELB2   TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN3  TP3     SEL3    TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP3  TP3     SELB3   TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN3  TN3     SEL3    TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP3  TN3     SELB3   TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN4  TP4     SEL4    TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP4  TP4     SELB4   TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN4  TN4     SEL4    TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP4  TN4     SELB4   TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN5  TP5     SEL5    TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP5  TP5     SELB5   TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN5  TN5     SEL5    TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP5  TN5     SELB5   TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN6  TP6     SEL6    TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP6  TP6     SELB6   TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN6  TN6     SEL6    TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP6  TN6     SELB6   TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN7  TP7     SEL7    TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP7  TP7     SELB7   TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN7  TN7     SEL7    TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP7  TN7     SELB7   TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN8  TP8     SEL8    TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP8  TP8     SELB8   TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN8  TN8     SEL8    TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP8  TN8     SELB8   TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN9  TP9     SEL9    TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP9  TP9     SELB9   TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN9  TN9     SEL9    TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP9  TN9     SELB9   TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN10 TP10    SEL10   TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP10 TP10    SELB10  TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN10 TN10    SEL10   TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP10 TN10    SELB10  TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN11 TP11    SEL11   TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP11 TP11    SELB11  TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN11 TN11    SEL11   TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP11 TN11    SELB11  TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN12 TP12    SEL12   TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP12 TP12    SELB12  TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN12 TN12    SEL12   TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP12 TN12    SELB12  TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN13 TP13    SEL13   TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP13 TP13    SELB13  TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN13 TN13    SEL13   TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP13 TN13    SELB13  TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN14 TP14    SEL14   TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP14 TP14    SELB14  TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN14 TN14    SEL14   TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP14 TN14    SELB14  TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSPN15 TP15    SEL15   TAPP    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSPP15 TP15    SELB15  TAPP    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt
XMSNN15 TN15    SEL15   TAPN    VSS  sg13_lv_nmos  w=1u    l=2u    ng=1 as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ long channel, low Vt
XMSNP15 TN15    SELB15  TAPN    VDD  sg13_lv_pmos  w=2u    l=2u    ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ long channel, low Vt

.ends trim_ladder
