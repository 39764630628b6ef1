# tia: AC-coupled push-pull output

Half of each output PMOS was split off as a device without source degeneration, its gate held at cmo through 100 kohm and coupled to xa through 2 pF, so that it pushes against the output NMOS. With 0.6 pF Miller capacitors the two-tone run of tia_block gave +1.97 dBm at ss_cold and +5.19 dBm at ff_hot, 0.6 and 1.1 dB above the same design without the split. At ff_hot the output common mode settled at 0.469 V against 0.42 V, and the latch case did not recover. These figures come from the first version of the run, whose window closed 0.33 ps late and leaked the tones into the product bins by about 0.1 uV.

The undegenerated half carries more current at a given cmo, and at ff_hot the common-mode loop could no longer pull the outputs down to vcm. The gain in intercept did not pay for a change to the common-mode loop that the start-up bench would also have to hold, and the split was taken out.
