# Counter bits lost their state at 125 °C

The counter stores every bit on dynamic nodes. At ss and 125 °C, with the clock stopped after a 6 ns window, the held count of 15 stayed intact for 20 ns, then q5 drifted from 0 V to 0.58 V by 50 ns, and by 100 ns the low bits had rippled into a wrong count.

A bit keeps its state only as long as its clock input stays in one phase, because the precharged node of the middle stage and the output node float in turn. Over a 64 reference cycle window at 4.0 GHz, bit k sees its clock hold a phase for 2^k x 0.25 ns, which is 32 ns for q7, 64 ns for q8 and 128 ns for q9. The 21 nm devices leak away a state in 30 ns to 50 ns at ss and 125 °C, so the upper bits would have been lost inside a window.

Every device of bits q5 to q9 was made 42 nm long. A 64 reference cycle window at 4.0 GHz, ss and 125 °C then counted 256, as expected, and bit q9 kept its low state for 250 ns. An 84 nm version held longer still, but its slow stages left a carry through q5 to q8 unfinished 1 ns after en fell (the count read 192 for 256). At 42 nm the last carry through all nine bits takes 0.84 ns at ss, so the count is read 2 ns after en falls.

The low bits stay at 21 nm, because their clocks change every few nanoseconds while counting. With the clock stopped they lose a held state in 50 ns to 100 ns at ss and 125 °C, so the logic must read the count between 2 ns and 20 ns after en falls.

In that held count of 15 the clock of every high bit above bit 0 was itself high. A high bit whose clock, the bit below, was held low at about 0.12 V lost its state 9 ns after en fell at ss and 125 °C (q3 of a count of 10). Bits 1 to 4 now have 42 nm devices on the nodes that hold such a bit, and counts of 34, 10 and 4 hold 20 ns (see the note on the half-period count in the frequency counter, section on holding the count).
