# nbias floor collapsed

A native floor device lifted by a PMOS diode gave femtoamps once the PMOS body was tied to its
own source.

Fix: a series stack of 24 natives at zero gate drive, about 1/24 of 0.55 nA, with a spread of
about 7 times from slow_cold to tt.
