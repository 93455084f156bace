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

In the first two whole sign-offs, march decks at sf_cold and fs_hot stopped with a time step too small naming the sleep controller's SLEEP inverter output, and the bench reran them at a relative tolerance of 1e-4. The node named is only the first unknown in ngspice's node order. The stop comes on the step where the eight sense amplifiers regenerate: one Newton iterate diverges to NaN, since PSP through OSDI has no voltage limiting, and every retry starts from it. With the trapezoidal rule and initial conditions the checkerboard deck of the present macro stopped the same way at sf_cold, 0.89 ns after a falling edge, and a damped trapezoidal rule (xmu = 0.4) stopped within 30 ns. The gear method from initial conditions took the same deck through with no bit error. Every macro deck now uses gear with uic, the rerun is gone, and a deck that stops fails its bench.

Sense amplifier far past its split
----------------------------------

Sense enable fired at 545 to 700 mV of split, and the word line stayed on until the reset, so every read discharged 16 bitlines to 0 V. Closing the word line from sense enable (taken from the enable's NAND output) came 260 ps after sense enable and still swung the bitlines 0.73 V, because the word line falls through the enable gate, the row NAND and the driver. The read word line is now closed from the replica word line's NAND output, four gates ahead, and sense enable fires 30 to 40 ps after it has closed, at 170 to 200 mV of split. A first version held the replica on with its own output as a latch, which worked in the column deck but stopped the operating point of the whole macro at ss_cold, so the replica now has an enable of its own that a read's off does not cut. With sense enable at the word line's close the amplifier nodes held only half the split, which is why it fires after the close. Moving the reset with it first ended writes 0.1 ns late and then 90 ps early, and the write pull-up of the enable gate is trimmed so that a write keeps its former end.

Slow register setup for a falling input
---------------------------------------

The first draft of the lean register had a 0.3 um PMOS in the master's pass gate, and a falling D needed 0.21 to 0.25 ns of setup at ss_cold because the master node rose slowly. The pass-gate PMOS is now 0.6 um and the input PMOS 0.9 um, which brings the setup to about 0.11 ns.

Cells disturbed by the start from initial conditions
----------------------------------------------------

Under uic the internal gate and source nodes of every PSP instance start at 0 V as well, and ngspice does not accept an initial condition on them. Their charge disturbs each cell by up to about 0.6 V for the first 0.1 ns before it recovers, so a start check over the whole lead-in failed the column deck although no cell changed state. The start check now judges the cells and word lines over the last nanosecond before the first rising edge.

Inputs before the start of the run
----------------------------------

When the inputs were moved to change at the falling edge before their rising edge, the column deck's own pin writer put the first change at -2 ns and every split and write run stopped before simulating. It now starts the first change at the first pin edge, as the macro deck writer does.

Wake search and timed run on different tolerances
-------------------------------------------------

On a copy with the header halved, the wake bench's search (relative tolerance 1e-3) found a release 2.227 ns before the edge failing, and the final run at 1e-4 read correctly there, so the bench stopped. Near the boundary the two tolerances moved the least interval by more than one bisection step. The search and its timed runs now use the same timing recipe.

Planted faults that were not caught
-----------------------------------

In the first whole sign-off neither planted fault was caught. With the access devices widened from 0.2 to 0.7 um the read SNM at fs_hot still came to about 104 mV, above the 60 mV limit, so the fault now types the width as 1.2 um, which leaves about 60 mV nominal and fails at mean minus 3 sigma. With the word-line enable taken from CLK the read happened in the high phase and DOUT already held the expected byte at the falling edge, which the access measurement treated as an error, so the run crashed instead of the row failing. An output that has left the complement before the falling edge now gives the period, 10 ns, like a read that never arrives.

A planted fault that stopped failing its row
--------------------------------------------

With the read word line closed from the replica, the planted fault that takes the word-line enable from CLK no longer fails read_access. The replica still fires from the falling edge, so sense enable reads the split that the word line left on the bitlines in the high phase, and DOUT arrived 0.79 ns after the falling edge at tt and 1.28 ns at ss_cold. The word line now fights the precharge devices for the whole high phase, and the read energy at tt rose from 1.59 to 7.15 pJ. The fault is now held to read_energy, and the write bench stops on it with no word-line pulse in the low phase, which is a crash rather than a catch.

A judged window with no time point in it
----------------------------------------

The landed sign-off of commit e0d78be stopped on the entry bench at ss_cold: each cell's state was the mean of v(q) - v(qb) over the time points between 1.0 and 0.1 ns before the end, and a function run, which steps up to 1 ns between edges, had no point in that 0.9 ns, so ngspice divided by zero for all 256 cells. The same holes could have emptied the start check's window at the end of the lead-in, where an empty window would have passed silently. Every macro deck now has a flat pwl source with a corner at each end of each judged window, which puts a break point there, and both windows echo an error when they hold no point. The entry bench's window_early deck at ss_cold then ran through with all 256 cells reported.

Amplifier nodes loaded unequally in the first slice layout
----------------------------------------------------------

The first drawn slice took sa and sab to tracks at different distances from the amplifier legs, and each of their metal1 rows crossed the other node's track. The extraction gave 14.2 fF on sa and 16.6 fF on sab, with 4 to 7 fF between them, which is a systematic offset in a latch that starts both nodes level. In a second try every sa and sab row was stretched to the same length, which balanced them at 19.1 fF each but added 7 fF of coupling, and the data lines beside them added 4.7 and 7.4 fF of unequal coupling through their parallel runs. sa and sab now run on the tracks either side of tail, each with its gate pads on its own side, the legs that they touch are centred on tail's track, and the data lines run two tracks away on both sides: the extracted wire is 10.06 fF on sa and 10.12 fF on sab.

Dummies kept by LVS and drains of unequal size
----------------------------------------------

The amplifier pairs were first drawn ABBA with a dummy at each end sharing the sa diffusion, drain and source shorted on sa and the gate on the supply. LVS kept the dummies as devices, because a dummy is dropped only with all three terminals on one net, and sa had four drain rows against one for sab. Each device now has four fingers in the order AABBBBAA, so each drain takes two rows, and the end dummies share the common source (tail for the NMOS pair, VDDP for the PMOS pair) with their gates on it too. A via to tail on the dummy's gate row would sit 0.21 um from the vias of the rows either side, under the 0.22 um via spacing, so the NMOS dummies' gates reach those rows through metal1 beside the leg.

Complement bitline coupled through the mux line
-----------------------------------------------

With the bitlines on alternate tracks and the mux line between the complement of column 0 and the true line of column 1, the extraction gave 2.2 fF from mbl to blb0. When column 0 is read, mbl follows bl0, so that coupling works against the split. The tracks are now ordered so that each bitline has a VDD shield on one side and its own column's mux line on the other (shield, bl0, mbl, bl1, shield, blb0, mblb, blb1, shield), and there is no coupling between the true and complement lines.

An output buffer that slowed DOUT
---------------------------------

On the extracted slice the time from sense enable to DOUT rose from 0.48 to 0.77 ns at ss_cold, because the latch side that rises does so through its 0.6 um keeper alone, into the DOUT driver's 3 um of gate and 6 fF of drawn wire. An inverter between q and the driver was tried, so that no latch side carries the driver. Falling DOUT came to 0.72 ns but rising DOUT to 0.87 ns, since q then rises through its keeper into the inverter and a longer track, and the change was not kept.

Systematic offset from the isolation line
-----------------------------------------

With the slice drawn, the split bench at tt found a mean offset of -12.5 mV over its 20 samples (sigma 7.3 mV), against 0.2 mV on the schematic. The two isolation devices were stacked legs, and only the upper one's gate row carried the iso line, right beside the sa row, so the iso edge that cuts the amplifier from the bitlines coupled 0.22 fF into sa and none into sab at the moment sense enable fires. The isolation pair is now drawn as two mirrored legs side by side on one gate, with sa and sab on the same row, and the same run gave a mean of -4.1 mV (sigma 6.4 mV).

A start transient counted as a spurious word line
-------------------------------------------------

The first whole sign-off with the extracted slices failed wake_spurious at ff_hot with 4, one for each release phase: every word line had reached 0.102 V before READY. The peak came 1 ps after the start of each run, where the start from initial conditions lifts all 16 word lines together, and it had been 0.09 to 0.10 V at every corner before. From 2 ns on, the word lines stayed below 0.042 V before READY at ff_hot and below 0.026 V at fs_hot and ss_cold. The wake bench now judges the word lines from the start of the lead-in's check window to READY, and it fails if a release ever comes before that window.

One sense-to-DOUT delay in the model
------------------------------------

The first block run of the model bench read a stored 1 with DOUT rising, and gave 0.49 + 0.37 = 0.86 ns from the falling edge to DOUT at tt, against 1.00 ns for the access bench on the same macro. In the access run the outputs that rose did so 0.88 ns after the edge and those that fell 1.00 ns after it, since the latch side that pulls DOUT low rises through its keeper into the driver's gate. The column run now reads a stored 0 with DOUT falling first, then writes 1 and reads it back with DOUT rising, and the model takes a delay for each direction.

A split rate that overstated the split at SAE
---------------------------------------------

The model's split rate was first taken as the bitline split between the word line's 50% points over the time between them: 1.24 mV/ps at tt, so 144 mV at SAE in the model against 117 mV on the transistors. The bitline split peaks as the word line closes and then falls while the amplifier nodes, still connected through the mux and isolation devices, take their share of it before SAE. The rate is now the transistors' split at SAE over the word line's open time (1.01 mV/ps at tt), so it counts that sharing.

Small metal1 pads in the bitcell
--------------------------------

The first drawn array failed M1.d (0.09 um2 of metal1 at least) on every stacked contact and via: the bitline, VDD and word-line pads were 0.21 by 0.29 um, 0.061 um2. The bitline and VDD pads now run 0.42 um along the cell edge, and the word-line pad 0.46 um up the cell boundary, away from the neighbouring metal1.

Select too close to the pull-up gates
-------------------------------------

The same run failed pSD.i: the select must reach 0.30 um past a PMOS gate, and it had been drawn 0.18 um past the pull-up's contact pads, 0.255 um past the gate. The select now spans 0.30 um either side of the pull-up strip, and the tie row's substrate ties were narrowed by 0.05 um to keep their own select 0.31 um from it.

Word line crossing half the supply at the start
-----------------------------------------------

The first array_split run found the word line's 50% point at 0.06 ps and a split of 0 mV. The start from initial conditions lifts the word line to about half the supply through its coupling to the bitlines and supplies for the first few picoseconds. The bench now holds a 1 ns lead-in with the precharge on, checks the selected cell and its neighbour there, and takes the word line's crossing only after 1 ns.

Isolation reopened after each read
----------------------------------

The isolation devices were cut by sense enable and reopened when sense enable and the output latch's enable fell, 2.33 ns after the falling edge at ss_cold, while the column was still selected and its bitlines waited for the next precharge. The amplifier's low node then pulled the selected bitline down by 0.35 to 0.58 V and sat near mid-rail on its inverter's input. The control now brings out renb, a read window that opens in the high phase of a read and shuts as sense enable rises, and the slice drive opens the isolation only while renb is low, precharge has ended and sense enable is low. The amplifier nodes have precharge and equalise devices of their own on VDDP, so they no longer need the bitlines to recover between reads.

Bitline pulled in regeneration
------------------------------

With the isolation shut by sense enable alone, the isolation gate rose about 150 ps after sense enable crossed half the supply at ss_cold, and the amplifier's common-mode dip in that time pulled the selected high bitline down by 86 mV after sense enable. The gate cannot rise sooner than about two gate delays after sense enable, while the dip starts within one. The amplifier's tail now has a second device in series, gated by the isolation line, so the amplifier regenerates only once the isolation is cut. The bitline then moves by less than 3 mV after sense enable, and the access at ss_cold is about 0.15 ns longer.

Amplifier nodes behind the bitlines
-----------------------------------

Once the isolation opened only at the end of precharge, the amplifier nodes held 67% of the bitline split at sense enable on the schematic at ss_cold: the 0.6 um PMOS half of the mux and the 0.8 um isolation device put about 14 kohm between bitline and amplifier node. The mux's PMOS halves and the isolation devices are now 1.2 um, and the amplifier nodes hold 85 to 87% of the split at ss_cold and tt.

Output latch written in the common-mode dip
-------------------------------------------

The output latch was written by one inverter on each amplifier node, so during regeneration, when both nodes dip, both inverters could pass their trip points together and both latch sides were pulled at once. Each side is now written by a NOR of its own amplifier node and the other node's inverter, so it writes only once one node is low and the other is still above its inverter's trip point.

A model that compared the bitline split with the amplifier's offset
-------------------------------------------------------------------

The model took the bitline split at SAE, 116.9 mV at tt, and divided it by a sigma from eight offset runs, 5.0 mV, for 23.4 sigmas. The offset is referred to the amplifier's nodes, which held only 52.1 mV at that SAE, and eight runs read low against 6.56 mV from twenty and 8.72 mV for the input pair by hand. Its sense-to-DOUT delays came from the column run at the column's own split, so the regeneration term was zero there and the agreement with the transistor read was close to a replay. The model now takes the amplifier-node split, the larger of the twenty samples' sigma and the hand estimate, and the sense-to-DOUT delays from the slice alone at a 50 mV split, and the same slice gives 5.97 sigmas.

The first slice-alone run read 1 and then 0 in one transient. At ss_cold the amplifier's low node from the first read had not recovered through the isolation device and the 2 kohm bitline drive by the second SAE, which found the nodes 48 mV the wrong way, and DOUT never fell. Each read is now a run of its own from the operating point.

Read word line closed before it was up on the drawn array
---------------------------------------------------------

With the extracted array in place of the estimated one, a row's word line carries 16.1 fF of wire against the 4.5 fF estimated, 27.8 fF in all, and rises in about 166 ps at ss_cold instead of 100 ps. The replica, trimmed on the estimated row so that a read word line stayed open 0.2 ns, then closed it 172 ps after its 50% point at only 0.94 V, and the split at SAE fell to 42 mV at ss_cold (access bench, 113 mV before). The replica now carries the extracted row's wire, its pull-down stack is a row's 0.9 um instead of the trimmed 1.6 um, so the read word line stays open about 0.29 ns and reaches full level, and the sense enable nand is 1.5 um instead of 1 um so SAE still rises about 55 ps after the word line closes. The split at SAE is 170 mV at ss_cold and the access 1.618 ns (access bench on the repaired schematic slices and the extracted array). The word-line driver stays at 2 um until the decoder is drawn, since the rule's 3.5 um on the drawn row slows the row gate by as much as it speeds the word line.

Precharge track between the amplifier nodes
-------------------------------------------

In the first drawing of the two-column slice the precharge gate reached the amplifier's own precharge devices on a metal2 track in the middle of the slice, between the sa and sab tracks, and the extraction gave each amplifier node 3.0 fF to precharge, half of its wire. The precharge now comes down a track at each edge of the amplifier and crosses once, on a wire under the isolation pair that runs beside sa and sab alike, and the nodes came to 5.84 and 5.75 fF.

Read energy past its limit
--------------------------

With the repaired sense path and the first two-column drawing the read energy at tt came to 2.060 pJ against the 2 pJ limit. The isolation line had grown from about 24 to 85 fF (wider isolation devices, the eight gated tails and a second full-width line), and the precharge line carried the amplifier's own precharge devices at 0.4 and 0.8 um and 8.2 fF of wire a slice; both switch in every read. The amplifier precharge is now of the least width (it still restores a node read low within 0.6 ns of the high phase), the precharge reaches the amplifier in metal3, the tail's isolation gate takes the isolation track rather than a line of its own, and the isolation driver is smaller.

Read energy past its limit with the drawn column
------------------------------------------------

With the drawn array and the redrawn slice in place the energy bench gave 2.037 pJ at tt against the limit of 2 pJ. A run of the energy parts on the same netlists with schematic slices gave 1.779 pJ, so about 0.26 pJ comes from the slice's drawn wire: the precharge line alone carries 5.55 fF of wire a slice and the isolation line 3.18 fF, both switching every read, and the amplifier nodes 5.65 fF each against the 3 fF budget. The periphery's own share is large too (control 0.476 pJ, slice drive 0.346 pJ). The amplifier tails went back to 1.5 um, the mux's PMOS halves to 1.0 um and the replica's stack was trimmed to 1.0 um, which shortens the read word line by about 20 ps at ss_cold: 1.999 pJ, with the amplifier nodes still holding at least 66.9 mV on the weakest of 20 samples at ss_cold. The window alone moves the energy by about 0.01 pJ a tenth of a micron of the replica stack (2.037, 2.024 and 2.005 pJ at 0.9, 1.0 and 1.2 um). The margin is thin, and the slice's line wire is where the next saving lies.

A planted fault that no longer applied
--------------------------------------

Run 8 failed its faults check: the patch of the SAE-chain fault carried the old sense enable nand's line as context, and the nand had been widened from 1 um to 1.5 um for the drawn array, so the patch did not apply and the fault never ran. The patch is now made against the retimed control. A patch's context has to be made again whenever the lines around it change.

A net called le in the column deck
----------------------------------

The first split bench on the drawn array saved v(le) and stopped with a syntax error before writing its waveforms: ngspice's expressions read le as the less-or-equal operator. The column deck's latch enable net is now called latch_enable. In the macro the net is xmacro.le, which the parser takes as a name.
