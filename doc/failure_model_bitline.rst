Model bench: bitline capacitance and read current
=================================================

The first model bench took the read current with RBL held at VDD and divided the charge by C_RBL.
At tt a fresh 1 gave about 100 fC in the first nanosecond, which on 24 fF is a fall of 4 V, while
``column_read`` shows RBL settling a few hundred millivolts above ground. Held at VDD, the read device
stays saturated, so the charge overstates the fall as soon as RBL drops below about SN - Vth. The
cell deck now loads each bitline with the measured C_RBL behind the precharge device and records the
fall itself against storage node and time, and the model reads that table.

The first measure of C_RBL on the two drawn columns gave 219 fF, nine times the budget. RBL stopped
falling at 0.5 V while the read current went on, because the other fifteen cells of the column had
come out of the operating point with their storage nodes high and fed RBL from their idle RWL, the
path the plan describes for unselected 1s. The deck now writes the opposite data into rows 1 to 15
before the read and takes the charge over the first 0.15 ns after RWL is down, while the cell is
still saturated. It gives 23.7 fF at tt (``signoff sim``, 2026-12-25), within the 25 fF budget.
