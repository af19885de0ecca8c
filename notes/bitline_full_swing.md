# Bit lines swing fully before the sense strobe

In a column scratch check at tt the bit lines discharged by 1.70 V by the time SAE fired, 1 ns
after the word line, where the plan asks for about 0.2 V. The cell sinks about 110 uA at 1.65 V,
so a split of 100 to 200 mV appears within 60 ps.

Consequence: an upper read leaves more charge in VMID than the 0.5 pC budget. The `access` bench
prints it as `q_read_pc`.

Open: the strobe (SAE about 0.2 to 0.3 ns after the word line) or a word line below full swing
must come with the corners, and the row `mid_reads` stays in `signoff/pending` until then.
