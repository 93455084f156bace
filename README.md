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

Every figure below is from the schematic (transistor netlists with estimated wire loads, no layout yet) and names the run that made it.

RESULTS_TABLE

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

SLEEP must rise in a cycle whose rising edge registered CE low. It forces precharge on, turns the mux and isolation devices off, closes the output latches, clamps the word lines and then turns the header off. After SLEEP falls, READY rises once the rail-ready chain on VDDP switches. The WE register leaves clear at READY and the CE register about 0.65 ns later (ss_cold), so an edge that finds CE released also finds WE released. The first rising edge with CE high must come at least t_wake_setup after SLEEP falls.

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
