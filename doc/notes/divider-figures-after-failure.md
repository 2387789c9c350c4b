# Divider bench printed figures after a failed run

An early div bench printed `n_ok = 0` after its transient had stopped short, because a measure on the cut waveform returned 0 instead of failing.

Cause: the bench computed its figures in the deck's control block, where a measure outside the waveform silently kept a stale value.

Fix: the deck now only writes its waveform and its code schedule. The counting is done by measure/divcheck.py, which refuses a missing, short or garbled waveform and exits non-zero, so a failed run prints no figure.
