Empty window in the deselected-wordline measure
===============================================

When the pattern deck's measures moved into control loops, the deck printed ``desel_rwl_drop_mv =
1200`` at tt with every bit read right. The window list gave row 15 a span from the end of its last read
to the end of the run, and that read is the last cycle, so the span was empty. ngspice answers a
``min`` over an empty span with 0 V at time 0, which read as a read wordline pulled to ground.

Fix: ``deselected_windows`` in ``make_decks.py`` drops a span that ends where it starts.
