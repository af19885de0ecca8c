# Precharge released after the word line

In the first ctl, PRE_N rose 0.28 ns after WLE at tt (ctl scratch deck with the window loads),
so a word line opened onto bit lines still tied to the precharge.

Cause: the precharge path had more stages and four times the load of the word-line enable.

Fix: WLE also waits for the second tap of the delay chain, so the precharge is off first
(EN to PRE_N 0.57 ns, EN to WLE 0.77 ns at tt).
