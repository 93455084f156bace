Design review
=============

The plan of caybank was reviewed before design by reviewers who had only the specification, the plan and the locked limits, and who worked concrete cases through it by reading and arithmetic. A second review of the plan and the specification added four cases (S1 to S4). The first macro was then read as a designer would read it (every netlist and bench, the measurement code, the access waveforms at ss_cold) and its sign-off run again, and the plan was changed for sleep entry, sense timing and simulation cost; that review added cases R13 to R21. The macro with drawn slices and its model was read in the same way (R22 to R26), the amplifier's netlist was read against the kit's mismatch model (R32), and the plan for the drawn column, the decoder and the second bank was reviewed by reading and arithmetic (R27 to R31). Each case below held for the plan or the first macro; its fix is in the architecture and the circuits, and the last column says whether the test or run that covers it exists yet.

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
     - seconds per cycle printed by the march bench, whole sign-off timed (still over budget: in run 3, pinned to two cores, 8.5 s a cycle at tt and 13.1 s at ss_cold, 250 CPU minutes and 129 minutes of wall time; listed in the pending list)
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
     - faults check of the sign-off (sae_from_chain_input fails model_split, run 7)
     - yes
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
     - datasheet reports ss_cold access and t_ready side by side (1.62 and 1.27 ns, t_ce 0.85 ns, run 7)
     - yes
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
   * - R13
     - The wake bench printed its spurious count and the sleep bench the VDDP drift, but no row read either, so a lost CE clear would still sign off. The release runs ran at ss_cold only and read back one word.
     - major
     - Rows of the project's own: wake_spurious and wake_access at ss_cold, ff_hot and fs_hot, and vddp_settled at ff_hot. After each release run all 256 cells are compared with what they must hold, which sees a stray write in any word without 32 more read cycles a run.
     - wake bench at three corners, sleep bench
     - yes
   * - R14
     - SLEEP rising 0.3 ns after the falling edge of a write clears CE and WE at once and can cut the word line mid-write; rising during a read, FORCE can close the output latch on an unresolved byte. Only one entry phase was simulated.
     - major
     - An entry window is published: SLEEP rises in a cycle whose rising edge registered CE low, with CE low at every edge until t_wake_setup after SLEEP falls. Both ends of the window are simulated, and SLEEP rising 0.3 ns after the falling edge of a write and of a read is simulated once and its effect recorded in the README.
     - entry bench, sleep_entry row at ss_cold and ff_hot
     - yes
   * - R15
     - The final wake run was not checked to fail at its first edge, and the figure was timed from the latest failing interval, short of the boundary.
     - minor
     - The bench fails if the final run's first read worked, and counts the figure from the least working interval. The search and its timed runs use one recipe, since the boundary moves with the tolerance.
     - wake bench
     - yes
   * - R16
     - Sense enable fired at 545 to 700 mV of split and the word line stayed on until the reset, so every read discharged 16 bitlines to 0 V.
     - minor (margin)
     - The read word line is closed from the replica word line and sense enable fires just after it, at 170 to 200 mV of split, at least twelve offset sigmas at every corner.
     - access, split and energy rows
     - yes
   * - R17
     - The 200 CPU-minute budget could not be met with the first levers: about 380 iterations a cycle at 16.9 ms made 130 to 180 CPU minutes for the march alone.
     - critical
     - End-of-phase sequences once a corner, the offset by bisection, no more ngspice runs than cores, a shared register clock with leaner registers, one set of forced slice gates, resistive pin drivers in function decks and inputs changing with the falling edge. The final CI is timed on two cores.
     - final CI pinned to two cores, recorded in the README
     - yes
   * - R18
     - With uic every node without an initial condition starts at 0 V: a 0 V header gate turns the header on in a deck meant to start asleep, and 0 V word-line driver inputs raise every word line.
     - critical
     - Initial conditions on every node that sets the mode (sleep controller, VDDP, word-line driver inputs, bitlines, registers, the reset latch, the replica and output latches). A deck fails if a preloaded cell has changed or a word line is above 0.1 V at the end of the lead-in, and the wake bench fails if VDDP is above 0.1 V at the release.
     - start check in every macro and column deck, wake bench
     - yes
   * - R19
     - One reset cannot close a read's word line at sense enable, keep sense enable on for the latch and keep the write pulse.
     - major
     - Three ends: the read word line closed from the replica word line's NAND output, the reset latch ending sense enable and the output latch, the write word line ended by the reset as before.
     - access and write_margin rows, bitline swing recorded at tt and ss_cold
     - yes
   * - R20
     - The planted sense-enable fault named no row that could fail, since the model takes the same patched control in its block runs.
     - major
     - A row of the project's own on the model's split at sense enable in offset sigmas at every corner, which the fault fails.
     - faults check (sae_from_chain_input fails model_split at all five corners with 0 to 0.25 sigmas, run 7)
     - yes
   * - R21
     - The wake equation left out t_ce, the delay from READY to the CE clear's release, and an edge inside t_ce drops a write silently.
     - minor
     - t_ce is printed by the wake bench and named in the README beside t_ready, and a write is presented at the least working interval and must land.
     - wake bench (t_ce_ns, least-interval write)
     - yes
   * - R22
     - The bitline_split row compared the bitline split with an offset referred to the amplifier's own nodes. At SAE the nodes of the first drawn slice held only 44 to 59% of the bitline split, so sigma(offset / split) taken at the amplifier was 0.117 to 0.146 against 1/6, and the weakest of 100 samples had 26.6 mV.
     - critical
     - The row takes its split between the amplifier's nodes at SAE, with the bitline split printed beside it. The amplifier's nodes are drawn compact, at most 3 fF of wire each, and have their own precharge, so they hold most of the bitline split.
     - split bench: bitline_split and amp_split (every sample at least 60 mV) at five corners, amplifier_share printed (run 8: weakest sample 63.8 mV, sigma(offset / split) at most 0.121; the nodes hold 64 to 87% of the bitline split, below the 75% budget at three corners, listed as pending)
     - yes
   * - R23
     - The output latch's enable followed SAE by about 0.1 to 0.2 ns, and nothing judged how long after the latch settled it closed; a weak mismatch sample could close it on an unsettled value. The DOUT track ran beside the latch node qb.
     - minor
     - The output latch is written only by a resolved amplifier, its enable closes at least 150 ps after the latch settles, and the DOUT track is drawn away from the latch's nodes.
     - latch_hold on every split-bench sample at five corners (run 8: least 238 ps)
     - yes
   * - R24
     - The isolation devices reopened when SAE and the latch enable fell while the column was still selected, and the amplifier's low node pulled the selected bitline 0.35 to 0.58 V further down after every read, resting on the output latch's inverter input for about 3 ns.
     - major
     - Isolation conducts only in a read, from the end of precharge until SAE, and stays off until the next precharge. The amplifier's nodes are precharged and equalised to VDDP by devices of their own.
     - bitline_hold in the access bench at five corners (run 8: 0 mV at each), read_energy
     - yes
   * - R25
     - The model compared the bitline split with the amplifier-node offset, took sigma from 8 runs, gave every slice the same offset, and added the transistor read's own SAE and sense-to-DOUT delays back into its access time, so its agreement was close to a replay.
     - major
     - The model uses the amplifier-node split, sigma from at least 20 fixed-seed samples or the hand estimate if larger, its own offset for each slice, and an access time that is the sum of its equations with the sense-to-DOUT delay from the slice alone.
     - model_split and model_agreement, the model reference (run 8: 7.91 to 9.39 sigmas, 3.23%)
     - yes
   * - R26
     - The offset had a mean of -3.3 to -4.1 mV at the five corners because the tail coupled unequally to the two amplifier nodes (2.644 against 2.541 fF) and falls 0.65 V at SAE. The README gave another cause.
     - minor
     - Tail drawn symmetric to both nodes, the slice extracted again, the cause corrected in the README and the failure notes.
     - split bench: offset mean at five corners, in the README and datasheet (run 8: +0.39 to +0.78 mV)
     - yes
   * - R27
     - The second bank's glue on VDD with a clock gate keeps switching in sleep with CLK and the inputs toggling, about 5.4 uA at ff_hot against 3.0 uA.
     - critical
     - SLEEP enters the glue, every pin enters a NOR with SLEEP whose SLEEP device sits at the rail, block enables and bank clocks are held low in sleep.
     - caybank2's sleep row, with the second bank
     - no
   * - R28
     - The drawn word line was not held to the replica that closes it and times SAE. A word line 0.2 ns slower than the replica would close before it is up, and an array row with an ideal ramp into bare bitlines would pass a cell with half the read current.
     - major
     - The replica carries the extracted array's word-line load; the array row drives its word line through the word-line driver's netlist and loads its bitlines with the slice's netlist; the access bench prints the read word line's lag behind the replica at rise and fall. The decoder's tracking row comes with the drawn decoder.
     - array_split in the array's configuration (run 8: 284 mV at ss_cold); wordline_lag_rise_ps and wordline_lag_fall_ps in the access bench (the replica rises 36 to 92 ps after the read word line and falls only at the reset); the tracking row with the row decoder
     - in part: array_split and the printed lag; the tracking row comes with the decoder
   * - R29
     - The second bank's DOUT select needs a read strobe that caybank does not bring out, and taking SAE brings an unforced VDDP signal into VDD.
     - major
     - caybank brings out RS, the output latches' enable on VDD, held low by FORCE; the select is a NOR set-reset latch set by bank 0's RS and cleared by bank 1's.
     - caybank2's bank_function, with the second bank
     - no
   * - R30
     - Two-bank decks cost about 19 s a cycle, so the planned rows would add 45 to 80 CPU minutes, and a short idle stretch never tries the full-swing first access.
     - major
     - caybank2's benches and its fault share at most 60 CPU minutes, with retention judged from each cell's state against its initial condition and the idle bank started with its bitlines at 0 V.
     - caybank2's CPU minutes, with the second bank
     - no
   * - R31
     - caybank2's read energy had 0.1 pJ for the glue and the idle bank, about half of what the bank clock pins, the glue's clock nodes and the DOUT select draw.
     - minor
     - 0.2 pJ for the glue and the idle bank, with caybank held at most 1.7 pJ before caybank2 is built.
     - caybank2's energy row, with the second bank
     - no
   * - R32
     - The amplifier's netlist gave its input pair one device's threshold sigma (6.2 mV); the pair's difference is the square root of two times that, 8.7 mV, before the loads, and the 20 samples' 6.1 to 6.8 mV agreed with the wrong figure, so every figure in offset sigmas read about a third high.
     - major
     - The hand figure corrected beside the devices; the model's sigma is the larger of its samples' sigma and the hand estimate, said which; amp_split judges against the 10 mV budget, not a measured sigma.
     - model_split, the model reference, amp_split
     - yes
