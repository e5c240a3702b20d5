Stored-0 budget
===============

A stored 1 loses charge only through the write device MW towards a low write bitline, about 1 pA at
ff_hot (hv NMOS, W 0.3 um, L 0.6 um, 3.2 pA per um in the leakage table). A stored 0 gains charge from
two paths, and they set the cell's retention:

- MR's gate. In hold, RBL and RWL idle at VDD, so MR's thin gate oxide sees the whole supply with its
  gate at 0 V. The leakage tables (``sizing/tables/leakage_*.csv``, column ``igate_pA_um2``) give
  155 to 172 pA per um2 at ff_hot, 1.32 V, so MR (0.5 um by 0.13 um, 0.065 um2) draws about 10 pA. At
  fs_hot, 1.08 V, it is 36 to 40 pA per um2, about 2.5 pA.
- MW while SN is below ground. The falling WWL couples a stored 0 down to about -0.27 V, and MW then
  conducts from the write bitline until SN is back near 0 V.

With about 4 fF on SN (the 1.6 um MIM and MR's gate), the first 100 us lift the 0 by 3.2 mV per us
(about 14 pA), and it then slows as both currents fall. The retention bench on the schematic at ff_hot
(``signoff sim signoff/semkeep.toml retention --corner ff_hot``, 2026-12-25) read the stored 0 at
-0.27 V fresh, 0.05 V after 100 us, 0.25 V after 300 us and 0.43 V after 700 us. Its read signal stays
at 295 mV up to 100 us, falls as MR begins to conduct at the read, and crosses 100 mV at 715 us. The
stored 1 read 472 mV after 20 us and still 402 mV after 1.4 ms.

So the stored 0 sets retention, 36 times the specified 20 us at its corner. We kept C_SN, MR and the
idle levels:

- A larger MIM lengthens retention in proportion, but the plate already sets the row pitch.
- A smaller MR gate area cuts the gate current in proportion, but MR's width is set by the read
  current at ss_cold (54 uA at sf_cold against the 20 uA row).
- Idling RBL or RWL lower would cut MR's gate field, but RWL at VDD is what keeps an unselected MR
  off, and RBL is precharged to VDD for the read.
