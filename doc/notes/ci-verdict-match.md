# CI read SIGNOFF OPEN as a failure

## Failure

The recorded CI run of commit 4b34e47 ended with exit code 1 after 6634 s, although `signoff run` ended with SIGNOFF OPEN and every failed row stood in signoff/pending (main_sine and main_dc passed at every corner they were run).

## Cause

The verdict test in .ci/run compared the whole last line of the signoff log with the bare words `SIGNOFF OPEN`. signoff's last line carries the design's name and the summary after the verdict ("SIGNOFF OPEN texladq (not signed off): ..."), so the line never matched, the script printed it as a bad verdict and set the failing status.

## Fix

The test now takes SIGNOFF PASS or SIGNOFF OPEN followed by a space and the rest of the line (or alone); any other last line, SIGNOFF PARTIAL included, still fails CI, and signoff's own exit code still counts.

A whole `.ci/run` on a clean clone of commit e61ce5d, with an empty HOME, then ended on SIGNOFF OPEN with exit code 0 after 59.4 minutes.
