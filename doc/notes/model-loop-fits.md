# Fits of the model and loop benches

The model and loop benches each fit the blocks they need at their corner in their own run folder. Neither reads a file that the other wrote.

| bench | fits | used for |
|---|---|---|
| model | the static dc deck (bias, tracking cell held, detector, filter preset), all sixteen bands at five vctrl points, the divider at the target in the band nearest it at vpre, the detector's transfer | the parameter file of the model's figures, the jitter estimate and the events |
| loop | the static dc deck, a scan at vpre and at the two calibration steps of the bands that bracket the target, the lock point's band alone at five vctrl points, the divider in that band, the detector's transfer | the band and gain code of the lock point, the settling run's behavioural oscillator and divider, and the model's step from the same state |

The loop bench picks its band and gain code from the scan by the logic's own band-search and calibration rule (`tonra-meas lock-point`, with the constants read from the RTL), as the spur bench does. Its parameter file holds that band alone (`fitted_bands` in the file), and the model refuses any other band with an error, so a command that needs the whole table (cold start, figures) cannot run on it by mistake.

## Cause of the change

Until commit dca561d the two benches shared their fitting decks through a cache under build/fits. Each deck's outputs were kept by a hash of the deck's text and of the header and cells it included, and whichever bench reached a deck first ran it while the other waited on a lock and copied the outputs. That broke the rule that benches share no results. The hash also held neither the kit's model files nor the simulator, so an update of either would have reused stale fits, and build/fits survived every run.

The cache was removed. Both benches include the same deck fragments (benches/decks/ring.sp for the ring with its loads, benches/decks/dc.sp for the static blocks) and the same lock-point functions (benches/lock.sh), so the decks are written once, but each bench runs them itself. The loop bench runs three to four band scans of 10.5 ns and one band deck of 21.4 ns instead of sixteen band decks, which keeps its CPU time below what it took with the cache.
