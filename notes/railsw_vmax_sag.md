# VMAX sagged in the active state

With MH on, VMAX fell to 3.05 V at VDDH 3.3 V, because the VDD-absent detector's pull-up drained
it through the body switch.

Fix: a device ties VMAX to VDDH while the MH gate is low, and 1.8 pF of MIM holds VMAX.
