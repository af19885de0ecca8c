# Small-bench figures moved with the integration method

With `method=gear` in place of the trapezoidal rule the first holder's sleep overshoot at fs_hot
went from 0.05 % to 9.09 %, and the bias start-up at slow_cold from within 299 us to 942 us.
Both decks were copied from `signoff sim` runs and run again with only the method changed.

Overshoot: the 10 pA sleep step moved VMID by 1.13 uV at fs_hot, near ngspice's 1 uV voltage
tolerance. After the step VMID drifted down by 15 nV with Gear and by 4 nV with the trapezoidal
rule, with no ringing in either. `meas` keeps seven significant digits, so the maximum and the
final value at 0.81 V differed by one count (0.1 uV) with Gear and by none with the trapezoidal
rule, and the ratio to the 1.1 uV step read 9.09 % (1/11) or 0. Neither figure measured the loop.

Start-up: the node voltages of both runs agree to six digits. The supply current of the
trapezoidal run alternates from point to point (for example -10.0 pA and +1.8 pA at the last two
points against a mean of -4.1 pA), the undamped trapezoidal ringing of a capacitive current after
the ramp's corner. The measure takes the last time the current enters the 10 % band, which the
alternating waveform crosses at random, so 240 to 299 us was an artefact. Gear's current is
smooth and 942 us is the real settling of the floor stack.

Fix: Gear's method stays. The stability bench now takes the phase margin from an `.ac` loop gain
(Tian probe at the servo input), steps the load by a quarter of the holder's own supply current
from the operating point, and measures against the settled value with vector arithmetic instead of
rounded `meas` results.
