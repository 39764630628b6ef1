# lna: load return node too small

R_L of about 43 ohm returns to a node held only by a capacitor. A 15 pF cap_cmim was tried first and left 106 to 212 ohm of reactance in series with R_L at 100 and 50 MHz, so the gain rose to 20 dB at 100 MHz and S11 at 50 MHz was -8.5 dB. About 200 pF is needed for a flat gain (0.14 dB between 100 and 300 MHz) and S11 of -16.8 dB at 50 MHz. It is built as a PMOS capacitor (gate at the load node, source, drain and well at vdd, 19200 um2), which gives 205 to 237 pF over the corners where cap_cmim would need about 0.15 mm2. Because the capacitor blocks DC, R_L carries no current and the node follows the stage's own self-bias level without a separate replica.
