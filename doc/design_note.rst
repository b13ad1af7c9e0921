=================================
crux-ladder design note
=================================

1 Device data
=============

Every size in the filter is taken from Ispec and threshold extracted on the
kit's PSP models by ``sizing/device_data.py`` (``make device-data``). Ispec
is read where gm n Ut / Id falls to 0.5, which is an inversion coefficient
of 2 in the EKV model. The threshold is the root of sqrt(Id) extrapolated
from IC 10 to 30, the range in which the pair devices work. The drain sits
at 0.6 V and the width is 10 um.

The table below lists the lengths in use. It was produced by the script at
the commit that adds this note, from the schematic models (no layout).

============  ======  =====  ===========  =======  =====
Corner        Device  L/um   Ispec/sq nA  Vt (V)   n
============  ======  =====  ===========  =======  =====
tt 27 C       nmos    1.0    802          0.207    1.22
tt 27 C       nmos    2.0    805          0.188    1.21
tt 27 C       pmos    1.0    191          0.334    1.19
tt 27 C       pmos    2.0    202          0.330    1.21
ss -40 C      nmos    1.0    678          0.295    1.22
ss -40 C      nmos    2.0    721          0.273    1.21
ss -40 C      pmos    2.0    151          0.412    1.19
ff 85 C       nmos    1.0    860          0.120    1.24
ff 85 C       nmos    2.0    902          0.106    1.24
ff 85 C       pmos    2.0    265          0.241    1.24
ss 85 C       nmos    1.0    764          0.202    1.21
ss 85 C       pmos    2.0    237          0.339    1.23
============  ======  =====  ===========  =======  =====

The long-channel NMOS threshold falls with length, as the process
specification states. At 1 um and ff, 85 C it is only 0.120 V.

2 Pair length and transconductance
==================================

A wired-across output has its gate on one node and its drain on the
opposite phase of the next node, so it stays saturated only while the
gate-to-drain swing is below Vt. The rule is to keep 50 mV of Vt above the
largest such swing at ff and 85 C, with the longest length of at least 1 um.

The swing was computed on the ideal doubly terminated ladder for 8 uA peak
of differential input (``sizing/headroom.py`` keeps the result as a
constant). With G = 50 uS it reaches 110 mV near the edge, and 92 mV with
node 2 scaled by 0.75. No length of 1 um or more leaves 50 mV at G = 50 uS,
so G rises. At G = 65 uS and node 2 scaled by 0.75 the swing is 71 mV, and
L = 1 um (Vt 0.120 V) leaves 49 mV. The unit capacitance is then
G / (2 pi 4.2 MHz) = 2.463 pF.

Note that this holds for G at its typical value. After trim G follows the
MIM, and at the fast corner it is 0.9 times typical, so the swing grows to
79 mV against 70 mV. The shortfall is 9 mV and is listed in section 3.
