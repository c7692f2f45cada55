Design failures
===============

Each note gives the symptom, its cause, the fix and the run that showed it.
