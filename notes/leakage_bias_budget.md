# Leakage ratio over the limit

With the first bias sizes the `leakage` bench gave a ratio of 0.78 at tt and 27 C.

Cause: midref, the nbias floor and the mirror ratios together drew several hundred pA against an
array that leaks a few pA a cell.

Fix: a 24-device midref stack, a 24-native floor, a 1:5 copy ratio and long holder devices bring
the ratio to 0.483 at 27 C and 0.412 at 70 C. The margin is thin, and all biases together still
draw about 120 pA at tt and 27 C.

With the VMID servo and nbias giving a single 1:15 copy to the holder's bias master, the `leakage`
bench gives 0.453 at 27 C and 0.396 at 70 C (tt, schematic). Operating points of the same blocks
give holder 35 pA, nbias 31 pA and midref 29 pA at 27 C (95 pA together, against a budget of about
80 pA), and 203, 201 and 94 pA at 70 C.
