# A NaN sample read as a valid code

## Failure

A record with a NaN in one comparator output read as a finite, wrong result: codes 5, 3, 8, 0 with a NaN in one bit came out as 4, 3, 7, 0, and dc_transfer's check that the input pins hold the staircase passed with a NaN input, because every comparison with NaN is false.

## Cause

The raw reader accepted any number, np.interp carries a NaN into the samples, and the decision test for an undecided bit (between 20% and 80% of the supply) is false for NaN, so the bit counted as low. The pin check was written as "fail if the error is above the tolerance".

## Fix

The raw reader refuses a non-finite value in any vector and names the vector and point, the sampler refuses a non-finite sample, and the pin check (looprecord.check_inputs) passes only where every error is within the tolerance, so a NaN fails it. tests/test_rawfile.py, test_records.py and test_looprecord.py each plant a NaN.
