# The link model stopped on the front end's retuned shelf

**Symptom.** After the front end's offset work (longer tails, the level shifter's degeneration
retuned to Rda 3.6 kOhm, Rdb 4.75 kOhm, Cdb 158 fF), bench `model` and the model inside bench
`lane` stopped at tt: "tail fit: gain -0.00418, not positive" (bench model), and "-0.0219" for
another boost code (the lane's model, die 1), 2026-12-20, design runs in worktrees of 8e224a8
and 9d63e52.

**Cause.** The model carries the pulse past its measured 32 UI with the channel's own measured
settling times a gain fitted over 16 to 32 UI (model.fit_tail_gain). The level shifter's
low-frequency shelf exists to take the channel's slow skin-effect tail off; retuned, it takes it
off entirely or a little more, so the pulse's tail in the fit window sits at zero or slightly
below it, and the fit's check that the gain be positive refused a physical result.

**Fix.** A gain down to -0.1 is taken as fitted (the shelf over-correcting: the carried tail is a
small share of the channel's, of the other sign, and its sum past the span is a few tenths of a
millivolt either way); below -0.1 the fit still fails, since no shelf over-corrects by that much
and such a pulse does not belong with that channel. With it bench model at ss and ff (the same
tree) ran through: eye 235.4 / 229.0 mV, tail gains 0.084 and 0.000 (a first form of the fix that
set a gain within its misfit of zero to zero gave that 0.000 at ff; it was replaced because the
lane's -0.0219 lay outside its misfit). The tail's treatment as a whole is still the one-channel
fit that a later change replaces with responses that hold for any passive channel.
