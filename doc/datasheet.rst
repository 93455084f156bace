caybank datasheet
=================

caybank is a 32-word by 8-bit single-port SRAM macro for IHP SG13G2, built as the packet buffer of a duty-cycled low-power radio. It runs from one supply of 1.08 to 1.32 V at up to 100 MHz. The rising clock edge registers the address, data and controls, and a read completes in the low phase of the same cycle. A power-gated sleep switches the periphery off and keeps all 256 bits, and the macro is ready for its first access 2.5 ns after SLEEP falls.

Every block is a transistor netlist of the kit's 1.2 V sg13_lv devices. The array and the sense slice are drawn, and their extracted netlists are simulated in the macro. The decoders and the control are not drawn yet.

Block diagram
-------------

.. code-block:: text

           CLK CE WE ADDR[4:0] DIN[7:0]                  SLEEP
              │        │                                   │
    ┌─────────▼────────▼────────┐                  ┌───────▼────────┐
    │ register_clock, 15 input  │                  │ sleep_ctrl     │
    │ registers (VDDP)          │                  │ PMOS header,   │
    ├───────────────────────────┤                  │ VDDP decap,    │
    │ control (VDDP)            │◄──── READY ──────┤ rail-ready     │
    │ clock phases, replica     │                  └───────┬────────┘
    │ word line, SAE, reset     │                          │ CLAMP FORCE
    └──┬─────────────┬──────────┘                          │
       │ WLEN        │ PREB YSEL SAE RENB    ┌─────────────▼────────────┐
    ┌──▼───────────┐ └──────────────────────►│ slice_drive (VDD)        │
    │ row_decoder  │                         │ forced PG YS ISO LE      │
    │ 2 predecoder │  ┌──────────────────────┴──────────────────────────┐
    │ 16 WL driver ├──► array: 16 x 16 bitcell (VDD)                   │
    │ WL clamps    │  ├─────────────────────────────────────────────────┤
    └──────────────┘  │ sense_slice x 8: precharge, 2:1 mux, isolation, │
                      │ latch SA, write driver, output latch            │
                      └────────────────────────┬────────────────────────┘
                                               ▼ DOUT[7:0]

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - Clock. CE, WE, ADDR and DIN are registered on the rising edge.
   * - CE
     - input
     - Access enable. A cycle registered with CE low is a no-operation.
   * - WE
     - input
     - 1 writes DIN, 0 reads.
   * - ADDR[4:0]
     - input
     - ADDR[4:1] selects the row, ADDR[0] the column of each pair.
   * - DIN[7:0]
     - input
     - Write data.
   * - SLEEP
     - input
     - Asynchronous. 1 switches the periphery off, clamps the word lines and holds DOUT.
   * - DOUT[7:0]
     - output
     - Read data, valid in the low phase of the read cycle. Unchanged by writes and CE-low cycles, and held through sleep until the next read.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V.

Bit b of word w is stored in row w[4:1] and column 2b + w[0]. Every input pin enters an inverter gate on the gated rail VDDP, so the inputs and CLK may toggle or float during sleep. After power-up the array and the output latches hold no defined data; DOUT is defined from the first read.

Operation
---------

Read and write
~~~~~~~~~~~~~~

During the high phase of CLK the bitlines precharge and equalise while the predecoders settle on the registered address, and the sense amplifier's own nodes are precharged and equalised to VDDP. The falling edge opens the selected word line and, in a read, a replica word line with the same driver and the drawn row's load. The replica closes the read word line about 0.28 ns after it opens at ss_cold, so the selected bitlines split by about 0.1 V, and it fires sense enable (SAE) about 60 ps after the word line has closed. The isolation devices conduct only in a read, from the end of precharge until SAE, and stay off until the next precharge, so the amplifier's low node cannot pull the selected bitline further down after SAE. The amplifier regenerates once the isolation is cut, and the output latch is written only by a resolved amplifier and closes after it has settled. A self-timed reset ends SAE and closes the output latch inside the low phase. A write drives the selected column through the mux for a word-line window that the reset ends, and SAE and the output latch stay idle, so DOUT keeps the last data read.

.. image:: timing_read_write.png

Sleep and wake-up
~~~~~~~~~~~~~~~~~

SLEEP rising forces precharge on, turns the mux and isolation devices off, closes the output latches, clamps every word line low and turns the PMOS header off, so VDDP collapses. The array, the slice drive, the output latches and the sleep controller stay on VDD. SLEEP may rise at any time in a cycle whose rising edge registered CE low (the entry window), and CE must be low at every rising edge until t_wake_setup after SLEEP falls.

After SLEEP falls, VDDP recovers through the header and a rail-ready chain on VDDP raises READY. Until READY the CE and WE registers are held in clear, so any earlier edge is a no-operation. WE leaves clear at READY and CE t_ce later. The first rising edge with CE high must come at least t_wake_setup = 2.5 ns after SLEEP falls, and it is then a full access. DOUT holds the last data read through the whole sequence.

.. image:: timing_sleep_wake.png

SLEEP rising 0.3 ns after the falling edge of an access, outside the entry window, was simulated once for a write and once for a read (run 3, schematic slices). At ss_cold the access was dropped whole: the word kept its old value and DOUT its old byte. At ff_hot both had landed before SLEEP rose. The macro gives no other outcome for such an access, but the entry window is required.

Timing
------

Read access is measured from the falling CLK edge (50%) at the macro pin to the last DOUT bit within 10% of VDD of its level, with each DOUT loaded by the D input of an sg13g2_dfrbp_1 and the pins driven through kit buffers with 100 ps edges. The worse of a read of 0x55 and a read of 0xaa on the far row is given, each following a read of its complement.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Source
   * - read access from the falling edge (ns)
     - 1.113
     - 1.825
     - 0.788
     - 1.440
     - 1.444
     - extracted, run 8
   * - read access, the model (ns)
     - 1.077
     - 1.710
     - 0.765
     - 1.392
     - 1.385
     - model, run 8
   * - t_ready, SLEEP falling to READY (ns)
     - 0.77
     - 1.21 (1.28)
     - 0.56
     - 0.95
     - 1.00
     - model bench's wake block run, run 8; in brackets the wake bench at ss_cold, extracted, run 8
   * - t_ce, READY to the CE clear's release (ns)
     - 0.62
     - 0.84 (0.85)
     - 0.52
     - 0.72
     - 0.80
     - as above
   * - wake-up, SLEEP falling to the first correct read (ns)
     - not searched
     - 18.87
     - not searched
     - not searched
     - not searched
     - wake bench, extracted, run 8 (the model's 200-phase records were not run again on this design)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - clock period
     - 10 ns at least (100 MHz), 5 ns low phase
     - specification
   * - setup of CE, WE, ADDR and DIN to the rising edge
     - 0.08 ns
     - schematic registers, make register_timing on commit 479f4c2, all five corners
   * - hold after the rising edge
     - 0 ns
     - as above
   * - t_wake_setup, SLEEP falling to the first rising edge with CE high
     - 2.5 ns
     - published; t_ready + t_ce is 2.13 ns at ss_cold (run 8)
   * - sleep entry
     - SLEEP rising in a cycle whose rising edge registered CE low
     - both ends simulated at ss_cold and ff_hot, run 8

Specification
-------------

Every figure names the netlist it comes from and its run. Run 8 is the whole sign-off of commit f6598ff on a clean clone (``.ci/run`` with an empty HOME, 2026-12-26). In its macro benches and in the column decks of the split, write and model benches, the array and the eight sense slices are the netlists extracted from their layouts with capacitance, and every other block is its schematic with estimated wire loads, which is marked "extracted" below. The model figures are from the model bench of the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - read_access
     - at most 4 ns
     - 1.825 ns
     - ss_cold (worst of five)
     - extracted, run 8
   * - read_access_slow (stretch)
     - at most 3 ns
     - 1.825 ns
     - ss_cold
     - extracted, run 8
   * - function_typical
     - 0 bit errors
     - 0 (checkerboard, inverse, walking one, end-of-phase sequences)
     - tt
     - extracted, run 8
   * - function_corners
     - 0 bit errors
     - 0
     - all five
     - extracted, run 8
   * - read_snm, mean - 3 sigma of 30 samples
     - at least 60 mV
     - 174.5 mV
     - fs_hot (worst of five)
     - schematic bitcell, run 8
   * - bitline_split, sigma(offset / split) of 20 samples, split between the amplifier's nodes
     - at most 1/6
     - 0.121 (a mean split of 8.5 offset sigmas)
     - fs_hot (worst of five)
     - extracted, run 8
   * - sleep_current
     - at most 1.5 uA
     - 0.911 uA
     - ff_hot
     - extracted, run 8
   * - sleep_retention
     - 0 bits lost
     - 0
     - ff_hot
     - extracted, run 8
   * - wake_time
     - at most 20 ns
     - 18.87 ns
     - ss_cold
     - extracted, run 8
   * - read_energy, 100 MHz, 16 reads of consecutive words, every DOUT bit toggling
     - at most 2 pJ a read
     - 1.9994 pJ
     - tt
     - extracted, run 8
   * - model_agreement
     - within 15%
     - 3.23% (model 1.077 ns, transistors 1.113 ns)
     - tt
     - model against extracted, run 8
   * - model_split (own row)
     - at least 6 offset sigmas
     - 7.91 (7.91 to 9.39)
     - fs_hot (worst of five)
     - model, sigma from 20 fixed-seed offset samples of the extracted slice, run 8
   * - amp_split (own row), every one of 20 samples
     - at least 60 mV
     - 63.8 mV
     - fs_hot (worst of five)
     - extracted, run 8
   * - latch_hold (own row), every one of 20 samples
     - at least 150 ps
     - 238 ps
     - ff_hot (worst of five)
     - extracted, run 8
   * - bitline_hold (own row)
     - at most 20 mV
     - 0 mV
     - all five
     - extracted, run 8
   * - write_margin (own row), mean - 3 sigma of 20 samples
     - above 0 ps
     - 573 ps
     - sf_cold
     - extracted, run 8
   * - sense_time (own row, slice alone)
     - at most 1 ns
     - 0.851 ns
     - ss_cold
     - extracted slice, run 8
   * - array_split (own row, array alone)
     - at least 120 mV
     - 284 mV
     - ss_cold
     - extracted array, run 8

Reads that alternate between words whose addresses differ in every bit, with every DOUT bit toggling, draw more than 2 pJ a read.

The split bench gives the sense offset a mean of +0.39 to +0.78 mV and a sample sigma of 9.0 to 9.3 mV over its 20 samples at each corner, and the model bench's 20 samples 9.26 to 9.44 mV (run 8). Both lie above the input pair's hand estimate of 8.72 mV, since the loads add to it. The mean amplifier-node split is 8.5 to 9.8 of those sigmas, below the twelve that the plan aims at, and the weakest sample keeps 63.8 mV.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
     - Purpose
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
     - typical figures, read energy, model agreement
   * - ss_cold
     - slow
     - 1.08 V
     - -20 C
     - worst
     - read access, wake-up
   * - ff_hot
     - fast
     - 1.32 V
     - 85 C
     - best
     - sleep current, fastest sleep controller
   * - sf_cold
     - slow n, fast p
     - 1.08 V
     - -20 C
     - typical
     - write margin
   * - fs_hot
     - fast n, slow p
     - 1.08 V
     - 85 C
     - typical
     - read stability

Characteristic curves
---------------------

The plots are drawn by ``doc/plots.py`` (``make plots``) from a sign-off folder and the records. Those committed here were drawn from run 8 (the timing diagrams with its ss_cold figures: t_ready 1.28 ns, t_ce 0.85 ns, access 1.82 ns) and from ``make sleep_temperature`` on commit 0a87301.

.. image:: read_ss_cold.png

The read that sets read_access at ss_cold (run 8): the word line reaches half the supply 0.60 ns after the falling edge and stays open 0.26 ns, SAE fires about 60 ps after it has closed, and the last DOUT bit falls within 10% of VDD 1.82 ns after the edge. The lowest panel shows the far slice's amplifier nodes, which are precharged to VDDP in the high phase, the isolation gate, low (open) only from the end of precharge until SAE, and the output latch enable, which falls after the latch has settled. The selected bitline holds its level from SAE until the next precharge.

.. image:: access_corners.png

.. image:: butterfly_fs_hot.png

Read butterfly curves of the 30 mismatch samples of the bitcell at fs_hot (schematic).

.. image:: offset_histogram.png

Sense offset of the extracted slice, 20 fixed-seed samples at each corner, from the split bench (run 8).

.. image:: sleep_temperature.png

Sleep current of the whole macro at the ff process and 1.32 V. At -20 C and 27 C VDDP was still falling at 5.0 and 2.3 mV/us in the current window, at 0.29 and 0.24 V, so those two points are drawn hollow and are not settled figures. The row is set at 85 C, where VDDP had settled.

.. image:: wake_ss_cold.png

The wake-up at ss_cold from the wake bench's worst release (run 8).

Area
----

The bitcell is 3.26 by 1.65 um (5.38 um2), so the column pitch is 3.26 um and the row pitch 1.65 um.

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Basis
   * - array, 16 by 16 cells and a tie row
     - 1,504 um2
     - drawn, array.area_um2 of run 8
   * - 8 sense slices, 6.52 by 41.2 um each
     - 2,149 um2
     - drawn, sense_slice.area_um2 of run 8
   * - periphery: row decoder (184 transistors), control, registers, register clock, sleep controller and slice drive (446 transistors)
     - at most 1,500 um2
     - the architecture's budgets (500 um2 and 1,000 um2), not drawn; the 1 pF MIM decap (676 um2) lies over it
   * - macro
     - about 5,150 um2, 20.1 um2 a bit
     - drawn array and slices with the periphery at its budget, no joins

The array and the slices are drawn; the periphery is not, and its figure is the budget rather than a measurement. At the redrawn slice's density (5.1 um2 a transistor) the periphery's 630 transistors would take about 3,200 um2, so the budget asks for logic drawn about twice as densely as the slice. The kit's own 256 by 8 macro takes 8.57 um2 a bit with the foundry's SRAM rules.

.. image:: column.png

One column pair from the cells to DOUT: the array's first two columns (top of the array on the left) above their slice, drawn from the two GDS files by ``layout/plot.py``.

.. image:: sense_slice.png

Real-number model
-----------------

``model/caybank.sv`` is a real-number SystemVerilog model of the macro for Icarus Verilog, described in the model reference (``doc/model.rst``). Its read path takes the word-line delay, the split rate, the SAE delay, the latch time constant, the sense-to-DOUT delays and the sense offset from block runs at the same corner, and a read whose split at SAE is smaller than the offset gives the wrong bit. Its split is the split between the amplifier's nodes, its offset sigma the larger of 20 fixed-seed samples and the input pair's hand estimate, and each slice draws its own offset. In run 8 the model's access lay 3 to 6% below the transistors' at the five corners (3.23% at tt, the row model_agreement) and its split at SAE was 7.91 to 9.39 offset sigmas. The model records below were made on commit caab885, before the model took the amplifier-node split and before the column was drawn, and have not been run again:

.. list-table::
   :header-rows: 1

   * - Corner
     - March, 10,000 accesses
     - Largest access
     - Smallest split at SAE
     - Worst wake-up over 200 release phases
     - Least release-to-edge interval
   * - tt
     - 0 bit errors
     - 0.983 ns
     - 116.9 mV
     - 17.36 ns
     - 1.43 ns
   * - ss_cold
     - 0 bit errors
     - 1.582 ns
     - 110.5 mV
     - 18.61 ns
     - 2.08 ns
   * - ff_hot
     - 0 bit errors
     - 0.713 ns
     - 103.2 mV
     - 16.79 ns
     - 1.13 ns
   * - sf_cold
     - 0 bit errors
     - 1.260 ns
     - 94.4 mV
     - 17.84 ns
     - 1.68 ns
   * - fs_hot
     - 0 bit errors
     - 1.279 ns
     - 112.7 mV
     - 18.05 ns
     - 1.83 ns

The march uses the systematic offset in every slice. No access of the wake record went wrong, and none landed before READY.

Comparison with the kit's SRAM macro
------------------------------------

The kit ships its own single-port macros. The figures below are from the datasheet of RM_IHPSG13_1P_256x8_c3_bm_bist in the kit's SRAM library (its Timing Characteristics, Power Characteristics and Operating Conditions tables and its header), at its typical corner of 1.20 V and 25 C. caybank is given from run 8, at tt (1.2 V, 27 C) where no other corner is named.

.. list-table::
   :header-rows: 1

   * - Figure
     - RM_IHPSG13_1P_256x8
     - caybank
   * - organisation
     - 256 words of 8 bits, 2,048 bits
     - 32 words of 8 bits, 256 bits
   * - access time and its reference edge
     - 3.00 / 2.93 ns (the table's rising and falling entries, which it does not define further), from the rising clock edge (5.03 / 4.91 ns at 1.08 V, 125 C)
     - 1.113 ns from the falling edge, so 6.11 ns from the rising edge at 100 MHz; 1.825 ns from the falling edge at ss_cold
   * - energy
     - 13.29 uW/MHz "total typical power", which the document gives as 13.3 pJ a toggle without saying whether a read or a write
     - 1.9994 pJ a read at 100 MHz, 16 reads of consecutive words, every DOUT bit toggling
   * - leakage or standby
     - 24.75 nW at 25 C (about 21 nA), 163.3 nW at 1.08 V and 125 C; no sleep mode
     - 0.911 uA in sleep with retention at 1.32 V, 85 C, the periphery gated; no figure at 25 C with VDDP settled
   * - area a bit
     - 17,547 um2, 8.57 um2 a bit
     - about 5,150 um2, 20.1 um2 a bit (estimate)
   * - supply
     - 1.08 to 1.32 V
     - 1.08 to 1.32 V

The kit's macro registers and reads on the rising edge, while caybank registers on the rising edge and reads in the low phase, so its data is available half a period after the edge at best. The kit's access table gives no output load or input slew, and its leakage corners are not caybank's, so the two leakage figures are not directly comparable.

Verification
------------

``signoff run signoff/caybank.toml`` runs every bench at the corners above and holds each figure to its limit, and ``signoff/slice.toml`` signs off the drawn slice and ``signoff/array.toml`` the drawn array (DRC, LVS, extraction and their own rows). The planted faults (an access device widened past the pull-down, the word-line enable taken from CLK, SAE taken from the input of its delay chain, substrate ties left out of the slice, and DOUT updated on a write in the model) must each fail their rows. Items not met yet are listed in ``signoff/pending``.
