# ring layout: abutted guard rings were refused

**What failed.** The first draft of the ring core (`layout/ring.tcl (the core part)`) abutted the generator's devices
so that their guard rings overlapped and a row shared one ring: the series switch under its pull-down, the
pull-up beside its en device, the three stage columns side by side. Magic's full rules refused every such
seam ("This layer can't abut or partially overlap between subcells": the rings' tap contacts of two
generator cells overlapped only in part), and the stage columns' separate n-wells stood closer than the
n-well spacing (nwell.2a) where the short en devices left a notch (Magic DRC of the part alone, layout,
2026-12-21).

**Cause.** A generator's guard ring is a ring of contacted tap inside its own subcell; two of them can only
coincide exactly, which devices of unequal size never do.

**Fix.** Devices stand 0.5 um apart (tap to tap 0.33 um), every ring stays whole, and rings that must be
one net are joined in the parent: an li1 strip from the series switch's ring to the pull-down's, a source
strip bridged in li1 to its own ring where the source is the body net, mcons onto the rails elsewhere. One
n-well is painted over each PFET row, so that the six ring PFETs sit in one well (body vtop) with no notch.
