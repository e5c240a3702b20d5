Signal at SAE taken in the middle of the kick
=============================================

The first retention run at ff_hot printed a worse-side signal of 287 mV on a fresh read, 191 mV after 20 us
and 50 us, and 294 mV after 120 us. The cells had hardly moved (a stored 1 lost 4 mV in 20 us), so the
spread had to come from the measurement.

The deck sampled RBL and VREF when SAE crossed VDD/2. By then the latch's tail conducts, and the input
pair's gate charge pulls every RBL and VREF down by 250 to 550 mV within about 0.1 ns. Where that instant
landed inside the kick depended on the time step of each read, so the printed signal moved by 100 mV from
read to read.

The macro decks now sample when SAE crosses a tenth of VDD, before the tail turns on. The kick itself is
still printed by ``column_read`` as ``vref_kick_mv`` and ``rbl_kick_mv``.
