# tia: latch with fixed first-stage current sinks

A variant with most of the first-stage load current taken from fixed-bias NMOS sinks converged at tt to a latched operating point (outputs at 0.99 V, xa at 0.14 V). With the inputs pulled high the tail PMOS runs out of headroom, the steering devices carry less than the fixed sinks take, the first-stage nodes fall and the output NMOS devices turn off. A fixed PMOS pull-up at the output has the same fault whenever the tail current collapses below the pull-up share. The first-stage loads now follow the sensed common mode, so they never sink more than the tail delivers, and the whole output pull-up current is set by the common-mode feedback, so it turns off when the outputs start high.
