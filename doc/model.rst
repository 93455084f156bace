Real-number model
=================

``model/caybank.sv`` is the macro as an event model in SystemVerilog for Icarus Verilog 13 (``iverilog -g2012``). The array is 32 words of 4-state logic (``words``), and the read path is evaluated in real numbers from block figures that the transistor benches measure, so the model's access time and its sense margin move with the netlists. Its ports are those of the macro without the supplies (``clk``, ``ce``, ``we``, ``addr``, ``din``, ``sleep`` and ``dout``), and its timescale is 1 ns / 1 ps.

Parameters
----------

Every figure is a plusarg (``+name=value``), read once at time 0. A run that lacks one stops with ``$fatal`` naming it. ``caybank/icarus.py`` reads them from a file of ``name value`` lines, where ``#`` starts a comment. The model bench writes such a file at each corner from its block runs (see Parameters from block runs), and ``make model_params`` copies the one at tt to ``tests/cases/model_tt.params`` for the self-checking bench and the reset test. The committed ``tests/cases/model_tt.params`` comes from the bench at tt on commit d7a32dd, before the slice's repair and the drawn array; the self-checking bench and the reset test judge the model's logic, which those figures only place in time.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Unit
     - Meaning
   * - vdd_v
     - V
     - Supply, the level that VDDP recovers to.
   * - t_wordline_ns
     - ns
     - Falling CLK (50%) to the selected word line at 50%.
   * - t_wordline_off_ns
     - ns
     - Falling CLK to a read's word line closing (50%).
   * - amplifier_split_rate_mv_per_ps
     - mV/ps
     - Growth of the split between the amplifier's nodes sa and sab while the word line is open, as they hold it when SAE crosses half the supply.
   * - t_sense_enable_ns
     - ns
     - Falling CLK to SAE at 50%.
   * - offset_mv
     - mV
     - Systematic sense offset, the settled difference between the amplifier's nodes at which it flips.
   * - offset_sigma_mv
     - mV
     - Sigma of the random sense offset.
   * - split_reference_mv
     - mV
     - Amplifier input (amplifier-node split minus offset) at which the two sense-to-DOUT delays hold.
   * - t_sense_dout_rise_ns
     - ns
     - SAE (50%) to a rising DOUT within 10% of VDD of its level, at split_reference_mv, in the slice alone.
   * - t_sense_dout_fall_ns
     - ns
     - SAE (50%) to a falling DOUT within 10% of VDD of 0, at split_reference_mv, in the slice alone.
   * - tau_latch_ns
     - ns
     - Regeneration time constant of the sense latch.
   * - t_sense_window_ns
     - ns
     - SAE high time. The output latch closes at its end.
   * - t_write_ns
     - ns
     - Falling CLK to the written cell flipped.
   * - t_ready_ns
     - ns
     - SLEEP falling to READY, from a collapsed VDDP.
   * - t_ce_ns
     - ns
     - READY to the release of the CE register's clear.
   * - t_collapse_ns
     - ns
     - Time constant of VDDP collapsing in sleep (waveform shape only).
   * - offset_seed
     - integer
     - 0 gives every slice offset_mv. Any other value draws offset_mv + offset_sigma_mv N(0,1) once for each of the 8 slices, from this seed. The model bench writes 1.

With ``+report`` the model prints one line when each read ends:

.. code-block:: text

   read <t0 ns> word <w> data 0x<hex> access_ns <a> split_at_sae_mv <s> wrong_bits <n>

access_ns runs from the falling edge to the last DOUT bit that changed (0 if none changed), and wrong_bits counts the decided bits that differ from the stored ones.

Operation
---------

The rising edge registers CE, WE, ADDR and DIN. A read registered with CE high and WE low starts at the falling edge t0. The split between the amplifier's nodes grows while the word line is open and is taken at SAE:

.. math::

   s = 1000 \, r \, \max(0, \min(t_{sae}, t_{wl,off}) - t_{wl})

with r the amplifier-node split rate in mV/ps and the times from the falling edge in ns. Slice b sees the input u = +s - o_b for a stored 1 and -s - o_b for a stored 0, where o_b is its offset, and decides 1 when u > 0. A split smaller than the offset therefore reads the wrong bit. The bit reaches DOUT at

.. math::

   t_0 + t_{wl} + (t_{sae} - t_{wl}) + t_{sense,dout} + \tau \ln(s_{ref} / |u|)

which is the word line, the split's growth up to the decision, the sense-to-DOUT delay through the amplifier, output latch and driver at the reference input s_ref (the rising or the falling delay, whichever way the bit goes), and the latch's regeneration from s_ref to the model's own input. The regeneration term is negative where |u| exceeds s_ref.

If the regeneration term exceeds t_sense_window_ns the latch has not resolved when the output latch closes, and the bit lands as x at t0 + t_sae + t_sense_dout + t_sense_window, with the slower of the two delays. A stored x reads as x. A bit that lands at the value DOUT already holds leaves DOUT still.

A write registered with CE and WE high puts the registered DIN into the registered word at t0 + t_write_ns and never moves DOUT. A cycle registered with CE low does nothing. An unknown CE or WE at the falling edge turns to x whatever the access may have touched, which is DOUT for a possible read and the addressed word for a possible write (every word if the address is unknown).

Sleep and wake-up
-----------------

SLEEP rising drops READY, puts the CE and WE registers in clear and turns the ADDR and DIN registers to x, since they sit on VDDP. The word lines are clamped, so any part of an access that has not landed (the write into the array, DOUT bits still to come) is dropped. DOUT holds. VDDP decays as vdd_v exp(-(t - t_sleep) / t_collapse_ns).

SLEEP falling starts VDDP's recovery, a half cosine from its present level that reaches vdd_v at READY. No logic reads VDDP. READY rises t_ready_ns after the release if SLEEP is still low. The WE clear releases at READY and the CE clear t_ce_ns later, so an edge before READY + t_ce_ns is a no-operation. ADDR and DIN stay x until the first rising edge after READY.

Time 0 is power-up: VDDP collapsed, READY low, the array, ADDR and DIN registers x, and the CE and WE registers in clear. If SLEEP is low at time 0 the model wakes as from a release at time 0. The output latches power up in an undefined state in silicon, and the model starts DOUT at 0 as the transistor benches do.

.. list-table::
   :header-rows: 1

   * - Register
     - Contents
   * - ce_q, we_q
     - Registered CE and WE, 0 while their clears are asserted
   * - addr_q, din_q
     - Registered ADDR and DIN, x from SLEEP rising to the first edge after READY
   * - ready
     - READY
   * - we_clear, ce_clear
     - Clears of the WE and CE registers
   * - dout_q
     - Output latches, driving dout
   * - vddp_v
     - VDDP in V, updated at every clock edge and sleep event

Parameters from block runs
--------------------------

The model bench (``benches/model.py``, bench ``model`` of ``signoff/caybank.toml``) is a command bench that simulates the blocks through the corner header and netlist that signoff gives it, with the sense slices extracted, and writes ``model.params`` into its run folder. It runs at every corner of the specification, and the blocks share no results with the other benches.

.. list-table::
   :header-rows: 1

   * - Block run
     - Circuit
     - Parameters
   * - column
     - control, register clock and registers, row decoder, slice drive, one slice with both its columns of 16 cells and the rest of the far row, seven more slices as the control lines' load; reads word 30 storing 0 with the other cells at 1 and DOUT falling, writes 1 and reads it back with DOUT rising
     - t_wordline_ns, t_wordline_off_ns, amplifier_split_rate_mv_per_ps, t_sense_enable_ns, t_sense_window_ns, t_write_ns
   * - slice
     - the slice alone with its drive and register load, the selected bitlines held at a difference through 2 kohm
     - offset_mv by a 6-step bisection, then tau_latch_ns from the time for the amplifier nodes to part by half the supply at 50 and 10 mV above that offset
   * - delay
     - the slice alone with its drive, register load and seven more slices on its control lines; two runs from the operating point in precharge, a read of 1 with DOUT rising from 0 and a read of 0 with DOUT falling from 1, each with the selected bitlines held 50 mV apart through 2 kohm, 0.1 V below the supply, from the end of precharge to SAE, which stays high for t_sense_window_ns
     - t_sense_dout_rise_ns, t_sense_dout_fall_ns, split_reference_mv
   * - offsets
     - the slice deck with the kit's MOS mismatch sections, at seeds 1 to 20
     - the sample sigma of the 20 offsets
   * - hand estimate
     - the slice's netlist as signoff gives it
     - the input pair's offset sigma by hand
   * - wake
     - the periphery of the column run released from a collapsed VDDP
     - t_ready_ns (SLEEP at 50% to READY at 50%), t_ce_ns (READY to the CE clear falling through 50%)

The offset is referred to the amplifier's own nodes, since the bisection holds the bitlines until the nodes have settled to the difference. The split that the model compares with it is therefore the split between sa and sab at the instant SAE crosses half the supply, and the split rate is that split in the column run over the word line's open time (50% to 50%, or to SAE if that comes first). The nodes hold only part of the bitline split, and the bench prints both and their ratio (amplifier_share). Where SAE comes before the word line has opened, as in the planted fault below, the open time is 0 and so is the model's split.

The sense-to-DOUT delays come from the delay run, not from the column run, so the model's access is not a replay of a transistor read. The delay run's split is measured between the nodes at SAE like the column's (46.3 and 44.4 mV at tt), and each delay holds at its own amplifier input, the split minus the signed offset. split_reference_mv is the falling read's input, and the rising delay is moved to it through tau_latch_ns. tau_latch_ns is measured between 10 and 50 mV above the offset, so the reference lies inside the range over which the logarithm is fitted. The column run's own sense-to-DOUT delays are printed beside them for comparison (column_sense_dout_fall_ns, column_sense_dout_rise_ns) and are not used.

offset_sigma_mv is the larger of two figures, and the bench prints both and which it took (offset_sigma_from_hand, 1 for the hand estimate). The first is the sample sigma (n - 1) of 20 offsets of the slice, each a run of its own in which the corner header's two MOS library lines name the kit's mismatch sections and ``.option seed=N`` is set, N from 1 to 20. Each sample's bisection starts at the slice's offset_mv and takes 5 trials over 40 mV either side of it, without the split bench's two end trials, which quantises a sample to 2.5 mV. The second is the hand estimate of the input pair, read from the slice's netlist: the NMOS devices with the gate on one amplifier node and a drain or source on the other, their gate areas summed for each side (fingers and copies included), each side drawing its threshold with 3.9 mV um over the square root of its area, so that the pair's difference has

.. math::

   \sigma = 3.9 \sqrt{1/A_{sa} + 1/A_{sab}}

which is 8.72 mV for two 1.6/0.25 um devices. The PMOS loads are left out of it, since both nodes sit near VDDP when SAE fires, so that the loads are off while the input pair decides; they and the current factors are in the samples. Twenty samples can read a quarter low by chance, which is why the hand estimate bounds the sigma from below.

t_collapse_ns is 50 ns, a shape only. The model bench writes offset_seed 1 into model.params, so that the march and wake records and the self-checking bench give each slice its own offset. The access read compared with the transistors uses a copy (access.params) with offset_seed 0, since the transistor read has no mismatch.

The bench then runs the access bench's read on the model (``model/access_tb.sv``: words 30 and 31 hold 0xaa and 0x55, DOUT starts at 0, and the reads of 31 and then 30 are timed) and prints the model's access and its amplifier-node split at SAE in offset sigmas (split_sigmas, the row model_split, at least 6 at every corner). At tt it also runs the access bench's own deck on the macro's transistors and prints the difference of the two access times as access_error_pct (the row model_agreement, at most 15%). A sense enable fired from the input of its delay chain (the planted fault ``tests/faults/sae_from_chain_input.patch``) comes before the word line opens, so the model's split at SAE is 0 and model_split fails (0 at tt, with SAE 7 ps before the word line's 50% point, on commit 2c9ad8f).

In run 8 (commit f6598ff), on the extracted array and the repaired slice, the bench gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplifier-node split at SAE
     - Bitline split at SAE
     - Offset sigma, 20 samples (used)
     - split_sigmas
     - Model access
     - Transistor access
   * - tt
     - 81.3 mV
     - 111.6 mV
     - 9.44 mV
     - 8.61
     - 1.077 ns
     - 1.113 ns (access_error_pct 3.23)
   * - ss_cold
     - 81.0 mV
     - 103.1 mV
     - 9.37 mV
     - 8.64
     - 1.710 ns
     - 1.825 ns
   * - ff_hot
     - 87.0 mV
     - 120.3 mV
     - 9.26 mV
     - 9.39
     - 0.765 ns
     - 0.788 ns
   * - sf_cold
     - 83.2 mV
     - 100.6 mV
     - 9.33 mV
     - 8.91
     - 1.392 ns
     - 1.440 ns
   * - fs_hot
     - 74.4 mV
     - 105.5 mV
     - 9.40 mV
     - 7.91
     - 1.385 ns
     - 1.444 ns

The transistor access at the corners other than tt is the access bench's of the same run, printed beside the model's for comparison and not judged. At every corner the samples' sigma lay above the hand estimate of 8.72 mV and was used. The bench took 312 CPU seconds at tt, where it also runs the macro's read, and 177 to 194 s at the other corners. Before the slice's repair the same bench gave 5.97 sigmas at tt (52.1 mV at the amplifier's nodes, sigma 8.72 mV by hand, on commit d7a32dd), below the row's 6.

Benches
-------

Every bench runs a fixed number of cycles from fixed seeds at 100 MHz and changes its inputs at the falling edge before the rising edge that registers them. ``caybank/icarus.py`` compiles a bench with the model into ``$SIGNOFF_DIR``, or ``build/model/`` when that is not set, runs it with the plusargs of a parameter file and prints its lines. It exits nonzero on a missing or garbled parameter file, an unknown, repeated or missing name, a compile error, a nonzero exit of vvp (a missing plusarg included) or a missing last line. A bench that runs to its last line exits 0, and its row in the sign-off judges the count.

.. list-table::
   :header-rows: 1

   * - Command
     - Bench
     - Last line
   * - ``python3 -m caybank.icarus check --params FILE``
     - ``tests/model/caybank_tb.sv``
     - ``failures = N``
   * - ``python3 -m caybank.icarus reset --params FILE``
     - ``tests/model/reset_tb.sv``
     - ``unknowns = N``
   * - ``python3 -m caybank.icarus access --params FILE`` (in the model bench)
     - ``model/access_tb.sv``
     - ``access_ns = T``
   * - ``python3 -m caybank.icarus march --params FILE [--seed N]`` (``make model_records``)
     - ``model/march_record.sv``
     - ``smallest_split_at_sae_mv = S``
   * - ``python3 -m caybank.icarus wake --params FILE`` (``make model_records``)
     - ``model/wake_record.sv``
     - ``wake_errors = N``

The self-checking bench keeps a reference memory and runs, in order: the checkerboard, its inverse and the walking one of ``caybank/patterns.py`` written and read back over all 32 words, March C- with 0x00 and 0xFF backgrounds, 4,000 random reads, writes and CE-low cycles, two sleeps of 20 cycles entered 0.1 ns after and 0.1 ns before the end of a CE-low cycle, accesses at edges before READY + t_ce after eight releases, and a write and a read at the first edge t_wake_setup = 2.5 ns after a release. Every word is read back after each sleep. DOUT is compared with the reference just before each rising edge, and any DOUT change outside the low phase of a read is a failure. In sleep CE is high between the edges and low at each edge, with WE, ADDR and DIN toggling. The bench reads t_ready_ns and t_ce_ns itself to place the early edges. It prints the first 20 failures and counts the rest.

The reset test powers up one model with SLEEP low and one with SLEEP high, releases the second, and then sleeps and wakes both three times. The first rising edge comes exactly 2.5 ns after each release (or after time 0) with CE high and writes a word, and the next edge reads it. Just after the first edge, after the write and after the read, dout, ce_q, we_q, addr_q, din_q and ready must be known.

The march record runs 10,000 accesses, March C- over all 32 words and then random reads and writes from ``+seed`` (1 by default), and counts the wrong and unknown bits read. The wake record releases SLEEP at 200 phases, (p + 0.5) x 0.05 ns after a rising edge. At each phase it fills the array, reads a word so that DOUT holds it, sleeps for four cycles and releases, once with a read of the complement word at every edge and once with writes at every edge of the sleep and at the first two edges after the release, followed by a read of every word. The wake time is counted from SLEEP falling to the last DOUT change of the first correct read. An access is judged against the model's own READY and CE clear, so the record checks that the edges before them do nothing and the edges after them work whole. The figures themselves are to be compared with t_ready_ns + t_ce_ns.

Results
-------

The model records (``make model_records``) run the model bench at the five corners and then the march and wake records in Icarus at each corner's parameters. The figures of the run on commit caab885 are in the datasheet's Real-number model section. At every corner the march read its 10,000 accesses without an error, and the wake record found no access that went wrong and none that landed before READY. The worst wake-up, 18.61 ns at ss_cold, is a release 2.08 ns before an edge, just too late for that edge: 2.08 + 15 + 1.58 ns. The wake bench on the transistors gave 18.66 ns in runs 5 and 7.

These records were made with the bitline split, the systematic offset in every slice and sigma from eight samples, before the model took the amplifier-node split. They have not been run again since. With ``tests/cases/model_slow.params``, the tt estimates with the split rate lowered to 0.01 mV/ps (2 mV at SAE against a 3.5 mV offset), the self-checking bench reports 2097 failures, since every stored 0 reads as 1.

SLEEP rising outside the entry window is modelled (whatever has not landed is dropped) but no bench checks it, because the transistors drop the access at ss_cold and let it land at ff_hot.
