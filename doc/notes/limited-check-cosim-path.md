# Own check lost the sequencer in a clean clone

## 1 Failure

In a clean-clone .ci/run under /tmp/ciY the three runs of `make limited` completed their transients, but no conversion ended. The channel post stopped with "VALID rose 0 times" and the search post with "the half cell never turned on". The sign-off runs of the same commit searched and converted.

## 2 Cause

The own check wrote the project's absolute path into the d_cosim model line of the deck. ngspice folds that path to lower case, so it opened /tmp/ciy/main/build/seq/sequencer_cosim.vvp, which does not exist. Its run log said "Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 13/0", and the sequencer outputs stayed low. The runs made in /work/main passed only because that path has no capital letters. The sign-off command copies the file into the run folder under a name of its own.

## 3 Fix

scripts/limited_check.py names the root from the run folder by ".." alone, for example ../../../../build/seq/sequencer_cosim.vvp, which has no letters to fold. A test assembles a deck for a run folder named Tag and checks the path.
