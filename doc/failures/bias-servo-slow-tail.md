# bias: slow servo tail halved

## 1 Failure

With the slow transconductor of the slice common-mode servo at half its tail current (0.12 uA, to go with the fast one at 10 uA), the loop bench at ss_cold stopped with "loop gain is negative at low frequency" on loop slice_cm. The same cells gave 58 and 60 deg at tt and ff_hot.

## 2 Cause

At 1 kHz, the lowest frequency of the loop bench's sweep, the return ratio read 16.3 at -90.4 deg. At half the current the transconductor's output resistance doubles, its pole moves below 1 kHz, and the integrator's phase at the start of the sweep passes -90 deg by the small lag of the 50 kHz gate networks, so the real part at 1 kHz turns negative. The loop itself is the integrator that the servo is meant to be.

## 3 Fix

The slow tail is back at 0.25 uA. The loop bench then reads slice_cm at 57 deg at ss_cold, 58 deg at tt and 60 deg at ff_hot, with crossovers of 24 to 30 kHz, under the 50 kHz pole of the gate networks, and the startup bench at ss_cold gives 2.56 us, as with the halved tail.
