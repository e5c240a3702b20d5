Sense latch: drawn asymmetry and a systematic offset
====================================================

The drawn StrongARM latch read a systematic offset that its schematic does not have. The
``offset`` bench could not resolve it, because its ramp steps 3 mV a cycle and its rows judge only
the sigma of 30 samples. A positive offset means that the latch reads a 1 while RBL is still above
VREF. Both benches load RBL and VREF alike, and the trip point in the macro differs from theirs (see
the datasheet's Sense-latch offset section).

The ``offset_nominal`` bench measures it with no mismatch. It holds RBL at VREF plus a fixed
difference, reads once at +100 mV to leave Q at 0 and then once at the difference, and halves a
bracket of -20 to +20 mV eight times, so the figure is the middle of a 0.16 mV bracket. It costs
12.2 s of CPU at tt through ``signoff sim``, the ten transients about 9 s of it. The schematic reads
-0.08 mV at tt, and the extracted latch of 5c2a9e5 read +1.6 to +3.0 mV over the corners (table
below). Over the ``offset`` bench's 30 samples at ff_hot that latch's mean was +2.55 mV.

Cause
-----

We compared the matched nets of the extracted latch (``signoff extract signoff/semkeep.toml
semkeep_sense``) side by side. The devices and their junction areas match exactly, so the whole
offset lies in the wiring capacitance. Capacitance to VDD and to VSS counts alike here, since both
are quiet while the latch decides. Totals of wiring capacitance, in fF:

======================  ================  ================
Pair                    Before (5c2a9e5)  After (02d6569)
======================  ================  ================
di_l, di_r              6.848, 6.673      6.863, 6.819
out_l, out_r            8.467, 8.322      8.474, 8.493
out_lb, out_rb          1.157, 1.159      1.157, 1.159
reset_n, set_n          2.160, 2.183      2.160, 2.183
RBL, VREF               2.896, 3.294      3.328, 3.307
SAE to di_l, to di_r    2.405, 2.422      2.412, 2.422
SAE to out_l, to out_r  0.350, 0.361      0.357, 0.362
======================  ================  ================

To weigh each difference we averaged one group of couplings between the two sides of the extracted
netlist and kept the rest, then ran ``offset_nominal`` at tt on it. Averaging every coupling gives
the schematic's -0.08 mV, and the output buffer, isolation inverters and hold latch move nothing.
The groups that matter were these.

* di_l ran 0.5 um further up the input pair than di_r, beside the tail track, and carried 0.18 fF
  more than di_r. The 0.12 fF of it to tail alone gave +0.6 mV.
* out_r stopped 0.44 um short of out_l in the cross-coupled NMOS, and the precharge VDD line ran
  over the right-hand devices only, so out_l carried 0.13 fF more (+1.2 mV).
* The VREF rail, 4 um of Metal3, gave VREF 0.4 fF more than RBL (+0.9 mV). When SAE rises the input
  pair kicks both inputs down, and with a 25 fF source on each, the lighter RBL moves further.
* SAE reached the tail switch on the right, and its poly and Metal1 passed under di_r but not di_l.
  The precharge gates were contacted on the left only. SAE swings the full supply, so 0.01 to
  0.02 fF more on one side moved the offset by -0.8 mV, which hid part of the rest.

Fix
---

``layout/semkeep_sense.py`` now mirrors each of these. di_r's and out_r's tracks run on to the
heights of di_l's and out_l's, the precharge VDD line crosses the full width, the precharge poly bar
is contacted on both sides, and the tail switch's SAE poly and Metal1 are mirrored on the left as
open stubs. A Metal3 plate on RBL (x 0.15 to 1.05 um, y 42.7 to 45.3 um, over the VSS trunk and
clear of di_l) matches the VREF rail.

In the column, the Metal4 VDD strap from the write driver to the latch's VDD rail passes over out_l
and VREF. In the column's extraction that left out_l 0.069 fF above out_r once the latch itself was
fixed, so ``layout/semkeep_column.py`` adds a mirrored Metal4 strip on VSS over out_r and RBL, and
the difference is now -0.014 fF. The column keeps its 4.00 um pitch and its pins, and DRC and LVS
of the three drawn columns pass (``signoff run signoff/semkeep_column.toml --only drc,lvs`` at
02d6569).

Results
-------

``offset_nominal`` on the extracted latch, in mV. The after figures come from ``signoff sim`` at
7006508, whose layout is that of 02d6569. The before figures come from the same deck with the latch
extracted from 5c2a9e5 put in its place.

=======================  ======  =====
Corner                   Before  After
=======================  ======  =====
tt                       +2.27   -0.23
ss_cold                  +1.64   -0.23
ff_hot                   +3.05   -0.23
sf_cold                  +1.80   -0.08
fs_hot                   +2.11   -0.23
ss_cold at 85 C          +1.80   -0.08
=======================  ======  =====

The ``offset`` bench at 7006508 ran 30 samples at ff_hot on each extracted latch with the same seeds.
The mean went from +2.55 mV to -0.80 mV, and the sigma from 4.14 mV to 3.96 mV. At ss_cold and
85 C the fixed latch reads a sigma of 4.17 mV and a mean of -0.45 mV. The new rows hold the nominal
offset between -1 and +1 mV at the five corners and at ss_cold and 85 C.
