# Repeated time points in wrdata files

The first reader rejected every row whose time did not exceed the one before it. A transient with 1 fs source corners, written by ngspice's wrdata, failed with "time does not increase" although the run was sound. wrdata prints 9 significant digits, and ngspice takes steps at a breakpoint that are shorter than the last printed digit, so two rows can carry the same printed time.

The reader now keeps the later of two rows with the same time and still rejects a time that decreases. The case tests/cases/repeated_time.txt covers it.
