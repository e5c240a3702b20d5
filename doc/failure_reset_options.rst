Options lost at reset in the search decks
=========================================

``read_window`` and the model's cell deck stepped a parameter with ``alterparam`` and ``reset`` in a
control-language loop (``read_window`` has since become one transient that pauses between steps). Their ``option method=gear ...`` and ``save`` lines stood before the loop, and
``reset`` discards both, so every transient in those loops ran with trapezoidal integration and the
default tolerances, and saved every node. It was found while the input-timing deck was written, where
an LC tank showed the damping of gear before the reset and none after it.

Fix: both decks now set their options and saves after each ``reset``. At ff_hot (``signoff sim``,
2026-12-25) the read window above the nominal VREF came out at 160 mV with trapezoidal integration (as
run until then), 160 mV with gear at the default tolerances and 170 mV with gear at reltol 1e-4. Gear
at reltol 1e-4 took 2.5 CPU-minutes a corner against 1.4 for the other two, so the deck uses gear at
the default reltol with the tight abstol that the holds need. ``reset`` also clears ngspice's timing
statistics, so the analysis time that ``rusage`` prints at the end of such a deck counts only its last
transient.
