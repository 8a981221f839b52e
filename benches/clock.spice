* ourpulsebuck bench clock: 16 MHz, 50% duty, 0.2 ns edges
* The edges are corners of a pulse source, so ngspice takes a breakpoint at
* each and restarts the step there at first order. A smooth source (tanh of a
* cosine, 1 ns edges, no breakpoints) took about half the time points but
* let the sequencer's flip-flops change state between clock edges, and the
* wake-up sequence ran out of order (doc/failures/sequencer-wake-cpu.md).
* The output rises first at t = 0.
.subckt clock16 out
vclock out 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
.ends clock16
