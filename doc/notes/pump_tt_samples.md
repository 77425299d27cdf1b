# Pump bench: oscillator run under mismatch at tt

## What was seen

`signoff sim signoff/nermash.toml pump --corner tt` on the code of commit 79c7df9 also runs the ten mismatch
samples of the row ref_spur_mismatch at tt, since the command takes the corner it is given for every row. Three of
the ten samples (seeds 1, 5 and 9) stopped in the bench's first deck, the oscillator run that gives the gain and the
varactor capacitance, at 60 fs with "Timestep too small; time = 6e-14, timestep = 7.5e-24: trouble with node
vt#branch" (vt is the source of vtune). The nominal tt run and the spur and offset figures of the other seven samples
were as in CI.

CI runs the row's ten samples at slow, the corner that the row names, and there every sample ran in each CI run
recorded in doc/notes/ci_time.md (runs C, D, E and G). So no row of CI is touched, but the bench's first deck is
not robust at its start under every mismatch draw.

## Cause and fix

Not found yet. The deck starts the tank from an offset of 8 mV by .ic, and the loop bench's decks saw a failure of
the same kind at their first time step, which a retry on the next solver of a fixed list cures there
(doc/notes/loop.md, sections 15 and 16). Neither the cause here nor that cure was tried on this deck.
