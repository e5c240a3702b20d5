Cell and column area
====================

The drawn cell (``layout/semkeep_column.py``) is 4.00 um wide and 3.04 um tall, 12.16 um2. The kit's 6T
SRAM bitcell is 1.76 um by 1.99 um, 3.50 um2, so our cell is 3.5 times larger. A column of sixteen cells
with its precharge, write driver and sense latch is 4.00 um by 104.85 um, 419.4 um2, of which the array
takes 48.6 um and the latch 47.1 um of the height.

The two pitches have different owners. The width is set by the sense latch, whose 2 um fingers and
matched stacks need 4 um; the cell's own devices would fit in about 3 um. The height is set by the MIM:
the 1.6 um capacitor's Metal5 plate is 2.8 um square, and plates of neighbouring rows need 0.24 um.

We weighed the kit's smallest MIM, 1.14 um square, by hand from the budgets:

- The row pitch would fall to 2.58 um, so the cell to 10.3 um2, 15% less.
- CS would fall from about 3.8 fF to 1.9 fF. The read coupling, MR's gate charge over the storage
  node's capacitance, would rise from about 0.2 to about 0.38, against the budget of 0.25, so a stored 1
  would lose more of its overdrive at the read and the read current at ss_cold would shrink (the first
  review's R1). WWL feed-through at the end of a write would also double.
- The stored 0 sets retention, and its leakage does not depend on CS, so retention would roughly halve,
  from 715 us to about 360 us at ff_hot. That still meets 20 us by far.

The coupling budget decides it, so the cell keeps the 1.6 um MIM. These are estimates by hand from the
measured figures; the smaller MIM was not drawn or simulated. A narrower latch, folded over two column
pitches, is the larger saving and would bring the cell near 3 um by 3.04 um.
