# lna: own intercept below +2 dBm at ff_hot

## Failure

The constant-gm stage (NMOS 1200 um, PMOS 600 um) gives an intercept at rf_out of +2.38 dBm at tt and +2.39 dBm at ss_cold in the LNA block testbench, but +0.40 dBm at ff_hot, against at least +2 dBm. Today's LNA gives +1.01 dBm at ff_hot.

## Cause

Not isolated. At ff_hot the constant-gm bias raises the stage current to 18 mA (22.9 mW) for 262 mS, A_v is at its highest (14.07 dB at 0.1 GHz) and the NMOS has 0.42 V across it against 0.20 V of saturation voltage. Two-tone runs at -40 dBm and ff_hot, by hand, show the trends below. The rows after the first ran before the gain PMOS took 3.75 um fingers, each with its own R_L.

| Change at ff_hot | Intercept |
|---|---|
| as built, 22.9 mW | +0.40 dBm |
| smaller R_S, 27.2 mW | -0.04 dBm |
| larger R_S, 19.9 mW | +0.73 dBm |
| PMOS 800 um | +0.75 dBm |
| PMOS 1000 um | +1.05 dBm |
| PMOS 900 um at L=0.3 um | +0.60 dBm |
| PMOS 1200 um at L=0.4 um | +0.82 dBm |
| NMOS 900 um, PMOS 1800 um | +2.09 dBm |

The last sizing meets the row at ff_hot, but at ss_cold it gives S11 of -8.2 dB, A_v of 12.2 dB and 0.22 V of overdrive, so every step that helps ff_hot spends the overdrive and S11 that ss_cold needs.

The NMOS drain voltage matters as well. An rppd pull-down from rf_in to vss draws DC through R_F and lifts rf_out above the NMOS gate. With 5.0 kohm rf_out rose by 31 mV at ff_hot and the intercept reached +1.22 dBm, and with 2.4 kohm it rose by 65 mV for +1.83 dBm. The resistor's noise then raised the noise figure at ss_cold from 1.26 dB to 1.31 dB and 1.37 dB, over the 1.30 dB limit, so it was not kept.

## Fix

Open. A reference that holds gm x R flatter would lower the current at ff_hot and raise it at ss_cold, which helps both corners. The beta multiplier at 0.6 um still moves gm x R by -10 % at ss_cold and +8 % at ff_hot from tt.
