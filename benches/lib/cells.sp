* The macro's netlists, for a deck run on its own; under signoff the leaf
* blocks come from the configuration's cells and these copies are dropped.
.include spice/trokel_gaincell.sp
.include spice/trokel_comparator.sp
.include spice/trokel_integrator.sp
.include spice/trokel_follower.sp
.include spice/trokel_bias.sp
.include spice/trokel_agc.sp
