Sequencer output unknown until the first clock
==============================================

byp stayed low until the first clock edge in the co-simulation. Icarus sets the inputs to 0 before
the flip-flops wait on their edges, so the fall of en at time zero was never seen and the registers
stayed unknown. byp is now the OR of not en and the hold flag, so it is high whenever en is low,
with or without a clock. The start-up bench still gives one clock edge with en low, which clears the
registers.
