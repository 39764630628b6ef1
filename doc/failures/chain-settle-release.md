# chain: bias kicked by the settle release

## 1 Failure

The first startup run (`signoff sim` of the startup bench at tt) gave settle_us of 5.32 us against 2 us. Every node had settled within 0.75 us of the ramp end, but the release of settle, 5.12 us after the ramp end with a 50 ps edge, kicked rf_out by 4.8 %, rf_in by 2.7 %, the LNA PMOS gate by 2.6 % and vbp by 1.1 % for under 1 ns, and moved the output common mode of both TIAs by 4.4 % and their CMFB control by 2.8 % for about 200 ns.

## 2 Cause

Scratch copies of the same run at tt, with the settle input of each block released at its own time, split the kick. The 50 ps release of the LNA's R_F bypass and of the slice gate transmission gates in hr_core gives the sub-nanosecond spikes, because the channel and overlap charge of the switches enters the RF nodes within the edge. The release of the LNA's PMOS gate bypass leaves about 1.1 mV on the PMOS gate, which moves the LNA current by about 90 uA and rf_out by 2.7 mV. The slice gates follow rf_out through their coupling capacitors, so all seven slices pull a common-mode current from the capacitor nodes, and the TIA output common mode dips by about 15 mV until the CMFB recovers. The TIA's own tail-bias bypass moved its nodes by at most 0.36 %. A settle edge of 10 ns removed the spikes but not the common-mode dip (4.1 %), while a linear fall over 1 us left every node within 0.53 %.

## 3 Fix

The four blocks now take settle from a slow-release buffer at the top level. Its PMOS pulls the internal net up with the pin, so the bypasses close during the ramp as before, and the fall runs through 1 Mohm into 1 pF and the switch gates, with a time constant near 2 us. With the buffer, the startup bench gave settle_us of 1.29 us at tt, 1.91 us at ss_cold and 1.08 us at ff_hot, and no node moved by more than 0.32 % at the release.
