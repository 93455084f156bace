# caybank

caybank is a 32-word by 8-bit clocked SRAM macro for the IHP SG13G2 process, built as the packet buffer of a duty-cycled low-power radio. The address and data are registered on the rising edge of a 100 MHz clock, the read completes in the low phase of the same cycle, and a power-gated sleep keeps all 256 bits while the periphery is switched off. Every block is a transistor netlist of the kit's 1.2 V sg13_lv devices, simulated in ngspice.

```
           CLK CE WE ADDR[4:0] DIN[7:0]           SLEEP
                │        │                           │
      ┌─────────▼────────▼────────┐          ┌───────▼────────┐
      │ control (VDDP)            │◄─ READY ─┤ sleep_ctrl     │
      │ CE, WE, ADDR[0] registers │          │ PMOS header,   │
      │ clock phases, SAE delay,  │          │ VDDP decap,    │
      │ self-timed reset          │          │ rail-ready     │
      └──┬─────────────┬──────────┘          └───────┬────────┘
         │ WLEN        │ PREB SAE YSEL WEN           │ CLAMP FORCE
  ┌──────▼───────┐  ┌──▼───────────────────────────────────────┐
  │ row_decoder  │  │ array: 16 x 16 bitcell (VDD)             │
  │ 2 predecoder ├──► WL[15:0]                                 │
  │ 16 WL driver │  ├──────────────────────────────────────────┤
  │ WL clamps    │  │ sense_slice x 8: precharge, 2:1 mux,     │
  └──────────────┘  │ latch SA, write driver, output latch     │
   ADDR[4:1], DIN   └────────────────────┬─────────────────────┘
   registers (dff)                       ▼ DOUT[7:0]
```

## Results

Every figure below is from the schematic (transistor netlists with estimated wire loads, no layout yet) and names the run that made it. The schematic devices carry junction areas, which the kit's sg13_lv models compute from the width when none is given: in the netlist that runs, the cell pull-down of 0.55 um gets as = ad = 0.187 um2 and ps = pd = 1.78 um (`show` in ngspice at tt).

Run 2 is the whole sign-off of commit b0d630b on a clean clone (`.ci/run`, 2026-12-24). Figures from other runs say so.

| Row | Limit | Figure (schematic) | Corner | Run |
|---|---|---|---|---|
| read_access | at most 4 ns | 1.48 ns (0.91 tt, 0.65 ff_hot, 1.17 sf_cold, 1.18 fs_hot) | ss_cold | run 2 |
| read_access_slow (stretch) | at most 3 ns | 1.48 ns | ss_cold | run 2 |
| function_typical | 0 bit errors | 0 of 864 bits read | tt | run 2 |
| function_corners | 0 bit errors | 0 at every corner; at sf_cold all three decks and at fs_hot one stopped with a time step too small and passed on their rerun at a relative tolerance of 1e-4 | all | run 2 |
| read_snm | mean - 3 sigma at least 60 mV | 174.5 mV (30 samples; 213 to 242 mV at the other corners) | fs_hot | run 2 |
| read_snm, 300 samples | recorded outside CI | 173.6 mV | fs_hot | `make snm300` |
| bitline_split | sigma(offset / split) at most 1/6 | 0.0151, a split of 66 offset sigmas | sf_cold | run 2 |
| sleep_current | at most 1.5 uA | 0.98 uA, VDDP resting at 0.05 V and moving 0.13 mV/us | ff_hot | run 2 |
| sleep_retention | 0 bits lost | 0 | ff_hot | run 2 |
| wake_time | at most 20 ns | 18.52 ns (t_ready 1.38 ns) | ss_cold | run 2 |
| read_energy | at most 2 pJ | 1.88 pJ | tt | run 2 |
| write_margin (own row) | mean - 3 sigma above 0 ps | 635 ps (20 samples, least 649 ps) | sf_cold | run 2 |
| model_agreement | within 15% | not built yet | tt | |

The split bench agrees with v(BL) - v(BLB) at SAE in the access bench within 0.4% (697.5 against 695.2 mV at tt, 633.1 against 632.5 mV at ss_cold), from the split bench run by hand without mismatch and `signoff sim` of the access bench.

The first rising edge with CE high must come at least t_wake_setup = 2.5 ns after SLEEP falls. At ss_cold t_ready is 1.38 ns and the CE register leaves clear 0.66 ns after READY, and in run 2 the shortest release-to-edge interval at which that edge read correctly was 2.03 ns.

Simulation cost is over its budget of 5 s a macro cycle and 200 CPU minutes. In run 2 the march printed 14.5 CPU seconds a cycle at tt and 13.2 s at ss_cold (one thread a run, with about 20 runs sharing 8 cores), and 38.6 and 21.9 s at sf_cold and fs_hot, where decks were rerun. The whole CI run took 89 minutes of wall time and 574 CPU minutes, 2.9 times the budget: march 377, split 94, access 34, wake 21, sleep 16, energy 15, write 15 and snm 2 CPU minutes (for the plain decks, the wall time of each run under that load). Gear integration at a relative tolerance of 1e-3 with a 0.5 ns step limit, KLU, saving only the outputs and running the three patterns at once were tried. A looser tolerance of 2e-3 or a larger truncation-error tolerance gained only 10 to 17% on a 13-cycle deck, and about 0.2 s of every Newton iteration goes into the PSP evaluation of some 2,900 devices.

The model row and every part that is not built yet stand in `signoff/pending`, which CI prints.

## Sign-off and tests

The sign-off needs the `signoff` tool, ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the sign-off:

```
make all && signoff run signoff/caybank.toml
```

Run the tests:

```
make test
```

`.ci/run` installs what it uses, runs the tests, builds the generated views and tables, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | Clock. CE, WE, ADDR and DIN are registered on the rising edge. |
| CE | input | Access enable. A cycle registered with CE low is a no-operation. |
| WE | input | 1 writes DIN, 0 reads. |
| ADDR[4:0] | input | ADDR[4:1] selects the row, ADDR[0] the column of each pair. |
| DIN[7:0] | input | Write data. |
| SLEEP | input | Asynchronous. 1 switches the periphery off, clamps the word lines and holds DOUT. |
| DOUT[7:0] | output | Read data, valid in the low phase of the read cycle. Unchanged by writes and held through sleep until the next read. |
| VDD, VSS | supply | 1.08 to 1.32 V. |

Bit b of word w is stored in row w[4:1] and column 2b + w[0].

## Operation

During the high phase the bitlines precharge and equalise while the predecoders settle. The falling edge opens the word line. A replica word line and a short delay fire the sense enable, the isolation devices cut the latch from the bitlines, and the output latch takes the result. A write drives the selected column through the mux instead and leaves DOUT unchanged. A reset latch set by a delay from the sense enable ends the word line, write drive and sense enable inside the low phase.

SLEEP must rise in a cycle whose rising edge registered CE low. It forces precharge on, turns the mux and isolation devices off, closes the output latches, clamps the word lines and then turns the header off. After SLEEP falls, READY rises once the rail-ready chain on VDDP switches. The WE register leaves clear at READY and the CE register about 0.65 ns later (ss_cold), so an edge that finds CE released also finds WE released. The first rising edge with CE high must come at least t_wake_setup (2.5 ns) after SLEEP falls.

## Files

| Path | Contents |
|---|---|
| `netlist/` | one subcircuit a file; `array.sp` and `row_decoder.sp` are typed out by the scripts beside them |
| `benches/` | plain decks (`snm.sp`, and `access.sp`, `energy.sp`, `sleep.sp` written by `gen_decks.py`) and command benches (`march.py`, `wake.py`, `split.py`, `write.py`) |
| `caybank/` | deck writer, patterns, butterfly SNM, read-back check and the measurements of the benches |
| `tables/` | gm/ID and gate delay tables, built by `python3 -m caybank.tables` from kit sweeps |
| `signoff/` | `caybank.limits.toml` (the specification's limits, locked), `caybank.toml` (cells, benches, faults, rebuilt views), `pending` |
| `tests/` | unit tests; `tests/faults/` holds the planted faults |
| `doc/` | design review, design failures |
