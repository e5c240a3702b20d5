Bank blocks left unpowered by a long port list
==============================================

The first bank_column_read run at tt (trimmed bank, commit 695dcc6's blocks before the fix) found no falling read wordline and no Q edge, and its operating point took 1,489 iterations. Every high node of the row decoder sat at 0.64 V and every low node at 0 V, and the columns precharged their bitlines to the same 0.64 V.

The cause is in ngspice-45. When a subcircuit call has more than 99 nodes, a node past the 99th whose name matches a parameter (here ``vdd``, which signoff defines as a parameter for every deck) is replaced by the parameter's text, ``{vdd}``, and becomes a new, floating net. semkeep64_rowdec has 145 ports and semkeep64_column 133, and both ended with VDD. A 140-port test subcircuit showed the same: with VDD as its first port it was powered, and with VDD as its last it was not.

Both blocks now list their supplies first (VDD VWL VSS on the decoder, VDD VSS on the column), and cells/make_macro.py refuses to write a bank macro whose decoder or column has VDD or VWL past the 99th port.
