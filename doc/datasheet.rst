caybank datasheet
=================

caybank is a 32-word by 8-bit single-port SRAM macro for IHP SG13G2, built as the packet buffer of a duty-cycled low-power radio. It runs from one supply of 1.08 to 1.32 V at up to 100 MHz. The rising clock edge registers the address, data and controls, and a read completes in the low phase of the same cycle. A power-gated sleep switches the periphery off and keeps all 256 bits, and the macro is ready for its first access 2.5 ns after SLEEP falls.

Every block is a transistor netlist of the kit's 1.2 V sg13_lv devices. The sense slice is drawn and its extracted netlist is simulated in the macro. The array, the decoders and the control are not drawn yet.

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
       │ WLEN        │ PREB YSEL SAE WEN     ┌─────────────▼────────────┐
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

During the high phase of CLK the bitlines precharge and equalise while the predecoders settle on the registered address. The falling edge opens the selected word line and, in a read, a replica word line with the same driver and load. The replica closes the read word line after about 0.1 to 0.2 ns, so the bitlines split by about 0.1 V and are not discharged further, and it fires sense enable (SAE) just after the word line has closed. The isolation devices then cut the latch-type amplifier from the bitlines, the amplifier resolves, and the output latch passes the result to DOUT. A self-timed reset ends SAE and closes the output latch inside the low phase. A write drives the selected column through the mux for a word-line window that the reset ends, and SAE and the output latch stay idle, so DOUT keeps the last data read.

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
     - 1.003
     - 1.624
     - 0.722
     - 1.287
     - 1.300
     - extracted slices, run 7
   * - read access, the model (ns)
     - 0.983
     - 1.582
     - 0.713
     - 1.260
     - 1.279
     - model, run 7
   * - t_ready, SLEEP falling to READY (ns)
     - 0.76
     - 1.19 (1.27)
     - 0.56
     - 0.94
     - 0.99
     - model bench's wake block run, run 7; in brackets the wake bench at ss_cold, extracted slices, run 7
   * - t_ce, READY to the CE clear's release (ns)
     - 0.62
     - 0.84 (0.85)
     - 0.53
     - 0.72
     - 0.80
     - as above
   * - wake-up, SLEEP falling to the first correct read (ns)
     - 17.36
     - 18.61 (18.66)
     - 16.79
     - 17.84
     - 18.05
     - model, 200 release phases, model records; in brackets the wake bench, extracted slices, run 7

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
     - published; t_ready + t_ce is 2.12 ns at ss_cold (run 7)
   * - sleep entry
     - SLEEP rising in a cycle whose rising edge registered CE low
     - both ends simulated at ss_cold and ff_hot, run 7

Specification
-------------

Every figure names the netlist it comes from and its run. Run 7 is the whole sign-off of commit ba1d766 on a clean clone (``.ci/run`` with an empty HOME, 2026-12-25), and it gave every transistor figure of run 5 (commit e01ecc9) again to the printed digits. In its macro benches the eight sense slices are the netlist extracted from their layout with capacitance, and every other block is its schematic with estimated wire loads, which is marked "extracted slices" below. The model records are ``make model_records`` on commit caab885 (2026-12-25): the model bench at all five corners, with the slices extracted, then the model's march and wake records in Icarus at each corner's parameters. The model bench in run 7 gave the same parameters and figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
   * - read_access
     - at most 4 ns
     - 1.624 ns
     - ss_cold (worst of five)
     - extracted slices, run 7
   * - read_access_slow (stretch)
     - at most 3 ns
     - 1.624 ns
     - ss_cold
     - extracted slices, run 7
   * - function_typical
     - 0 bit errors
     - 0 (checkerboard, inverse, walking one, end-of-phase sequences)
     - tt
     - extracted slices, run 7
   * - function_corners
     - 0 bit errors
     - 0
     - all five
     - extracted slices, run 7
   * - read_snm, mean - 3 sigma of 30 samples
     - at least 60 mV
     - 174.5 mV
     - fs_hot (worst of five)
     - schematic bitcell, run 7
   * - bitline_split, sigma(offset / split) of 20 samples
     - at most 1/6
     - 0.0722 (a split of 13.9 offset sigmas)
     - ff_hot (worst of five)
     - extracted slices, run 7
   * - sleep_current
     - at most 1.5 uA
     - 0.892 uA
     - ff_hot
     - extracted slices, run 7
   * - sleep_retention
     - 0 bits lost
     - 0
     - ff_hot
     - extracted slices, run 7
   * - wake_time
     - at most 20 ns
     - 18.66 ns
     - ss_cold
     - extracted slices, run 7
   * - read_energy, 100 MHz
     - at most 2 pJ a read
     - 1.910 pJ
     - tt
     - extracted slices, run 7
   * - model_agreement
     - within 15%
     - 2.05% (model 0.983 ns, transistors 1.003 ns)
     - tt
     - model against extracted slices, run 7
   * - model_split (own row)
     - at least 6 offset sigmas
     - 18.6 (18.6 to 23.4)
     - ff_hot (worst of five)
     - model, sigma from 8 fixed-seed offset runs of the extracted slice, run 7
   * - write_margin (own row), mean - 3 sigma of 20 samples
     - above 0 ps
     - 529 ps
     - sf_cold
     - extracted slices, run 7
   * - sense_time (own row, slice alone)
     - at most 1 ns
     - 0.742 ns
     - ss_cold
     - extracted slice, run 7

The split bench gives the sense offset a mean of -3.3 to -4.1 mV and a sample sigma of 6.1 to 6.8 mV over its 20 samples at each corner (run 7). The model bench's 8 samples give 5.0 to 5.5 mV, which is within the spread that 8 samples allow, and the model's split in sigmas would be about a fifth lower at the split bench's sigma. Both stay well above 6.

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

The plots are drawn by ``doc/plots.py`` (``make plots``) from a sign-off folder and the records. Those committed here were drawn from run 7 and from ``make sleep_temperature`` on commit 0a87301.

.. image:: read_ss_cold.png

The read that sets read_access at ss_cold: the word line opens 0.55 ns after the falling edge, SAE fires just after it has closed, and the last DOUT bit falls within 10% of VDD 1.62 ns after the edge.

.. image:: access_corners.png

.. image:: butterfly_fs_hot.png

Read butterfly curves of the 30 mismatch samples of the bitcell at fs_hot (schematic).

.. image:: offset_histogram.png

Sense offset of the extracted slice, 20 fixed-seed samples at each corner, from the split bench (run 7).

.. image:: sleep_temperature.png

Sleep current of the whole macro at the ff process and 1.32 V. At -20 C and 27 C VDDP was still falling at 5.0 and 2.3 mV/us in the current window, at 0.29 and 0.24 V, so those two points are drawn hollow and are not settled figures. The row is set at 85 C, where VDDP had settled.

.. image:: wake_ss_cold.png

The wake-up at ss_cold from the wake bench's worst release (run 7).

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Basis
   * - 8 sense slices, 3.8 by 72.6 um each
     - 2,207 um2
     - drawn, sense_slice.area_um2 of run 7
   * - array, 16 by 16 cells
     - about 680 um2
     - estimate: the slice's column pitch of 1.9 um and a row pitch of 1.4 um
   * - periphery: control, registers, register clock, row decoder, sleep controller, slice drive (434 transistors)
     - about 2,900 um2
     - estimate at the drawn slice's 6.7 um2 a transistor; the 1 pF MIM decap (676 um2) lies over it
   * - macro
     - about 5,800 um2, 22.7 um2 a bit
     - drawn slices and estimates

Only the sense slice is drawn. The other figures are estimates and will change when the array and the periphery are drawn.

.. image:: sense_slice.png

Real-number model
-----------------

``model/caybank.sv`` is a real-number SystemVerilog model of the macro for Icarus Verilog, described in the model reference (``doc/model.rst``). Its read path takes the word-line delay, the split rate, the SAE delay, the latch time constant, the sense-to-DOUT delays and the sense offset from block runs at the same corner, and a read whose split at SAE is smaller than the offset gives the wrong bit. The model records at each corner's parameters:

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

The kit ships its own single-port macros. The figures below are from the datasheet of RM_IHPSG13_1P_256x8_c3_bm_bist in the kit's SRAM library (its Timing Characteristics, Power Characteristics and Operating Conditions tables and its header), at its typical corner of 1.20 V and 25 C. caybank is given at tt (1.2 V, 27 C).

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
     - 1.00 ns from the falling edge, so 6.00 ns from the rising edge at 100 MHz; 1.62 ns from the falling edge at ss_cold
   * - energy
     - 13.29 uW/MHz "total typical power", which the document gives as 13.3 pJ a toggle without saying whether a read or a write
     - 1.91 pJ a read at 100 MHz
   * - leakage or standby
     - 24.75 nW at 25 C (about 21 nA), 163.3 nW at 1.08 V and 125 C; no sleep mode
     - 0.89 uA in sleep with retention at 1.32 V, 85 C, the periphery gated; no figure at 25 C with VDDP settled
   * - area a bit
     - 17,547 um2, 8.57 um2 a bit
     - about 5,800 um2, 22.7 um2 a bit (estimate)
   * - supply
     - 1.08 to 1.32 V
     - 1.08 to 1.32 V

The kit's macro registers and reads on the rising edge, while caybank registers on the rising edge and reads in the low phase, so its data is available half a period after the edge at best. The kit's access table gives no output load or input slew, and its leakage corners are not caybank's, so the two leakage figures are not directly comparable.

Verification
------------

``signoff run signoff/caybank.toml`` runs every bench at the corners above and holds each figure to its limit, and ``signoff/slice.toml`` signs off the drawn slice (DRC, LVS, extraction and its own rows). The planted faults (an access device widened past the pull-down, the word-line enable taken from CLK, SAE taken from the input of its delay chain, substrate ties left out of the slice, and DOUT updated on a write in the model) must each fail their rows. Items not met yet are listed in ``signoff/pending``.
