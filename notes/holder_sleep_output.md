# Holder output could not be biased at picoamps

An lvt PMOS output sized for the active load leaked about 215 pA/um at zero gate drive with
L = 0.5 um, more than the whole sleep bias budget.

Fix: a long (L = 4 um) lvt sleep output, and a separate L = 0.5 um active output and diode whose
drains HBA switches open in sleep.
