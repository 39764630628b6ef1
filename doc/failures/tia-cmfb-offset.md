# tia: output common-mode offset from a degenerated CMFB pair

Source degeneration of 80 kohm in the CMFB input pair slowed the loop as intended but left the output common mode 52 mV above vcm at tt. The drain voltages of the mirror-loaded pair differ by about 0.3 V, the NMOS mirror has a low output resistance in this kit, and the resulting current error is divided by a transconductance of only about 20 uS. The degeneration was removed, the pair runs at 4 uA per side, the mirror is self-cascoded, and the loop gain is reduced instead by 200 ohm of source degeneration on the output PMOS devices. The offset is now 1.7 mV at tt, 0.3 mV at ss_cold and 4.4 mV at ff_hot.
