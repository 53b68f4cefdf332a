A decode that stopped on dropped lone pulses
============================================

With the decode burst lengthened to 24 ns and the rival rule made a count, the model bench's
decode stopped at ss_hot: rfp3 and rfn2 matched their best delay in only 54 of the 56 slots that
every candidate delay sees at random, under the 97 % that the decode asks for, and each lost two of
the slots where it and its nearest rival differ. The ports also crossed half the supply 0 or 2
times where the decode expected one edge (whole circuit on the extracted leaves of commit e12941b,
`signoff sim signoff/jinfirpa.toml model --corner ss_hot --samples 0`).

Cause: at ss_hot some lone low slots after a run of two or more never reach half the supply. Of
the 225 lone pulses in the decode window 7 were dropped, all low pulses in a p2 or p3 slot, on
both sides. On the tone bench's record 69 of the 316 low lone pulses in those slots were dropped
(tone bench at ss_hot on a copy of the same tree with the 18 port nets added to its saved
vectors, every leaf extracted). A port that drops its lone pulse shows its neighbours' level in
that slot, which the decode counted against the right candidate and which the edge reader took
for a missing edge.

Fix: a lone pulse that the port drops counts for the candidate that expects it, in its match and
in the count against each rival, so the rival rule is judged on the other slots. The edge reader
takes a dropped lone pulse as two edges at its extreme, a pulse of no width, and a narrow one that
crosses twice within one of its two slot windows as its own two edges. Any other missing or extra
crossing still stops the decode. The model drops a lone pulse whose end lands before its start.
