Sense latch: hold latch loading the StrongARM outputs
=====================================================

In the first version of semkeep_sense the StrongARM outputs drove the NAND hold latch directly, on the top NMOS of each stack. That gate sees the full channel in one held state and a floating source in the other, so the two outputs carried different loads and the nominal offset bench read about -13 mV at tt with no mismatch. Moving the outputs to the bottom NMOS of each stack brought the nominal figure to about -3 mV, but the PMOS of each NAND still coupled the held state back onto the falling output. At ff_hot that was enough to skew the mismatch spread to the negative side (mean -6.8 mV, sigma 10.8 mV over 30 samples, against the specification's 10 mV).

The fix is a pair of small inverters on each output ahead of the NAND latch. Both inverters sit in the same state during precharge whatever Q holds, so the regenerating nodes see equal loads. The nominal offset is now within 0.2 mV of zero at tt and ff_hot, and the cost is two gate delays in t_decide_ns.
