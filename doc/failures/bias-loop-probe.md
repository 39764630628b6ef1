# bias: loop probe stopped the start-up transient

The servo loop gain is taken by Blackman's formula at vbp, with the open-loop impedance read while the replica output is held by a 1 F capacitor. With that capacitor left on the node through 1e12 ohm, the start-up transient stopped with a time step too small at the replica output. The bench now alters the holding capacitor itself, 1 F for the open-loop run and 1e-18 F otherwise. The method was checked against a direct loop break with 1 GH and 1 F in a scratch copy of the cell: 3.17 MHz and 85.4 degrees against 3.14 MHz and 84.9 degrees at tt.
