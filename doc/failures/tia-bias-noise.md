# tia: bias noise in the one-phase noise run

## Failure

The first static noise run (`signoff sim` of the noise bench at tt and 0.3 GHz LO) gave a noise figure of about 6.1 dB at 12 MHz. Near half of the output noise came from the bias diodes of the two TIAs and from the reference mirrors of the bias block that feed them.

## Cause

Tail current noise is common mode, but with one phase held the I TIA sees the slices on one input and only floating node capacitors on the other. The unequal source impedances turn the tail noise into differential output noise.

## Fix

The tail and CMFB tail gates now take the bias through a 50 kohm and 5 pF low-pass filter, with its corner at 0.64 MHz. The same run repeated gave a static noise figure of 3.3 dB, and the bias devices dropped out of the five largest contributors.
