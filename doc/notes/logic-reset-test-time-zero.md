# Logic: the reset test's power-up check raced time zero

The reset test drove rst_n low at time zero and checked the outputs 1 ns later. Whether the flops saw that fall as a reset edge depended on whether Icarus had started their processes before the test's initial block ran. On one run the power-up check read 12 unknown outputs, on the one before these changes 0.

## Cause

A change at time zero is no edge to a process that is not yet waiting for it.

## Fix

rst_n is unknown until 1 ns and falls then, in the reset test and in the logic bench, so every process sees the edge. The test also sets warm before rst_n falls and holds it until the next release, checks the kept cal_fail after a warm reset, and reads the stored codes back after every release (bench/reset_test.sv). It reads 0 unknown and 0 wrong over 67 checks.
