Sleep records
=============

In sleep the PMOS header cuts the periphery rail VDDP, while the array, the sleep controller, the slice drive and the output latches stay on VDD. No clocked element is on VDD and every input pin enters an inverter gate on VDDP, so once VDDP has collapsed neither a running clock nor a pin left at mid-rail should draw current from VDD. At wake-up the header width sets how fast VDDP comes back, and with it READY and the first access. Three records check these points outside CI.

Records
-------

``make sleep_records`` runs ``signoff sim`` on the configuration ``records/records.toml`` at ff_hot (ff, 1.32 V, 85 C) and ss_cold (ss, 1.08 V, -20 C). Each deck is typed out by the deck writer, starts from initial conditions and keeps its start check.

.. list-table::
   :header-rows: 1

   * - Record
     - Corner
     - What runs
     - Bound
   * - Clock stopped
     - ff_hot
     - The sleep bench's read, sleep entry and 30 us settle, followed by its 120 ns current window with CLK held low and the inputs still.
     - Within 5% of the sleep bench's current, which is taken with CLK at 100 MHz and the inputs toggling.
   * - Clock at mid-rail
     - ff_hot
     - The same sleep with CLK held at VDD/2 (0.66 V) from 19 ns after SLEEP rises to the end of the window.
     - Within 5% of the clock-stopped current.
   * - Halved header
     - ss_cold
     - The wake bench with its search, on a copy of the sleep controller whose header is 20 um in 4 fingers instead of 40 um in 8. The copy is typed out into the build folder at each run.
     - Wake time above that of the same bench on the normal header.

Results
-------

The figures are from one run of ``make sleep_records`` on commit 3b50ef8 (2026-12-25, the records run).

.. list-table::
   :header-rows: 1

   * - Run
     - Sleep current
     - VDDP in the window
     - Against its reference
   * - Sleep bench, CLK at 100 MHz
     - 0.8888 uA
     - 0.052 V
     -
   * - Clock stopped
     - 0.8723 uA
     - 0.062 V
     - -1.9%, met
   * - Clock at mid-rail
     - 0.8724 uA
     - 0.066 V
     - 0.0%, met

.. list-table::
   :header-rows: 1

   * - Header
     - Wake time
     - t_ready
     - t_ce
     - Least release-to-edge interval
   * - 40 um, 8 fingers
     - 18.39 ns
     - 1.260 ns
     - 0.851 ns
     - 2.078 ns
   * - 20 um, 4 fingers
     - 18.74 ns
     - 1.500 ns
     - 0.858 ns
     - 2.375 ns

With the clock running VDDP rests 10 mV lower than with it stopped, and the current is 1.9% higher. A clock held at mid-rail leaves the current unchanged to three digits. Halving the header delays READY by 0.24 ns and moves the least interval, and so the wake time, by 0.30 and 0.35 ns.

Sleep current against temperature
---------------------------------

``make sleep_temperature`` runs the sleep bench at the ff process and 1.32 V at -20, 27 and 85 C (``signoff sim --at temp=...``, extracted slices). The figures are from one run on commit 0a87301 (2026-12-25), and the datasheet's plot is drawn from it.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Sleep current
     - VDDP in the window
     - VDDP drift
     - Bits lost
   * - -20 C
     - 0.208 uA
     - 0.289 V
     - -5.0 mV/us
     - 0
   * - 27 C
     - 0.200 uA
     - 0.239 V
     - -2.3 mV/us
     - 0
   * - 85 C
     - 0.892 uA
     - 0.052 V
     - -0.16 mV/us
     - 0

The bench's 30 us settle is sized for 85 C, where the periphery leaks fastest. At -20 and 27 C VDDP was still falling faster than the 1 mV/us that vddp_settled allows, so those two currents are not settled figures. While VDDP falls, the decap supplies part of the periphery's leakage, and the header, whose leakage grows with its drain voltage, carries a little less than it will once VDDP has settled. The two figures are therefore likely somewhat below the settled currents; how far was not measured.

Not run
-------

The records stop at the end of the current window, so no bits are read back after them. The mid-rail clock was applied at CLK alone and at ff_hot alone, and the halved header was run at ss_cold only.
