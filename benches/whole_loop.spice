* ---------------------------------------------------------------------------
* whole_loop.spice : integration settings of whole-modulator transients
* ---------------------------------------------------------------------------
* Logic nodes of a few fF hold less charge than the default chgtol, so the
* step would not follow their edges and latches could settle in the wrong
* state over a long step. At the default trtol the truncation-error control
* lets the integrator nodes drift between decisions, which shows as a white
* in-band floor and as bits against the sign of the comparator's input.
.option chgtol=1e-16 trtol=3
