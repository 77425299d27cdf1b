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

The same run on commit 25a9357 (with the extracted div23_first) stopped in samples 1 and 5, at the same 60 fs.
Sample 1's deck was run by hand with its other tank offsets: at 4 and 5 mV it stops there, with a nodeset of 0 on
the HBTs' thermal nodes and with Sparse as well, and at 3 mV it runs. The cause inside the first time step was not
found. The fix is the oscillator's start ladder (nermash/bench.py), which now takes a failure inside the first 20 ps
as a failed start and runs the deck again on the next tank offset (4, 5, 3, 6, 2, 7 and 8 mV in turn). The offset only
starts the oscillation, and the gain and capacitance come from plateaus measured after it has settled. The pump
bench prints the retries, and `make range-starts` runs the ten samples at every corner's process at the ends of
the range (doc/notes/crossings.md section 3).
