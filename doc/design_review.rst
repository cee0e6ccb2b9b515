Second review of the Hual plan: cases that held
================================================

Cases found by reading the plan and the specification (nothing was simulated
in the review). Each entry says the case in brief, whether it held for the
plan, and what the project now does about it.

1. A fixed offset escapes every latch row
-----------------------------------------

Held. The offset row takes the sigma of its samples, which removes their
mean; ``tres`` centres on the flip point and ``eqres`` subtracts two runs, so
both cancel a fixed offset too. A latch whose every sample leans the same way
(unequal coupling in the layout, or a phase line over one latch node, which
is planted fault 3) could pass all of them while its rms offset against its
noise, the main figure, is over the limit.

Now: the project's own row ``offset_mean`` (``signoff/hual.toml``) holds the
offset bench's flip point without mismatch to within 0.66 mV at every corner,
so that the mean and the 1.0 mV design sigma stay within 1.2 mV combined. On
the schematic the mean is near zero, as the cell is drawn symmetric; the row
is aimed at the extracted latch, and planted fault 3 must fail it. The layout
and the fault are not built yet and stand in ``signoff/pending``.

2. The position of the valid bits in ``bits[3:0]`` is undefined
---------------------------------------------------------------

Held. The plan gives 0 to 4 bits a block with their count in ``nbits`` but
not which end of ``bits[3:0]`` holds them; a collector that reads
``bits[nbits-1:0]`` from an RTL that packs from the top would store constant
zeros as key material, and a cocotb bench that follows the RTL's own packing
would not see it.

Now: the rule is part of the post-processor's description in
``signoff/pending`` (the logic is not built yet): the valid bits are
``bits[nbits-1:0]``, unused bits are zero, and ``valid`` is high for one clock
per block with ``nbits`` above 0, checked in cocotb through a separate
collector.
