# False 20 us start-up from trapezoidal ringing

A mirror current read through a 0 V source rang after the enable edge and looked like a 20 us start-up.

**Cause.** Trapezoidal integration rings on the stiff current readings.

**Fix.** The block start-up bench uses gear integration. The sign-off startup bench judges node voltages, which do not ring.
