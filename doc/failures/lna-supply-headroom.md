# lna: no headroom for a supply-side current source

The first plan put a PMOS current source in the supply path of an inverter whose gates are tied together. At 12 mA with about 240 mS, the stacked NMOS and PMOS need 1.08 V between the source node and vss at tt and 1.22 V at ss_cold, which leaves nothing for the current source at 1.14 V. The gates are now biased apart. The NMOS gate is rf_in and self-biases through R_F, and the PMOS gate is AC-coupled through 15 pF and biased from a PMOS diode mirrored from ib. The stage current is then the mirror current and the output sits at the NMOS gate-source voltage (0.46 to 0.58 V over the corners).
