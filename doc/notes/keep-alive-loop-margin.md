# Low phase margin at the keep-alive code

**Seen.** The stability bench opened the output loop at codes 1 and 127 and the dump
loop at codes 0 and 126, so neither loop was measured with only the keep-alive stack
in its cascode. Opened at code 0 (output) and code 127 (dump), the loops gave 54.1
and 54.0 deg at ff_hot and 57 deg at tt (signoff sim of the stability bench,
schematic).

**Cause.** At 11 nA the cascode's transconductance is a tenth of its value at code 1,
and the summing-node pole falls close to the 0.4 MHz crossover.

**Fix.** The bench now opens both loops at their keep-alive codes. The low clamp that
was added for the wake (see the note on the slow wake after a full-scale step) holds
ga at that code, which lowers the loop gain there to 8 to 14 dB at low frequency.
The margins at the keep-alive codes are then 71 to 81 deg for the output and 73 to
84 deg for the dump (signoff sim of the stability bench, schematic). The loop does
not set the output current at that code, since the stack does.
