# Loop bench: the run length from the preset start

**Seen (1):** the first preset-start run of the loop bench at tt (`signoff sim signoff/jampll.toml loop
--corner tt`, schematic, 2026-12-20, before the model was in the tree) took its length from the
behavioural settling run: settled when every later 20-cycle window stays within 1 % of the start
(0.300 µs), run for 1.25 × that plus 22 cycles (0.815 µs). The whole transistor loop read a residual of
0.70 %: its phase error was still drifting by about 0.5 ps a cycle (-40 to -54 ps over the last 20
cycles) towards its static phase error, a slower tail than the behavioural run's.

**Cause:** settling judged at the row's own bar leaves no margin for the transistor loop's slow tail (the
filter's R2–C2 doublet and the pump's static offset), which neither the behavioural run nor the model has.

**Fix:** settled now means within half the bar (0.5 % of the start). The same bench at tt, with the
model setting the length (0.480 µs to 0.5 %, run 1.040 µs), read 0.282 %.

**Seen (2):** the bench at ff_hot (`signoff sim signoff/jampll.toml loop --corner ff_hot`, schematic,
2026-12-20) chose the two-run form (1.94 µs from the model, over 30 minutes at 1054.5 s/µs) and then
failed: its behavioural settling run "did not settle within 1.94 us". That run had settled to 1 % in
0.62 µs and read a residual of 0.51 % over its last 20 cycles; its phase error wanders by about ±5 ps
cycle to cycle (the behavioural divider's tanh edges on 50 ps steps), so the half-bar criterion never
held.

**Cause:** the settling criterion, needed where a run's settling time sets another run's length, was also
applied to the settling run whose length the model had already set.

**Fix:** where the model sets its length, the settling run is judged by its residual (the row), and its
settling time is printed where it has one. Not re-run at ff_hot before this note was written.
