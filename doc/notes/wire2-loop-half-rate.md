# Loop bench at the doubled wire loads, b3849aa

**Seen.** `signoff run signoff/ocaclk7.toml -D wire=wire2` on b3849aa (2026-12-23): at tt run A locked
(`settle_locked` 1) but the bench stopped on its own check of the static phase error, which moved
−0.89 ps over the twelve edges before the step (0.5 ps allowed). At ff run B's second free pass found no
start (`free2_joined`: too few ring edges). At ss the bench ran to its end and every figure was met.

**Cause.** At tt the search kept band 3 with the doubled loads (band 4 at the stated loads), so run A's
preset starts further from lock, and its slow mode is still dying out 30 edges in. At ff the cause was
not looked for.

**Fix.** None yet. For tt a longer lead-in before the step (about 0.5 CPU-minutes a corner); for ff the
free pass's start wants a look at the core's operating point with the doubled loads and the stage in
place. Both stand in `signoff/pending`.
