# De-emphasis ladder from tap weights

The blocks bench first read de-emphasis in a transient, as the ratio of the output at mid-UI of the first bit after a transition to the output at the end of a six-bit run. At post code 0 this gave -0.55 dB at tt, -0.65 dB at ss_hot and -0.42 dB at ff_cold, because the first bit has not reached its full level by mid-UI. The figure then mixed the edge loss into the tap ratio, and the zero row failed while the taps were right.

The ladder is now taken from operating points of the driver into the 100 ohm load, with main and post held static. The transition level has the post pair opposite to main, as it is on the first bit after a transition, and the settled level has both pairs alike, as on a run. Both polarities are averaged. At code 0 the post tail carries leakage only, and the ladder reads 0.0000 dB at tt. The transient ratio is still printed at codes 0 and 15 (deemph_transient_min_db and deemph_transient_max_db), because it shows the edge loss. With 2 transients in place of 16 the bench costs 45 s at tt instead of 125 s.
