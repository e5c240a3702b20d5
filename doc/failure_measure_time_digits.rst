Signal read after the kick at long holds
========================================

In the clean-clone CI run of 2026-12-25 the retention bench read 284 mV of signal at ff_hot with VDD
1.08 V after holds of 0, 20 and 50 us, and 54 mV after 120 us. A run of the same deck at tt (``signoff sim
signoff/semkeep.toml retention --corner tt``) printed 288 mV up to 50 us and 15 mV at 120 us, which would
make the cell hold worse at 27 C than at 85 C.

A copy of the tt deck that wrote its waveforms showed healthy cells at 120 us: the stored 1 at 1.126 V and
the stored 0 at -0.046 V, and at the instant SAE crossed a tenth of VDD, RBL of a 1 at 0.465 V, RBL of a 0
at 1.237 V and VREF at 0.949 V, the same read as at 0 us. The measure had taken VREF at 0.774 V.

Cause: the deck found the SAE time with ``meas ... when`` and then read each node with ``meas ... find
v(node) at=$&tsae``. ngspice types a vector into a command with six significant digits, so 120.0866 us
became 120.087 us, 0.4 ns late, inside the latch kick. At 100 ns the same rounding is below a picosecond,
which is why the fresh reads were right.

Fix: every value at SAE in the macro decks and in ``column_hold`` is now read with ``meas ... find v(node)
when v(sae)=tenth rise=1 td=...``, which interpolates at the crossing itself. ``make_decks.py`` says so
beside ``sae_start``.

The same rounding struck the stop time. With the access timing block the retention bench ends its
transient 3 ns after the last read's clock edge, and ``tran`` took that time with six digits. At 75
reads (``make retention_long``, 2026-12-26) 1480.013 us became 1480.01 us, before SAE of the last read
rose, so that read found no SAE and the run gave no figure. The stop now lies 30 ns past the last
read's edge, more than the 10 ns that six digits resolve at 1.8 ms.
