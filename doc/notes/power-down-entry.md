# Current spike on entering power-down

**Seen.** With y pulled to avss by an nfet_01v8 of W = 1 L = 0.5, out carried a
40.7 uA spike for about 30 ns as pd rose from code 127 (powerdown bench, tt,
signoff sim). The first entry figure, 1.5 us, also counted the glitch of a code
written 1.5 us after pd rose.

**Cause.** y fell by 0.7 V in about 20 ns. The output loop follows a falling unit
current far more slowly, so the summing node and the cascode briefly passed
charge from out.

**Fix.** The pull-down is W = 0.42 L = 4, so y falls over about 1 us and out falls
with it, with no peak above its value before the entry. The bench writes the next
code 11 us after pd rises, outside the entry window.
