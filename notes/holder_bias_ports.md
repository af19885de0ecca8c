# Holder shifters starved

In the first holder netlist the shifter bias nodes were not the IBT, IBB and IBO ports, so the
shifters carried femtoamps and the servo node sat 80 mV from VREF (`stability` bench, tt).

Cause: internal net names differed from the port names in the schematic.

Fix: the internal nodes were renamed to the port names.
