Cost of the packed interval sets
================================

The interval bench now fires two sets of six intervals, each START two cycles after
the previous result, so a set runs 344 or 362 ns instead of 240 to 274 ns. At ff_cold
a set takes about an hour of CPU (3946 s of analysis for set 1 in the sign-off run of
commit d1876bd), and on a loaded machine the first try ran into the bench's 60-minute
limit, so the limit is now 100 minutes.

In the clean-clone sign-off run of d1876bd the two ff_cold sets started last, 46
minutes in, and the whole run took 115 minutes (560 CPU-minutes), past the 90-minute
target. The hits still come at fixed times from 155 ns, while at ff_cold LOCKED rises
only at about 220 ns. Starting the hits once LOCKED rises, as the rework's bench does,
would cut both the wait and the failing early hits. Not built yet.
