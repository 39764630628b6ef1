# tia: positive common-mode loop through the feedback resistors

The first cut put the common-mode feedback on the first-stage NMOS loads and left the first-stage common mode at high impedance. The common-mode loop gain then read about -47 at 1 kHz at tt. A rise of the output common mode reaches the inputs through R_F, lifts the tail node, lowers the tail current through its output resistance, and the high-impedance first-stage nodes turn that into a further rise at the output. That path has a loop gain well above one, so the plant seen by the common-mode feedback is unstable and a phase margin cannot be read from it. The first-stage common mode is now held at low impedance by loads whose gates sit on the resistively sensed common mode of xa and xb, and the common-mode feedback acts on the output-stage PMOS devices.
