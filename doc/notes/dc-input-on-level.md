# A DC input on an output level

## Failure

One of the five inputs of dc_transfer, -96 steps of LSB/32 (-0.45 V), lay exactly on an output level of the nine-level quantizer, and the startup bench's input (+32 steps, +0.15 V) did as well. At such an input the loop idles between two codes in a fixed pattern, the DWA pointer turns by whole rotations over the 128-cycle window, and neither a DAC unit error nor a threshold error can move the average. The point would pass with any error.

## Cause

The inputs were picked on the LSB/32 grid, where the ideal 128-cycle average is exact, without excluding the multiples of 32 steps, which are the output levels.

## Fix

dc_transfer applies -99, -45, +5, +51 and +99 steps, and the startup bench +35 steps (0.1640625 V). No input of a DC bench is a multiple of 32 steps.
