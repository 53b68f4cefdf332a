Carrier of a mismatch sample stopped at its operating point
===========================================================

In the 30-sample run of the document "Mismatch" the full-scale carrier of sample 28 at tt stopped
before its first time step. Dynamic gmin stepping, true gmin stepping, source stepping and ngspice's
transient operating point all failed, and the run ended with "Timestep too small; initial timepoint:
trouble with node pkga". The package node is only the first node in ngspice's list after the failed
operating point left every node at NaN. The package inductors are shorts in the operating point and
take no part.

The carrier and tone benches held clk_en high from time zero while every phase input was low, a
state that the circuit never rests in. With clk_en high the 18 flip-flops' sleep clamps are off,
and with their clocks low nothing drives their hold nodes s, so only leakage sets them. In the
nominal run they sat at 0.56 V, with q at 1.13 V, and in sample 28 at 0.42 to 0.71 V. The clock
buffer's enable latch is closed while ph2 is low and its clear is off while clk_en is high, so it
may hold either state, and the nominal run and sample 28 settled in opposite ones. Whether the
solver finds such an operating point depends on the mismatch draw. The tone bench starts from the
same levels, and its sample 28 converged.

Sample 28 was run alone as signoff sim runs sample n, with the kit's mismatch libraries and
``.option seed=n`` (``--seed`` draws other samples). The run deck and cells.spice that signoff sim
writes for the nominal carrier (spec/carrier/tt in its output folder) take the five corner
libraries' _mismatch sections and the seed, ngspice -b runs the deck there with a copy of
spice/.spiceinit from the same output folder, and ``SIGNOFF_VDD=1.2 python3 -m benchlib.measure
carrier --dir FOLDER`` prints the figures. An operating point row is the same deck with ``op`` in
place of the transient. "Source stepping" means that both gmin steppings failed first. The forced
levels of rows 3 and 4 were test sources on inner nodes and are not part of any bench. All runs are
at tt on the extracted leaves of the committed circuit:

=== ==================================== =============== ========================================
Run Deck, sample 28                      Converged by    Result
=== ==================================== =============== ========================================
1   carrier as built                     none            stopped, timestep too small at pkga
2   operating point, as built            source stepping hold nodes 0.42 to 0.71 V, en_r low
3   operating point, sleep forced high   dynamic gmin    hold nodes at 0 V, en_r high
4   operating point, latch cleared       source stepping hold nodes as in row 2
5   operating point, clk_en low at start dynamic gmin    hold nodes at 0 V, gate outputs at rails
6   carrier, clk_en low at start         dynamic gmin    ran, 5.3655 dBm, 17.32 mW
=== ==================================== =============== ========================================

Rows 3 and 4 separate the two hazards. The floating hold nodes defeat gmin stepping, and the
latch alone does not.

The same deck with its transient cut to 20 ps, which still runs the operating point, shows how
near the other samples came. Samples 1 to 8 are those of the locked rows:

================================================== ======================== ========================
Operating point of the carrier, samples 1 to 30    As built                 clk_en low at time zero
================================================== ======================== ========================
Converged by dynamic gmin stepping                 22                       30
Converged by source stepping after both gmin       7 (8, 9, 11, 13, 15,     none
steppings failed                                   21 and 26)
Stopped                                            1 (28)                   none
================================================== ======================== ========================

Cause: the burst benches started with clk_en high and every clock stopped, which leaves the
flip-flops' hold nodes undriven and the enable latch without an input, so the operating point is
set by leakage and is ill-conditioned.

Fix: benches/burst.inc starts clk_en low and raises it at 100 ps, over 50 ps, before the first
ph2 pulse at 1.06 ns retimes it, as a burst starts from sleep. The operating point then has the
sleep clamps on and the enable latches cleared, and every gate output sits at a rail. The phases
pass from the second carrier period on, and the first p0 pulse of the nominal tone deck now comes
at 1.92 ns in place of 0.80 ns. The data lines still fill, and the taps are enabled at 8.2 ns as
before. The full-scale carrier at tt without mismatch, from the same run deck of the committed
circuit with and without the change, gave 5.3667 and 5.3654 dBm and 17.30 and 17.31 mW of supply
power. The tone of 0.1 at tt on the same circuit gave -18.01 dBm and 27.60 and 27.59 dBc (document
"Small tone"). The 30-sample table of the document "Mismatch" has not been run again.
