Design failures
===============

Each failure met while the macro was designed, with its cause and the fix that is now in the circuit or the bench.

Wake-up stretched by a clock-phased clear release
-------------------------------------------------

The first control draft released the clear of the CE and WE registers through a latch transparent while CLK is high, so the release could not fall just before a rising edge. A READY that rose early in the low phase then waited up to 5 ns for the next high phase, and the worst wake-up came to t_ready plus 20 ns plus the access time, past the 20 ns limit. The clear is now released straight from READY, WE first and CE about 0.65 ns later (ss_cold). An edge that finds CE released also finds WE released, so a write presented at that edge is never turned into a read.

CE register held in clear
-------------------------

The delay that holds CE in clear after WE had four inverters after READY's own inverter, so its output was the complement of READY and the NAND that forms the CE clear never released. CE was never registered and no word line or SAE fired in the first access run at tt. The chain now has three stages, so the NAND sees READY and its delayed copy.

Slow DOUT and a data-dependent sense offset
-------------------------------------------

The output latch was first written by PMOS pull-ups driven straight from the amplifier nodes. The latch side not written fell only through the weak feedback device, which made DOUT's rising edge slow, and the gate of the writing device loaded one amplifier node more than the other depending on the latch state. In the offset staircase of the split bench at tt the decision then alternated over 6 mV around the trip point instead of changing once. Each amplifier node now drives one inverter of equal size, and the inverters drive NMOS stacks that write both latch sides.

Standard cells missing from command benches
-------------------------------------------

The march decks failed at once with an unknown subcircuit, sg13g2_buf_4, because the header and netlist that a command bench is given carry only the corner and the listed cells. Command benches now include the kit's standard-cell netlist themselves and fail if it is missing.

Time step too small in the sleep controller
-------------------------------------------

With the trapezoidal method at a relative tolerance of 1e-3, the function runs of the whole macro stopped with a time step too small at the sleep controller's SLEEP inverter. Every macro deck now uses the gear method.

Operating point from sleep
--------------------------

The wake bench starts asleep. With SLEEP high from the start the periphery rail is set only by leakage, and the operating point of the final timing run (gear, relative tolerance 1e-4) failed at ss_cold after gmin and source stepping, although the looser function runs had converged. The bench now starts the rail at 0 V with an initial condition, which is the collapsed state it must start from anyway, and the operating point converges at once.

Time step too small in the march at sf_cold
-------------------------------------------

In the first whole sign-off, two of the three march decks at sf_cold stopped with a time step too small at the same instant, 0.82 ns after the falling edge of the first read, naming the sleep controller's SLEEP inverter output, while the other four corners ran clean. A shorter deck with the same reads at sf_cold ran through, as did the failing deck at a relative tolerance of 1e-4 past the point of failure. Adding a shunt conductance to every node or raising gmin did not help. Local wire capacitance on the receiver's internal stack nodes did not help either, and in the second whole sign-off all three decks at sf_cold and one at fs_hot stopped in the same way. A march deck that stops with a time step too small is now rerun once at a relative tolerance of 1e-4, where all four ran through with no bit error. The bench prints the number of reruns, and a rerun that fails again fails the bench. The cause is not found yet.

Planted faults that were not caught
-----------------------------------

In the first whole sign-off neither planted fault was caught. With the access devices widened from 0.2 to 0.7 um the read SNM at fs_hot still came to about 104 mV, above the 60 mV limit, so the fault now types the width as 1.2 um, which leaves about 60 mV nominal and fails at mean minus 3 sigma. With the word-line enable taken from CLK the read happened in the high phase and DOUT already held the expected byte at the falling edge, which the access measurement treated as an error, so the run crashed instead of the row failing. An output that has left the complement before the falling edge now gives the period, 10 ns, like a read that never arrives.
