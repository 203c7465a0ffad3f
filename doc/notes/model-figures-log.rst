Model target printed no figures
===============================

``make model`` searched run.log in the corner's folder for its four figures, but the model command prints them
into command.log (build/sim/model/spec/model/CORNER/command.log). The grep found nothing, and the target still
exited with the status of ``signoff sim``, so it passed without a figure. The recipe now searches command.log for
each of macros, uncalibrated, read_failures and sae_error_pct, and fails if any of them is missing. On a fresh
clone at tt_1v20_25c it printed 1000, 0, 0 and 0.153801 and exited 0.
