Design review
=============

The plan of caybank was reviewed before design by reviewers who had only the specification, the plan and the locked limits, and who worked concrete cases through it by reading and arithmetic. A second review of the plan and the specification added four cases (S1 to S4). Each case below held for the plan; its fix is in the architecture and the circuits, and the last column says whether the test or run that covers it exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - R1
     - SLEEP released shortly before a rising edge. The clamps opened on that edge while VDDP was near 0.2 V, the registers powered up at random, and the next low phase wrote a random byte into a retained word or read a random word into the held DOUT.
     - critical
     - READY, from a rail-ready chain powered by VDDP, releases the clamps and the forcing. The CE and WE registers stay in clear until READY, so every earlier edge is a no-operation.
     - wake bench: releases at several phases with the pins presenting writes of complementary data, word lines checked below 0.1 V before READY
     - yes
   * - R2
     - Sign-off CPU time. About 2,500 PSP instances at about 12 ms a Newton iteration and 500 steps a cycle give 18 to 24 s a cycle, so one march corner could take over an hour.
     - critical
     - A budget of 200 CPU minutes and 5 s a macro cycle, measured first. The march runs one deck a pattern at once, saves only the nodes it needs, and faults aim at short rows.
     - seconds per cycle printed by the march bench, whole sign-off timed (still over budget: 14.5 s a cycle at tt, 13.2 s at ss_cold, 574 CPU minutes)
     - yes
   * - R3
     - DOUT already at the expected level, so a timed read measured 0 ns, and a read that never arrived voided the run instead of failing the row.
     - major
     - A write leaves DOUT unchanged, every timed read follows a read of the complement, and a read that never arrives prints 10 ns.
     - unit tests of the access measurement, planted word-line enable fault
     - yes
   * - R4
     - Wake bench at a fixed release phase, so any readiness time from 2.5 to 12.5 ns printed the same figure.
     - major
     - The wake bench searches the release-to-edge interval for the latest failing phase and times the first correct read from there.
     - wake bench
     - yes
   * - R5
     - Split bench with one row of cells and no row decoder, about 2.5 times faster than the macro.
     - major
     - Two full 16-cell columns with wire, unselected cells storing the opposite data, and a full row driven by the real predecoder and word-line driver.
     - split bench, loaded by all eight slices, compared with the split at SAE of the access bench at tt and ss_cold, within 5%
     - yes
   * - R6
     - Word line, write drive and SAE closing on the next rising edge at ss_cold, so a write to one row could overwrite the next row of the same column.
     - major
     - A self-timed reset from the falling edge ends them inside the low phase, with the word line below 10% of VDD 0.5 ns before the rising edge.
     - march: write after write to adjacent rows, read after write and read after read, with complementary data, at every corner
     - yes
   * - R7
     - A clocked element on VDD costs about 2.9 uA in sleep at 100 MHz, and a floating CLK would crowbar the first always-on gate.
     - major
     - No clocked element on VDD. Every input pin enters an inverter gate on VDDP.
     - sleep bench with CLK at 100 MHz and the inputs toggling
     - yes
   * - R8
     - Sleep current taken before VDDP settles, missing most of the header's share.
     - major
     - The sleep window opens on a settled VDDP and the bench checks that VDDP has stopped moving.
     - sleep bench prints the VDDP drift over its window
     - yes
   * - R9
     - A planted SAE fault two stages short left enough split to flip no row.
     - major
     - The fault takes SAE from the input of its chain and fails the model's split at SAE. The split budget counts the SA node and asks 120 mV in 0.3 ns.
     - faults check of the sign-off
     - no, comes with the model
   * - R10
     - Read SNM reserve inside the error of a 30-sample estimate.
     - major
     - Mean minus 3 sigma of at least 82 mV at fs_hot, with a pull-down to access ratio of 2.5 to 3, and write checked at sf_cold.
     - read_snm in the sign-off, 300-sample run as a make target
     - yes
   * - R11
     - A word checkerboard becomes column stripes through the column interleave.
     - minor
     - Patterns are defined on the physical array, cell (r, c) = (r + c) mod 2.
     - unit test mapping each pattern onto the array
     - yes
   * - R12
     - Wake-up binds the slow access, so an access that passes its own row can fail wake_time.
     - minor
     - Budget of t_ready plus access at most 4.5 ns at ss_cold.
     - datasheet reports ss_cold access and t_ready side by side
     - no, comes with the datasheet
   * - S1
     - Every march pattern repeated every 8 words, so a decoder that ignores an address bit passed and a 16-word memory could ship.
     - major
     - The walking one sits at bit (w + floor(w/8)) mod 8, so words that differ only in ADDR[4:3] hold different data. All 32 words are written before any is read.
     - unit test that every single-bit address alias changes the data of some pattern
     - yes
   * - S2
     - Write margin never run with mismatch, although the read SNM target favours a weak access device.
     - major
     - A fixed-seed mismatch bench at sf_cold that writes both values through the real write driver, mux and self-timed word line, with a positive margin required at mean minus 3 sigma.
     - write bench, write_margin row of the project's own configuration, 20 samples at sf_cold
     - yes
   * - S3
     - READY rising together with a CLK edge lets CE leave clear while WE does not, turning a write into a read.
     - major
     - WE leaves clear at READY and CE about 0.65 ns later, so an edge that finds CE released also finds WE released and an earlier edge is a no-operation. The first edge with CE high must come at least t_wake_setup after SLEEP falls, which is t_ready plus the CE release at ss_cold.
     - wake bench: releases 0.2, 0.5 and 1.0 ns before an edge and 0.1 ns after one, a write of complementary data presented at the next edge, then a read of the word
     - yes
   * - S4
     - No bench checked that DOUT is held in sleep, and sleep entry could be skipped by starting the bench asleep.
     - major
     - The sleep bench reads a mixed word and raises SLEEP within the transient, and compares DOUT with that word until the first read after wake-up.
     - sleep bench, bits_lost
     - yes
