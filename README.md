# caybank

caybank is a 32-word by 8-bit clocked SRAM macro for the IHP SG13G2 process, built as the packet buffer of a duty-cycled low-power radio. The address and data are registered on the rising edge of a 100 MHz clock, the read completes in the low phase of the same cycle, and a power-gated sleep keeps all 256 bits while the periphery is switched off. Every block is a transistor netlist of the kit's 1.2 V sg13_lv devices, simulated in ngspice.

```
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
```

## Results

The datasheet, `doc/datasheet.rst`, is the macro's reference manual: ports, timing diagrams, the timing and specification tables with the netlist and run of every figure, area, the main curves and a comparison with the kit's own SRAM macro.

Every figure below names the run that made it. Run 8 is the whole sign-off of commit f6598ff on a clean clone (`.ci/run` with an empty HOME on eight cores, 2026-12-26). In its macro benches, and in the column decks of the split, write and model benches, the array and the eight sense slices are the netlists extracted from their layouts (capacitance only), and every other block is its schematic with estimated wire loads, so these figures are marked extracted. read_snm simulates the bitcell's schematic alone. Run 7 (commit ba1d766) was the last whole sign-off with the first drawn slice and the estimated array.

| Row | Limit | Figure | Netlist | Corner | Run |
|---|---|---|---|---|---|
| read_access | at most 4 ns | 1.825 ns (1.113 tt, 0.788 ff_hot, 1.440 sf_cold, 1.444 fs_hot) | extracted array and slices | ss_cold | run 8 |
| read_access_slow (stretch) | at most 3 ns | 1.825 ns | extracted array and slices | ss_cold | run 8 |
| function_typical | 0 bit errors | 0 of 800 bits read (100 reads) | extracted array and slices | tt | run 8 |
| function_corners | 0 bit errors | 0 at every corner | extracted array and slices | all | run 8 |
| read_snm | mean - 3 sigma at least 60 mV | 174.5 mV (30 samples) | schematic | fs_hot | run 8 |
| read_snm, 300 samples | recorded outside CI | 173.6 mV | schematic | fs_hot | `make snm300` (on the bitcell of run 2, unchanged since) |
| bitline_split | sigma(offset / split) at most 1/6, split between the amplifier's nodes | 0.121 (0.103 to 0.121 over the five corners) | extracted array and slices | fs_hot | run 8 |
| sleep_current | at most 1.5 uA | 0.911 uA | extracted array and slices | ff_hot | run 8 |
| sleep_retention | 0 bits lost | 0 | extracted array and slices | ff_hot | run 8 |
| wake_time | at most 20 ns | 18.87 ns | extracted array and slices | ss_cold | run 8 |
| read_energy, 100 MHz, 16 reads of consecutive words, every DOUT bit toggling | at most 2 pJ | 1.9994 pJ | extracted array and slices | tt | run 8 |
| write_margin (own row) | mean - 3 sigma above 0 ps | 573 ps (20 samples) | extracted array and slices | sf_cold | run 8 |
| amp_split (own row) | every sample at least 60 mV | 63.8 mV, weakest of 100 samples (means 78 to 89 mV a corner) | extracted array and slices | fs_hot | run 8 |
| latch_hold (own row) | every sample at least 150 ps | 238 ps, least of 100 samples | extracted array and slices | ff_hot | run 8 |
| bitline_hold (own row) | at most 20 mV | 0 mV at every corner (the selected bitlines do not fall after SAE) | extracted array and slices | all | run 8 |
| wake_spurious (own row) | 0 word lines above 0.1 V before READY, 0 array changes other than a whole write after it | 0 at each corner | extracted array and slices | ss_cold, ff_hot, fs_hot | run 8 |
| wake_access (own row) | 0 wrong reads after a release, 0 writes dropped at the least interval | 0 at each corner | extracted array and slices | ss_cold, ff_hot, fs_hot | run 8 |
| sleep_entry (own row) | 0 cells, held DOUT samples or reads wrong at either end of the entry window | 0 at each corner | extracted array and slices | ss_cold, ff_hot | run 8 |
| vddp_settled (own row) | collapsed VDDP drifting at most 1 mV/us either way | -0.166 mV/us | extracted array and slices | ff_hot | run 8 |
| model_agreement | within 15% | 3.23% (model 1.077 ns, transistors 1.113 ns) | model against extracted array and slices | tt | run 8 |
| model_split (own row) | at least 6 offset sigmas | 7.91 (7.91 to 9.39 at the five corners) | model, sigma from 20 fixed-seed offset samples of the extracted slice | fs_hot | run 8 |
| model_function (own row) | 0 failures | 0 | model | tt parameters | run 8 |
| model_reset (own row) | 0 unknown outputs or registers | 0 | model | tt parameters | run 8 |

The drawn blocks' own configurations, `signoff/array.toml` and `signoff/slice.toml`, signed off in run 8 (SIGNOFF PASS): the kit's DRC clean, LVS matched, and their rows on the extracted block alone (see Layout).

Three aims of the plan are not met and stand in `signoff/pending`: the read energy is 1.9994 pJ against the aim of 1.6 pJ (and within its 2 pJ limit by 0.6 fJ), the access at ss_cold is 1.825 ns against the aim of no slower than 1.62 ns, and the mean amplifier-node split is 8.5 to 9.8 measured offset sigmas against the aim of 12. The amplifier nodes hold 64 to 87% of the bitline split over the 100 samples, against a budget of 75%, and carry 5.65 fF of wire each against 3 fF.

### The drawn column against the first drawn slice

| Figure at tt | First drawn slice, estimated array (run 7) | Drawn column (run 8) |
|---|---|---|
| read access | 1.003 ns | 1.113 ns |
| read access at ss_cold | 1.624 ns | 1.825 ns |
| split at SAE, bitlines (split bench, mean of 20 samples) | 115 mV | 116 mV |
| split at SAE, amplifier nodes (same runs) | 52 mV | 85 mV |
| weakest amplifier-node split of 100 samples, five corners | 26.6 mV | 63.8 mV |
| selected bitline's further fall from SAE to the next precharge (access bench) | 0.35 to 0.58 V (the design review's runs of the access bench, not run 7) | 0 mV |
| read energy | 1.910 pJ | 1.9994 pJ |

The array's drawn wire is larger than its estimate (16.1 against 4.5 fF a word line, about 12 against 6 fF a bitline), so the word line rises more slowly and the replica, which now carries the drawn row's wire, closes it later. The repaired slice holds the split at its amplifier's nodes: they are precharged to VDDP by devices of their own, the isolation opens only from the end of precharge until SAE, and the nodes carry 5.65 fF of wire each instead of 9.9 fF, so they hold 64 to 87% of the bitline split over the 100 samples of run 8 instead of 44 to 59%. The isolation no longer reopens onto the selected bitline after a read. The amplifier's tail is gated by the isolation line, so it regenerates only once the isolation is cut, which costs about 0.15 ns of access at ss_cold, and the slower word line costs about as much again. The read energy is held just within its limit by the trims described in the design failures.

The split bench prints the offset of each sample. Without mismatch it is +0.78 mV at ss_cold, tt and ff_hot, the middle of the bisection's bracket next to zero (means of +0.39 to +0.78 mV and sample sigmas of 9.0 to 9.3 mV over the 20 samples at the five corners in run 8). On the first drawn slice it was -3.3 to -4.1 mV at every corner because the tail coupled unequally to the two amplifier nodes (2.644 against 2.541 fF) and falls about 0.65 V as SAE fires, kicking the nodes by different amounts. The redrawn tail lies under the isolation pair and couples 0.433 and 0.424 fF to sa and sab.

### Read timing at ss_cold

These figures are read from the access bench's waveforms at ss_cold in run 8 (the read of word 31, far row 15, extracted array and slices, no mismatch).

| Figure | Value |
|---|---|
| falling CLK to word line 50%, rising | 0.600 ns (budget 0.6 ns) |
| word line open (50% to 50%) | 0.264 ns |
| replica word line 50%, against the read word line | 92 ps later |
| word line closed to SAE at 50% | 61 ps |
| split at SAE, bitlines / amplifier nodes | 96 / 77 mV |
| SAE to the last DOUT bit within 10% | 0.896 ns |
| selected bitline's further fall from SAE to the next precharge | 0 mV |

The replica word line rises about 90 ps after the read word line at ss_cold (36 to 92 ps over the five corners), because its stack also drives the word-line enable's off and driver gates. It falls only at the reset, more than 1 ns after the read word line, since it must stay up until SAE and the reset have fired. The decoder's tracking row (the read word line within 20 ps of the replica at rise and fall) therefore needs a replica that falls with the read word line, and comes with the drawn decoder.

### Read energy by part

From the records run at tt (`make energy_parts`) on commit 7a8d987, before the energy trims of the next commit: the energy bench's 16 reads on a copy of the macro whose blocks draw their supplies through 1 mohm meters. The copy's slices are the schematic, since the meters go inside the slice, and the array is extracted. The periphery parts are counted at VDD, so the header's drop is in them. The energy bench on the same commit, with extracted slices, gave 2.037 pJ, so the slice's drawn wire adds about 0.26 pJ to the total below.

| Part | Energy a read |
|---|---|
| bitlines and precharge (the slices' precharge and equalise devices) | 0.118 pJ |
| clock and registers (register clock and the 15 registers) | 0.301 pJ |
| row decoder | 0.074 pJ |
| control, without its registers | 0.476 pJ |
| slice drive | 0.346 pJ |
| sense and output (the rest of the slices: mux, isolation, amplifier, write driver, output latch, DOUT into the register load) | 0.463 pJ |
| array and sleep controller | 0.001 pJ |
| total | 1.779 pJ |

### Wake-up and sleep entry

The first rising edge with CE high must come at least t_wake_setup = 2.5 ns after SLEEP falls. In run 8 at ss_cold t_ready, from SLEEP falling to READY, was 1.28 ns and t_ce, from READY to the release of the CE register's clear, 0.85 ns. The least release-to-edge interval at which the first edge's read worked was 2.08 ns, and a write presented at that interval landed whole. t_ready + t_ce = 2.13 ns lies within 0.05 ns of that least interval. The worst release comes just too late for its first edge, so the first correct read is the one registered a period later: the wake figure is the least interval, a period and a half to that read's falling edge, and its access, 2.08 + 15 + 1.79 = 18.87 ns in run 8 (the last output settled within 10% of the supply 1.79 ns after the falling edge, against 1.82 ns for the access bench's reads at ss_cold).

SLEEP may rise at any time in a cycle whose rising edge registered CE low, and CE must stay low at every edge until t_wake_setup after SLEEP falls. The entry bench raises SLEEP 0.1 ns after such an edge and 0.1 ns before the next one, and at both ends the write before it landed, DOUT held the word read before it and every cell held its value (window_errors 0 at ss_cold and ff_hot in run 8). Outside the window SLEEP was raised once 0.3 ns after the falling edge of a write and once 0.3 ns after the falling edge of a read. Neither is allowed, and both results are recorded rather than judged; the description that follows is of run 3, on the schematic slices, and was not read again in run 5. At ss_cold the cut write left all 8 bits of the word at their old value, none between values, and the cut read left DOUT at the byte it held before in all 8 bits; no other cell changed, and the read after the wake-up was right. At ff_hot the write had landed in all 8 bits and the read had reached DOUT before SLEEP rose. So SLEEP rising in the low phase of an access can drop that access whole; the port table asks for the window.

### Simulation cost

Run 8 took 66.8 minutes of wall time on eight cores (`signoff run -j 8` on each configuration) and 346.2 CPU minutes (user time of `.ci/run` and every process under it, with 1.7 minutes of system time on top). Its SAE-chain fault did not run, since its patch no longer applied to the retimed control; that fault reran the model bench at five corners for about 11 CPU minutes in run 7. The budget of the architecture is 200 CPU minutes, and this work's own limits are 300 CPU minutes and 60 minutes of wall time on eight cores: all three are missed, and the miss stands in `signoff/pending` as sign_off_cost.

| Bench | CPU minutes, run 8 | Runs |
|---|---|---|
| march | 187.1 | 200 macro cycles a corner; CPU seconds a cycle 9.04 tt, 9.51 ss_cold, 8.85 ff_hot, 11.88 sf_cold (one deck rerun at trtol 1), 16.86 fs_hot (two decks rerun at trtol 1) |
| split | 68.0 | 20 mismatch samples at each of 5 corners, the read on the whole drawn array and a 6-step bisection each |
| model | 17.5 | block runs at 5 corners with 20 offset samples each, and the macro read at tt |
| write | 17.4 | 20 samples at sf_cold, on the whole drawn array |
| wake | 12.5 | search and timed runs at ss_cold, phase runs at ff_hot and fs_hot |
| access | 10.3 | 5 corners, timing recipe |
| faults | 7.9 | wlen_from_clk (read_energy at tt) 7.3, access_wide (read_snm) 0.6, model_dout_on_write under 0.1 |
| entry | 7.2 | 4 decks at each of ss_cold and ff_hot |
| energy | 7.2 | tt |
| sleep | 6.8 | ff_hot |
| snm | 1.2 | 30 samples at each of 5 corners |
| array and slice configurations | under 1 | DRC, LVS, extraction, their rows and the rule script; 0.3 minutes of wall time each |

The command benches print their ngspice user time; for the plain decks and the faults the figure is the time from the first to the last file written in their run folders, one run a core. Run 8 cost 69 CPU minutes more than run 7, about 80 with the SAE-chain fault that it did not run. Most of it is the drawn array: the column decks of the split and write benches now carry the whole array (1,536 transistors) where they carried 46 cells, and run longer so that the latch enable's fall is seen (the split bench from 35.7 to 68.0 minutes, the write bench from 8.4 to 17.4). The model bench takes 20 offset samples where it took 8 (11.2 to 17.5 minutes). The march rose from 155.9 to 187.1 minutes, mostly at fs_hot and sf_cold, where three decks met solver stops that their reruns at trtol 1 took through; at tt and ff_hot it costs within 5% of run 7 and at ss_cold less. The array's own configuration takes well under a minute. The wall time is set by the march at fs_hot and the read-energy fault, which ran last and alone.

Earlier attempts on the cost, from run 7's record: The model adds 31 CPU minutes: its bench at five corners and the SAE-chain fault, which reruns that bench at every corner of model_split. Run 6 (commit ce6f35e) tried a 20 ps step limit in place of 5 ps for the offset bisection's trials. Run alone it took two thirds of the time, but in the whole run the split bench cost 34.1 CPU minutes against 34.3 in run 5, and 3 of the 100 split samples and 4 of the 40 offset runs of the model bench moved by one bisection step, so it was not kept.

Run 2 cost 574 CPU minutes. What was done since: no more ngspice runs than cores (an iteration cost 24.8 ms with about 20 runs on 8 cores, 16 ms alone); starting every macro deck from initial conditions on the nodes that set the mode instead of an operating point, which fell into gmin stepping for 60 to 100 s a deck; the march's end-of-phase sequences once a corner (200 cycles a corner); the split bench's offset by a 6-step bisection instead of a 51-step staircase, on a read stopped 1.5 ns after the falling edge; a shared register clock with leaner registers and one set of forced slice gates (from 3,168 devices to about 2,750); function decks driving their pins from a pwl through 200 ohm (12% fewer iterations), changing their inputs at the falling edge (5%) and stepping up to 1 ns (3%); and a rerun at trtol 1 only for a deck that stops, in place of a rerun at a relative tolerance of 1e-4. Tried and not kept: the trapezoidal rule from initial conditions (diverged to NaN in a sense window at tt and sf_cold), xmu 0.4 (more iterations), a looser charge tolerance chgtol 1e-13 (half the time points, rejected as a loosened tolerance), a relative tolerance of 2e-3 (read two words wrong without an error), and maxord, itl4, abstol and vntol (no change). The march is 56% of what is left in run 7, and ss_cold costs half again as much a cycle as the other corners; the rest of the gap has not been found.

The cost, the aims above that are not met and the parts of the specification not built yet (the drawn row decoder, core and periphery, and the second bank with its planted fault) stand in `signoff/pending`, which CI prints.

## Layout

The column is drawn at one pitch, from the cell to DOUT. The bitcell sets the column pitch, 3.26 um, and the row pitch, 1.65 um (5.38 um2 a cell). The array and the sense slice are drawn by short gdstk scripts in `layout/` that write `build/gds/` (never committed), and `layout/plot.py` draws the PNGs from the GDS.

| Block | Script | Size | Area | Budget |
|---|---|---|---|---|
| bitcell | `layout/bitcell.py` | 3.26 by 1.65 um | 5.38 um2 | 6 um2 |
| array, 16 by 16 cells and a tie row | `layout/array.py` | 52.5 by 28.6 um | 1,504 um2 | 1,550 um2 |
| sense slice, two columns | `layout/sense_slice.py` | 6.52 by 41.2 um | 268.6 um2 (2,149 um2 for eight) | 2,200 um2 for eight |

The areas are the sign-off's CELL.area_um2 figures of run 8. The rest of the macro (row decoder, control, registers, slice drive and sleep controller) is not drawn yet, and its area is estimated in the datasheet.

![one column pair from the cells to DOUT](doc/column.png)

`doc/column.png` shows one column pair, the array's first two columns above its slice, laid on its side with the top of the array on the left. The slice is drawn under the array with its bitline pins at the array's bitline tracks; the two are not yet placed together by a script, which comes with the core.

### Bitcell and array

The cell is a 6T cell in the kit's logic rules with the sizes of `netlist/bitcell.sp`: pull-downs 0.55 um, access devices 0.2 um and pull-ups 0.15 um, all at 0.13 um. The NMOS of each side sit at the cell's left and right edges and the two pull-ups in an NWell strip in the middle. Cells are mirrored in both directions, so neighbours share the bitline, VDD and VSS contacts and the word-line contact. The bitlines run in metal2 at 0.41 and 2.85 um from the cell's edge, and the word line is strapped in metal3 along the middle of each row, with a contact stack to its poly on every cell boundary.

`layout/array.py` places 16 by 16 cells, rows and columns mirrored, with a tie row of substrate and well ties between rows 7 and 8 that also carries the VDD and VSS rails in metal3. The farthest N+ diffusion lies 13.86 um from a substrate tie (LU.b allows 20 um). Rows 8 to 15 therefore sit 1.32 um higher than the row pitch alone, which the row decoder's drawing must follow. Word lines leave at the left edge in metal3 and bitlines at the bottom edge in metal2.

The extraction gives each word line 16.1 fF of wire beside its 32 access gates (17.3 fF for rows 7 and 8 beside the tie row), of which 7.2 fF couples to the bitlines, and each bitline 11.6 to 12.2 fF of wire beside its 16 access drains. The estimates of the first plan were 4.5 and 6 fF. The replica word line in the control carries the drawn row's 16.1 fF.

`signoff/array.toml` (kind analog) signs the array off on its own: the kit's DRC, netgen LVS against `netlist/array.sp` (typed out by `netlist/gen_array.py`, now without wire estimates), extraction, and the row array_split at tt, ss_cold and ff_hot. Its bench, `benches/array_split.sp`, drives the extracted array's row 15 through the word-line driver's devices of `netlist/row_decoder.sp` and loads the far column pair with the schematic sense slice, the other rows storing the opposite data, and takes the bitline split 0.3 ns after the word line's near end crosses half the supply. The project's rule script runs on the array as on the slice.

| Row (array) | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| array_split | at least 120 mV | 284 mV (564 mV tt, 764 mV ff_hot) | ss_cold | run 8 |
| lu_b (own row) | 0 violations | 0 | the same layout at each corner | run 8 |
| wide_metal_space (own row) | 0 violations | 0 | the same layout at each corner | run 8 |

In `signoff/caybank.toml` the array has its layout with parasitics "c", so every macro bench and the column decks of the split, write and model benches simulate the extracted array. The bitcell stays listed with its schematic alone for read_snm, which the specification judges on the schematic. The extracted array is flat, so a command bench names a cell's storage node xr15c0_q rather than xr15c0.q (`caybank.deck.storage` reads which one the netlist holds).

### Sense slice

The slice is two columns wide and 41.2 um tall. Its bitline pins sit at the array's bitline tracks on the top edge, so it abuts the array. The devices follow the signal down the slice: precharge and equalise, the mux, the write driver, the isolation pair, the amplifier's own precharge, the amplifier and its tail, the output latch and the DOUT driver.

Matching and symmetry:

- Both cross-coupled pairs are drawn in common centroid in six rows, with the PMOS pair in VDDP stripes at the slice's edges and the amplifier's tracks mirrored about the slice's centre line.
- Each amplifier node carries 5.65 fF of wire (sa 5.65, sab 5.66 fF), against 9.9 fF on the first drawn slice and a budget of 3 fF. 2.15 fF of it is the coupling between sa and sab inside the cross-coupled pair. The budget is missed and listed as pending.
- The tail lies under the isolation pair and couples 0.433 and 0.424 fF to sa and sab (2.644 and 2.541 fF on the first drawn slice). The isolation gate reaches the tail from both edges, so its edge couples 0.335 fF into each node.
- The DOUT track runs at the far edge, 0.17 fF from q, where the first drawn slice ran it 2.2 fF beside qb.

| Port | Layer | Place |
|---|---|---|
| bl0, blb0, bl1, blb1 | metal2 | top edge, at the array's bitline tracks |
| din, dout | metal2 | bottom edge |
| pg, ys0, ysb0, ys1, ysb1, iso, le, sae, wen | metal1 | a line across the slice, which joins the next slice's |
| vdd, vddp, vss | metal1 | rails across the slice, each piece labelled |

![sense slice](doc/sense_slice.png)

`signoff/slice.toml` (kind analog) judges the drawn slice on its own: the kit's KLayout DRC, netgen LVS against `netlist/sense_slice.sp`, capacitance-only extraction, the row sense_time on the extracted slice (`benches/slice_sense.sp`, sense enable to DOUT with a 120 mV split and the register load, through the real slice drive and seven more extracted slices as its load), and the project's rule script, `caybank/rules.py`, for LU.b and the wide-metal spacing. The planted fault `tests/faults/slice_no_ties.patch` leaves the substrate ties out of the layout script and must fail the LU.b row.

| Row (slice) | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| sense_time (own row) | at most 1 ns | 0.851 ns (0.529 tt, 0.377 ff_hot) | ss_cold | run 8 |
| lu_b (own row) | 0 violations | 0 | the same layout at each corner | run 8 |
| wide_metal_space (own row) | 0 violations | 0 | the same layout at each corner | run 8 |

## Real-number model

`model/caybank.sv` is the macro as a real-number SystemVerilog model for Icarus Verilog, described in `doc/model.rst`. Its read path is the chain of the circuit: the word line opens t_wordline after the falling edge, the bitline split grows at the split rate until the word line closes or SAE fires, each slice's amplifier decides on that split against its offset and resolves with the latch's time constant, and DOUT follows after the sense-to-DOUT delay of its direction. A split smaller than the offset reads the wrong bit. Sleep follows the circuit too: SLEEP clamps and clears at once and drops whatever of an access has not landed, VDDP collapses and recovers, READY comes t_ready after the release, and the CE clear t_ce later.

The model bench (`benches/model.py`) makes the parameters at each corner from block runs of the transistors with the array and slices extracted, runs the access bench's read on the model, and at tt runs the same read on the macro. The split that the model compares with the offset is the split between the amplifier's nodes at SAE, its sigma is the larger of 20 fixed-seed offset samples of the slice and the input pair's hand estimate (8.72 mV), and its access time is the sum of its equations, with the sense-to-DOUT delay from a run of the slice alone at a stated split. The model bench in run 8 gave:

| Corner | Model access | Transistors, run 8 | Amplifier split at SAE | Bitline split at SAE | Offset sigma, 20 samples | Split in sigmas |
|---|---|---|---|---|---|---|
| tt | 1.077 ns | 1.113 ns | 81.3 mV | 111.6 mV | 9.44 mV | 8.61 |
| ss_cold | 1.710 ns | 1.825 ns | 81.0 mV | 103.1 mV | 9.37 mV | 8.64 |
| ff_hot | 0.765 ns | 0.788 ns | 87.0 mV | 120.3 mV | 9.26 mV | 9.39 |
| sf_cold | 1.392 ns | 1.440 ns | 83.2 mV | 100.6 mV | 9.33 mV | 8.91 |
| fs_hot | 1.385 ns | 1.444 ns | 74.4 mV | 105.5 mV | 9.40 mV | 7.91 |

At every corner the samples' sigma lay above the hand estimate and was used. The model is 3 to 6% faster than the transistors; only tt is judged (model_agreement). The march and wake records of the model (`make model_records`) were last run before the model took the amplifier-node split and have not been run again on this design.

The self-checking bench (`tests/model/caybank_tb.sv`) and the reset test (`tests/model/reset_tb.sv`) run in the sign-off as command benches with the rows model_function and model_reset, at the parameters of the model bench at tt (`tests/cases/model_tt.params`, written by `make model_params`). The planted fault `tests/faults/model_dout_on_write.patch` makes DOUT take the data of a write and must fail model_function, and `tests/faults/sae_from_chain_input.patch` fires SAE from the input of its delay chain and must fail model_split.

The macro has no synthesised logic. Its decoders and control are transistor netlists, and the only SystemVerilog is the model and its benches, which are not hardware. So the kit's stock OpenROAD flow does not apply, and there is no flow script and no slack row.

## Sign-off and tests

The sign-off needs the `signoff` tool, ngspice 45, Icarus Verilog (iverilog and vvp, for the model) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the sign-off:

```
make all && signoff run signoff/caybank.toml -j $(nproc)
```

Run the tests:

```
make test
```

`.ci/run` installs what it uses, runs the tests, builds the generated views and tables, runs `signoff run` on each configuration in `signoff/` with as many jobs as cores and prints `signoff/pending`. The records outside CI are `make snm300`, `make crossings`, `make sleep_records`, `make energy_parts`, `make register_timing`, `make sleep_temperature`, and the model's `make model_params` and `make model_records`.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | Clock. CE, WE, ADDR and DIN are registered on the rising edge. |
| CE | input | Access enable. A cycle registered with CE low is a no-operation. |
| WE | input | 1 writes DIN, 0 reads. |
| ADDR[4:0] | input | ADDR[4:1] selects the row, ADDR[0] the column of each pair. |
| DIN[7:0] | input | Write data. |
| SLEEP | input | Asynchronous. 1 switches the periphery off, clamps the word lines and holds DOUT. It may rise in a cycle whose rising edge registered CE low, with CE low at every edge until t_wake_setup after it falls. |
| DOUT[7:0] | output | Read data, valid in the low phase of the read cycle. Unchanged by writes and held through sleep until the next read. |
| VDD, VSS | supply | 1.08 to 1.32 V. |

Bit b of word w is stored in row w[4:1] and column 2b + w[0].

| Timing | Value |
|---|---|
| setup of CE, WE, ADDR and DIN to the rising edge | 0.08 ns (74 ps at ss_cold with rising data; 21 to 67 ps for the other corners and edges) |
| hold after the rising edge | 0 ns (the register decides 20 to 74 ps before the edge at every corner) |
| t_wake_setup, SLEEP falling to the first rising edge with CE high | 2.5 ns |

Setup and hold are from `make register_timing` (the register bench of the records, run on commit 479f4c2, 2026-12-25): one register behind the register clock with 14 more register loads, data driven by a 0.1 ns ramp through 200 ohm, the time from the data edge to the CLK edge bisected at each of the five corners until the register holds the right value 1.5 ns after the edge. Setup is rounded up to the next 10 ps, and hold is given as 0 though the register decides before the edge. The benches change the inputs at the falling edge before the rising edge that registers them.

## Operation

During the high phase the bitlines precharge and equalise while the predecoders settle, and the amplifier's own nodes are precharged to VDDP. The falling edge opens the selected word line and, in a read, a replica word line with the same driver and the drawn row's load. The replica's NAND output closes the read word line four gates later, so the selected bitlines split by about 0.1 V, and sense enable fires about 60 ps after the word line has closed, while the split is held on the bitlines. The isolation devices conduct only in a read, from the end of precharge until sense enable, and stay off until the next precharge, so the selected bitline holds its level after sense enable. The amplifier regenerates once the isolation is cut, and the output latch takes the result only from a resolved amplifier. A write drives the selected column through the mux instead and leaves DOUT unchanged. A reset latch, set through a long-channel delay from the replica or the write window, ends a write's word line and the sense enable inside the low phase.

The 15 input registers take ck and ckb from one register clock. Every input pin enters an inverter gate on VDDP, and every control that crosses from VDDP into the slices enters one of the slice drive's gates on VDD, which FORCE overrides.

SLEEP forces precharge on, turns the mux and isolation devices off, closes the output latches, clamps the word lines and then turns the header off. After SLEEP falls, READY rises once the rail-ready chain on VDDP switches. The WE register leaves clear at READY and the CE register t_ce later, so an edge that finds CE released also finds WE released, and an edge inside t_ce is a no-operation.

## Files

| Path | Contents |
|---|---|
| `netlist/` | one subcircuit a file; `array.sp` and `row_decoder.sp` are typed out by the scripts beside them |
| `benches/` | plain decks (`snm.sp`, `slice_sense.sp`, `array_split.sp`, and `access.sp`, `energy.sp` typed out by `gen_decks.py`) and command benches (`march.py`, `wake.py`, `entry.py`, `split.py`, `write.py`, `model.py`, and for the records `sleep_clock.py`, `energy_parts.py`, `register_timing.py`) |
| `caybank/` | deck writer, patterns, sleep bench, butterfly SNM, sizing from the tables, read-back check, the rule script and the measurements of the benches |
| `tables/` | gm/ID and gate delay tables, built by `python3 -m caybank.tables` from kit sweeps |
| `signoff/` | `caybank.limits.toml` (the specification's limits, locked), `caybank.toml` (cells, benches, own rows, faults, rebuilt views), `slice.toml` (the drawn slice), `array.toml` (the drawn array), `pending` |
| `records/` | configurations and scripts of the runs recorded outside CI |
| `tests/` | unit tests; `tests/faults/` holds the planted faults, `tests/model/` the model's self-checking bench and reset test, `tests/cases/` their parameter files |
| `model/` | the real-number SystemVerilog model (`caybank.sv`) and its march and wake records, described in `doc/model.rst` |
| `layout/` | the gdstk scripts of the bitcell (`bitcell.py`), the array (`array.py`) and the sense slice (`sense_slice.py`), and `plot.py`, which draws their PNGs |
| `doc/` | the datasheet with its plots (drawn by `plots.py`), the real-number model, design review, design failures, crossings, sleep records, and the layout plots of the slice, the array's corner and one column |
