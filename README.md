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

Every row of the specification and the project's own rows, as printed by
`signoff run signoff/oraassistram.toml`. All figures come from schematic simulations (no
extracted layout exists yet). "Pending" rows stand in `signoff/pending` with their reason.

RESULTS_TABLE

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
`make test`.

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

| ASSIST[1:0] | Units | Delivered degree | Allowed supply |
|---|---|---|---|
| 0 | none | 0 | 0.8 to 1.32 V |
| 1 | 1 of 4 | DEGREE1 | 0.8 to 1.32 V |
| 2 | 3 of 4 | DEGREE2 | 0.8 to 1.32 V |
| 3 | 4 of 4 | DEGREE3 | 0.8 to 1.0 V |

Note that code 1 delivers about two thirds of the nominal 10 %, because the degrees of codes 1 and
2 add up to that of code 3.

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

CPU_TIME

## Repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, and the top-level generator |
| benches/ | ngspice decks and the macro bench generator |
| oraassistram/ | Pattern check and bench measurements |
| tests/ | Unit tests, their synthetic cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configuration, the locked limits copy and the pending list |
| doc/ | Design review and design notes |
