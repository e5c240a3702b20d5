Time step collapse with the extracted column
============================================

The first pattern run on the extracted column (tt) stopped at 107 ns with "timestep too small ...
trouble with node vref", during the fourth read, as sixteen latches kicked VREF. The schematic had run
through with the same options (gear, default tolerances, 1 ns step limit).

Copies of the deck cut to 130 ns ran through with any one of: a 0.2 ns step limit, a looser abstol and
vntol, gmin of 10 pS, or rshunt of 1 TOhm. The deck with none of them failed again at 107.057 ns, so
the collapse is repeatable and not a matter of load on the machine. The two full-length runs that were
timed (0.2 ns limit and looser tolerances) both took about 10 minutes and gave the same bits.

Fix: the macro decks now limit the step to 0.2 ns (``MAX_STEP`` in ``make_decks.py``), which tightens
the run rather than loosening a tolerance.

Trapezoidal integration ran a cut copy of the pattern deck a quarter faster and was tried to bring CI
under its CPU budget. It is not used: ``column_read`` at ss_cold with trapezoidal integration
(``signoff sim``, 2026-12-25) found no rising edge on Q0 in the second read, where gear reads it right.

Later, to make room in CI for the model bench and the controller's flow, the limit was raised to
0.5 ns. The pattern bench then ran at tt, ss_cold and ff_hot (``signoff sim``, 2026-12-25) with the
same 512 bits and the same deselected-wordline levels to 0.1 mV as at 0.2 ns, in 12 to 16% less time.
The 1 ns limit that collapsed stays out of use.
