# oraassistram

oraassistram is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2, built from sg13_lv
transistors. Each bit is an 8T cell, a write-sized 6T core with a decoupled two-transistor read
port. Writes use a negative-bitline (NegBL) assist: a switched MIM boost pulls the low write
bitline below ground by a degree that the static ASSIST pins select. The periphery sits behind a
PMOS header, so power-down removes its supply while the array keeps VDD and its data. The macro
holds calibration and monitor logs in an always-on management domain and works from 0.8 to
1.32 V (nominal 1.2 V) over -40 to 85 C.

This is a first cut on transistors. Every block is a hand-written SPICE subcircuit simulated as a
schematic with estimated wire loads. No block is drawn yet.

## Block diagram

```
            VDD ──────────────┬────────────────────────────── array supply (always on)
                         [header] <── PDL ── [power_control] ── READY, READYB (always on)
                              └── VDDP (periphery, gated)         PD, CLK ──┘
 CLK ────────────────[control]── LATCH PREB WEN WEN_B REN_B QEN CLAMP KICK
 CE WE A[3:0] ──[input_latch]──[row_decoder: NAND2 predecode, NOR3, 32 wl_driver]── WWL[15:0] RWL[15:0]
 D[15:0] ───────[input_latch]──┐
 ASSIST[1:0] ──[assist_select]── KICK1 (1 unit per column), KICK2 (3 units per column)
                               v
   column x16: 16 bitcell + precharge + write_driver (NBL, MIM units, ballast) + read_sense ── Q[15:0]
                                                                      q_clamp on each Q ──┘
```

## Results

Every row of the specification and the project's own rows (marked "own"), from one
`signoff run signoff/oraassistram.toml` on the sources as committed with this table. Every figure comes from
schematic simulations with estimated wire loads; no layout is extracted yet, so the rows that the
specification binds to the extracted column are not closed. The corners are those of the locked
limits: tt (1.2 V, 27 C), ss (0.8 V, -40 C, wcs), ff (1.32 V, 85 C, bcs), sf (0.8 V, -40 C) and fs
(1.32 V, 85 C), with the supply and code that each row sets. Pending rows stand in `signoff/pending`
with their reason, together with the parts that are not built yet. While any row is pending, the
run ends with `SIGNOFF OPEN`.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| pattern_typical | 0 bits | 0 | tt, 0.8 V, code 3 | met |
| pattern_corners | 0 bits | 0 at every corner | tt ss ff sf fs, 0.8 V, code 3 | met |
| pattern_mismatch | 0 bits | 0 in both samples | sf, 0.8 V, code 3, 2 samples | met |
| pattern_0v7 (stretch) | 0 bits | 0 | tt, 0.7 V, code 3 | met |
| write_margin | at least 60 mV | 197.6 mV (lowest cell, sample 8) | ss, 0.8 V, code 3, 24 samples | met |
| bitline_floor | at least -0.30 V | -0.227 V | every corner, 0.8/1.0/1.32 V, codes 0 to 2 | met |
| bitline_floor_code3 | at least -0.30 V | -0.221 V | every corner, 0.8/1.0 V, code 3 | met |
| half_select_disturb | at most 100 mV | 2.34 mV | ff and fs, 1.32 V, code 2 | met |
| half_select_flips | 0 cells | 0 | ff and fs, 1.32 V, code 2 | met |
| read_access | at most 12 ns | 8.32 ns | ss, 0.8 V | met |
| wake_up | at most 30 ns | 23.4 ns | every corner at its own supply | met |
| wake_up_retention | 0 bits | 0 | every corner at its own supply | met |
| standby_current | at most 50 nA | 12.3 nA | tt, 1.2 V | met |
| leakage_per_bit (stretch) | at most 1 nA | 2.58 nA | ff, 1.32 V | missed (stretch, gates nothing) |
| write_energy | at most 1.5 pJ | 0.922 pJ | tt, 0.8 V, codes 0 to 3 | met |
| model_agreement | at most 15 % | not measured |  | pending: model not built |
| sequencer_bench | 0 checks | not measured |  | pending: sequencer not built |
| sequencer_reset | 0 outputs | not measured |  | pending: sequencer not built |
| flow_violations | 0 | not measured |  | pending: flow not built |
| flow_setup_slack | at least 0 ns | not measured |  | pending: flow not built |
| flow_hold_slack | at least 0 ns | not measured |  | pending: flow not built |
| pattern_supply_tt (own) | 0 bits | 0 | tt, 1.2 V, code 2 | met |
| pattern_supply_ff (own) | 0 bits | 0 | ff and fs, 1.32 V, code 2 | met |
| assist_degree_code1 (own) | 5 to 9 % | 7.15 to 7.61 % | every corner and supply | met |
| assist_degree_code2 (own) | 20 to 23 % | 20.6 to 22.5 % | every corner and supply | met |
| assist_degree_code3 (own) | 26 to 30 % | 26.5 to 28.9 % | every corner, 0.8/1.0 V | met |
| read_output_changes (own) | at most 1 | 1 | ss, tt, ff, 0.8 V | met |
| wake_up_wordlines (own) | at most 0.1 V | 0.030 V | every corner at its own supply | met |
| bitline_at_kick (own) | at most 20 mV | -0.19 mV | ss and sf, 0.8 V, code 3 | met |

The slowest read in the pattern runs was 3.2 ns at ff, 4.97 ns at tt, 5.5 to 6.2 ns at sf (with
mismatch) and 8.33 ns at ss, all at 0.8 V, and 7.8 ns at tt and 0.7 V.

## Sign-off

The project needs `signoff`, which is installed on the build machine and judges every row against
the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off. While any row is
pending, `signoff run` ends with `SIGNOFF OPEN`, and no release is cut.

## Getting started

Two commands do all the set-up on a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make pattern` | Main job: the 64-access pattern at the typical corner, 0.8 V, 30 % code |
| `make test` | Unit tests of the measurements, then `signoff run` on every configuration in `signoff/` |

Both create a Python environment in `build/venv` with NumPy and pytest. ngspice, the IHP SG13G2 PDK
under `$PDK_ROOT` and `signoff` must be installed. `.ci/run` installs the rest and calls
`make test`. `make generate` types out the top level and the macro benches again after you edit
their generators.

While you design, run one bench at one corner, for example
`signoff sim signoff/oraassistram.toml read_access --corner ss`. The whole `signoff run` takes
about an hour on 8 cores and should run in the background.

## Ports

| Pin | Direction | Domain | Function |
|---|---|---|---|
| CLK | in | periphery and always on | Clock. The high phase accesses, the low phase precharges |
| CE | in | periphery | Access this cycle when 1, sampled at CLK rising |
| WE | in | periphery | 1 write, 0 read, sampled at CLK rising |
| A[3:0] | in | periphery | Word address, sampled at CLK rising |
| D[15:0] | in | periphery | Write data, sampled at CLK rising |
| Q[15:0] | out | periphery, clamped low in power-down | Read data, held until the next read |
| ASSIST[1:0] | in | static | NegBL code, see below |
| PD | in | always on | Power-down, active high |
| VDD, VSS | supply | | 0.8 to 1.32 V |

Every input pin drives transistor gates only, so a pin may be high while the periphery is powered
down.

## Operation

One access takes one clock period, 50 % duty. The benches use a 30 ns period at every supply.
Inputs are held by latches that close at CLK rising and reopen only after every wordline is off
(CLK ORed with a delayed copy of itself). While CLK is low, the bitlines are precharged to VDDP.

At CLK rising, precharge turns off and the decoded wordline rises. In a write, the write driver
pulls the low bitline to the column's NBL node. A replica NMOS pull-down discharging a replica
bitline times the kick: the NBL clamp releases on a slow edge, then the selected kick lines fall
and push NBL below ground. In a read, the read port discharges RBL when the stored bit is 0, a
skewed inverter trips, and the Q latch opens a sense delay after the read enable, so Q changes at
most once per read. At CLK falling the wordline turns off, the clamp comes back, the kick lines
return high and the bitlines precharge.

### Assist degree

The column's NBL node carries four equal MIM units and a ballast MIM. KICK1 drives one unit and
KICK2 three, so the half-select row at the 20 % code sees the full degree while the 30 % code keeps
the bitline above -0.30 V.

| ASSIST[1:0] | Units | NBL step in a write, % of VDD | Allowed supply |
|---|---|---|---|
| 0 | none | 0 | 0.8 to 1.32 V |
| 1 | 1 of 4 | 7.2 to 7.6 | 0.8 to 1.32 V |
| 2 | 3 of 4 | 20.6 to 22.5 | 0.8 to 1.32 V |
| 3 | 4 of 4 | 26.5 to 28.9 | 0.8 to 1.0 V |

The ranges cover every corner and allowed supply of the column_write bench (schematic, from
`signoff run signoff/oraassistram.toml`, rows `assist_degree_code1` to `assist_degree_code3`). In a
write the selected cell drains part of the kick, so the ballast is sized against a real write
rather than the plain capacitor ratio. Note that code 1 delivers less than the nominal 10 %,
because the steps of codes 1 and 2 add up to that of code 3, which the -0.30 V bitline floor
limits. The write bitline lags NBL through the pull-down stack and reaches about 17 % of VDD at
code 2 and 1.32 V.

### Power-down and wake-up

PD passes an always-on latch that is transparent only while CLK is low, so an access in progress
completes. The latched PD turns the header off and an always-on NMOS discharges VDDP. READY falls
at once, which turns on the wordline clamps and the Q clamps and holds the VDD-powered last gate of
each phase enable disabled. After PD is released, READY rises an always-on delay later and passes
a second latch that is transparent only while CLK is low, so the first access starts at a whole
CLK rising edge.

Release PD at a CLK falling edge. The first access is then at the next rising edge, and wake-up to
the first correct read is half a period plus the read access. A PD released later in the low phase
still works, but the macro may ignore the next rising edge.

Raise PD only after the last Q has been captured: Q is clamped low from the CLK falling edge that
latches PD.

## Benches

Every bench drives the pins through 1 kOhm with 100 ps edges and loads each Q with 10 fF. The
macro benches are typed out by `benches/generate.py` and the top level by
`spice/generate_top.py`. Both outputs are committed, and a unit test checks that they match
their generators.

| Bench | Circuit | Figures |
|---|---|---|
| pattern | macro: checkerboard and inverse written and read over all 16 words (64 accesses) | errors, slowest_read_ns |
| pattern_burst | macro: back-to-back writes and reads across rows and data | errors, slowest_read_ns |
| read_access | macro: both data values on every bit, repeated reads | access_ns, q_changes_max |
| wake_up | macro: PD rising 4 ns into a write, pins toggling in power-down, wake-up from the collapsed rail, a second power-down released 3 ns before CLK rises | wake_ns, lost_bits, max_wordline_v |
| standby | macro in power-down, clock stopped | current_na, leakage_per_bit_na |
| write_energy | macro: word writes that flip every bit | energy_pj |
| write_margin | column: each cell written with its wordline held low until the kick, then ramped at 0.2 V/ns | margin_mv, nbl_rise_mv |
| column_write | column with the real control and kick drivers: repeated writes of one row | bitline_min_v, bitline_at_kick_mv, disturb_mv, flips, kick_pct |

The project measures its own figures from the waveforms that each deck writes, with the Python
package `oraassistram` (`python3 -m oraassistram.pattern` and `python3 -m oraassistram.post`).

## CPU time

Each ngspice run is single-threaded. On this 8-core machine the pattern bench at tt, 0.8 V took
28.9 CPU-minutes, and the slowest pattern run (sf with mismatch) 31 CPU-minutes, within the
30-minute budget at tt. A whole `signoff run signoff/oraassistram.toml` took 40 minutes of wall time
and 308 CPU-minutes, with the eight pattern runs in one wave. Both figures were measured on the
run that made the table above. The whole of `.ci/run` on a clean clone, with an empty HOME, took
2,439 s (40.6 minutes) of wall time and 309 CPU-minutes on 8 cores; the unit tests take under a
minute of that.

## Repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, and the top-level generator |
| benches/ | ngspice decks and the macro bench generator |
| oraassistram/ | Pattern check and bench measurements |
| tests/ | Unit tests, their synthetic cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configuration, the locked limits copy and the pending list |
| doc/ | Design review and design notes |
