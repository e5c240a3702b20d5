Sense enable cut short by the clock
===================================

The first control block made SAE from the read enable and the end of its delay chain, so SAE fell when
CLK fell and its width was the clock's high phase less the chain. At the five locked corners that left
enough time, but ss at 85 C and 1.08 V, which the specified ranges allow and no locked corner reaches,
has the slowest chain. There SAE rose 2.22 ns after the clock edge, about 0.13 ns before CLK fell, and
``column_read`` found no Q edge on the stored 1s of its timed read, with 271 mV of signal on the right
side at SAE (``signoff sim signoff/semkeep.toml column_read --corner ss_cold --at temp=85``, commit
5c2a9e5, extracted column). Worse, CLK falling also turned the precharge on while SAE was high, which
pulled the falling bitlines back above VREF before the latch had decided.

SAE now comes from a kit flop (sg13g2_dfrbp_1) clocked by the sense chain and cleared through two delay
cells from its own output, so its width no longer depends on CLK. The precharge stays off from the read
enable until SAE has fallen, through the clock edge if need be. Two designs were run on the way:

- With the flop clocked two inverters later, at the end of the chain that closes the wordline, SAE came
  1.23 ns after RWL at ss, 85 C (the project row ``sense_delay_max`` allows 1.3 ns) and clock to Q was
  3.42 ns. Clocking it from the second delay cell, where the wordline close also starts, took 0.1 ns off.
- With three delay cells in the width, SAE was 2.21 ns wide at ss, 85 C against a decision of 1.04 ns,
  and ended 0.4 ns before the next clock edge. Precharge then still stopped at that edge, and the
  bitlines stood 81 mV above VDD at the next read enable, from the latch's own kick as SAE fell and
  PRE_N's kick as it turned off, with 0.4 ns of precharge between them. Two delay cells give 1.58 ns,
  and precharge now ends at the next read enable.

With the control as built (commit 30136a4, ``column_read``, extracted column) SAE is 1.03 ns wide at tt
and 1.58 ns at ss, 85 C. It falls 0.41 and 0.53 ns after the last Q edge of the read, and every bitline
is within 3 mV of VDD as the precharge ends. At ss, 85 C read access is 2.07 ns and clock to Q 3.37 ns,
and the middle of three drawn columns (``neighbours``) reads in 2.14 ns with clock to Q 3.44 ns. The
rows ``sae_margin`` and ``precharge_level`` hold these at every corner and at ss, 85 C.
