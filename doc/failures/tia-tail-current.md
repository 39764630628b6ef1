# tia: more tail current

A tail 1.5 times wider on the first cut gave -1.29 dBm in the two-tone run of tia_block at ss_cold, against +0.49 dBm, and the common-mode margin could not be read (the deck printed 404.9 degrees, with no valid crossing). A tail 1.25 times wider on the design with 0.2 pF Miller capacitors gave +5.07 dBm at ss_cold and +4.07 dBm at ff_hot, against +6.10 and +5.02 dBm, and 47.8 degrees of margin at ss_cold. These figures come from the first version of the run, whose window closed 0.33 ps late and leaked the tones into the product bins by about 0.1 uV.

The first-stage load current follows the tail, and the output current follows the loads, so the output stage took 1.82 mA at ff_hot. The tail keeps only 47 mV above its saturation voltage at ss_cold, and more current in the pair lowers it further. The tail stays at 60 units.
