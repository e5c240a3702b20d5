Model: SAE shorter than the latch needs
=======================================

At ss, 1.08 V and 85 C the model read every bit of ``column_read`` and gave 3.44 ns from CLK to Q,
while the transistors' ``column_read`` found no Q edge on the 8 bits of its timed read that store a 1
(``model`` bench, commit 5c2a9e5, model against the extracted column). In the model's timing SAE
rises 2.42 ns after the clock edge and falls 0.52 ns after CLK does, so at 200 MHz it is only 0.60 ns
wide. The model never compared SAE's width with anything, so a controller bench on it would have
passed on a failing macro.

The first idea was to compare the width with the decision table, SAE to Q. That fails at ss_cold,
where SAE is 0.70 ns wide and Q follows SAE by 0.92 to 1.19 ns, yet the transistors read every bit.
Once the StrongARM has decided, its outputs recover only slowly through the minimum-width precharge
devices after SAE falls, and the hold latch finishes from them. So the latch needs a shorter pulse
than its decision time, and the model needs that pulse itself.

The model bench now runs ``model_sense_width.sp`` on the drawn latch. At six signals it sets Q against
the read with a long pulse, then halves the interval between an SAE pulse that is too short and one
that reads, seven times, and logs the shortest pulse that read, measured at SAE at VDD/2. The model
judges each bit against that pulse at its signal. The control run gives SAE's own width with CLK held
high for 10 ns and, from a second read with CLK high for 4 ns, whether CLK falling ends SAE, so the
same model serves a control whose SAE runs into CLK's low phase.

By hand on the model bench's netlists of commit 5c2a9e5, the search gave 0.60 to 0.68 ns at ss_cold and
0.62 to 0.71 ns at ss, 85 C, the longest at -100 mV. The model bench at commit e008422 then lost all 32
bits of its two reads at ss, 85 C (``model_lost_bits_ss_hot``), with SAE 0.023 ns short of the pulse
that its weakest bits need.

The transistors lose their bits at ss, 85 C in a way that the model does not yet follow. In the timed
read of ``column_read`` (run by hand on the same netlist) SAE rises 2.32 ns after the edge, 0.10 ns
earlier than in the model, and is 0.71 ns wide, enough for the latch at any signal. CLK falls while SAE
is high, PRE_N turns the precharge on, and the bitline of a stored 1 is back above VREF 0.53 ns after
SAE rose, before the latch has decided. The stored 1s read wrong and the stored 0s read. A control that
keeps PRE_N off while SAE is high removes this case, and the SAE pulse then sets the margin.

The control as built keeps PRE_N off while SAE is high and sets SAE's width itself
(``failure_sae_clock_phase.rst``). In the clean-clone CI run at 73b7328 the control run gave SAE
1.57 ns at ss, 85 C against a longest needed pulse of 0.71 ns, and the model lost no bit there and
read within 1.0% of the transistors.
