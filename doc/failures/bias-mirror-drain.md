# bias: reference current off by 5% at ff_hot

The NMOS that copies ibias into the PMOS master ran in weak inversion at L=2 um and later 4 um. Its drain sits at the PMOS master gate (0.44 to 0.65 V) while the ibias diode sat at 0.31 V, and in weak inversion the current still moves about 2% per 0.1 V of drain voltage, so the outputs read 22.1 uA at ff_hot. Both devices are now 2 um by 4 um in strong inversion, which puts the diode near 0.7 V and close to the copy's drain. The outputs read 19.3 to 20.0 uA over the corners.
