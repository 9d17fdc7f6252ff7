# oraassistram

oraassistram is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2, built from sg13_lv
transistors. Each bit is an 8T cell, a write-sized 6T core with a decoupled two-transistor read
port. Writes use a negative-bitline (NegBL) assist: switched MIM plates pull the low write bitline
below ground by a degree that the static ASSIST pins select. The periphery sits behind a PMOS
header, so power-down removes its supply while the array keeps VDD and its data. The macro holds
calibration and monitor logs in an always-on management domain and works from 0.8 to 1.32 V
(nominal 1.2 V) over -40 to 85 C.

The bitline column (16 cells, precharge, write driver with its MIM units, read sense), the row
decoder strip, the assist select, the header and the power control are drawn by KLayout scripts,
pass DRC and LVS, and are extracted into every macro bench. The latch row is drawn and signed off
alone, but the top level does not instantiate it yet, so the macro benches simulate the input
latches and the control from their hand-written SPICE netlists.

## Block diagram

```
            VDD ──────────────┬────────────────────────────── array supply (always on)
                         [header] <── PDL ── [power_control] ── READY, READYB (always on)
                              └── VDDP (periphery, gated)         PD, CLK ──┘
 CLK ────────────────[control]── LATCH PREB WEN WEN_B REN_B QEN CLAMP KICK
 CE WE A[3:0] ──[input_latch]──[row_decoder: NAND2 predecode, NOR3, 32 wl_driver]── WWL[15:0] RWL[15:0]
 D[15:0] ───────[input_latch]──┐
 ASSIST[1:0] ──[assist_select]── KICKA (3 units), KICKB (4 units), KICKC (2 units) in every column
                               v
   column x16 (drawn): 16 bitcell + precharge + write_driver (NBL, MIM units, ballast) + read_sense ── Q[15:0]
                                                                                 q_clamp on each Q ──┘
```

## Results

Every row of the specification and the project's own rows (marked "own"), from the
`signoff run signoff/oraassistram.toml` inside `.ci/run` on a clean clone of commit b254f57. The
macro and column benches simulate the column, the row decoder, the assist select, the header and
the power control extracted from their layouts, and the control and input latches from their SPICE
netlists, so signoff marks the runs "schematic". The
corners are those of the locked limits: tt (1.2 V, 27 C), ss (0.8 V, -40 C, wcs), ff (1.32 V, 85 C,
bcs), sf (0.8 V, -40 C) and fs (1.32 V, 85 C), with the supply and code that each row sets.
Pending items stand in `signoff/pending` with their reason, together with the parts that are not
built yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| pattern_typical | 0 bits | 0 | tt, 0.8 V, code 3 | met |
| pattern_corners | 0 bits | 0 at every corner | tt ss ff sf fs, 0.8 V, code 3 | met |
| pattern_mismatch | 0 bits | 0 in both samples | sf, 0.8 V, code 3, 2 samples | met |
| write_margin | at least 60 mV | 126.9 mV (sample 2) | ss, 0.8 V, code 3, 24 samples | met |
| bitline_floor | at least -0.30 V | -0.2958 V | ss, 1.32 V, code 2 | met |
| bitline_floor_code3 | at least -0.30 V | -0.2915 V | ss, 1.0 V, code 3 | met |
| half_select_disturb | at most 100 mV | 18.1 mV | fs, 1.32 V, code 2 | met |
| half_select_flips | 0 cells | 0 | ff and fs, 1.32 V, code 2 | met |
| read_access | at most 12 ns | 9.06 ns | ss, 0.8 V, code 3 | met |
| wake_up | at most 30 ns | 24.1 ns | ss, every corner at its own supply | met |
| wake_up_retention | 0 bits | 0 | every corner at its own supply | met |
| standby_current | at most 50 nA | 16.3 nA | tt, 1.2 V, clock stopped | met |
| write_energy | at most 1.5 pJ | 1.5722 pJ at code 3 (1.4284 pJ at code 2, 1.0251 pJ at code 0) | tt, 0.8 V, codes 0 to 3, writes alternating between words 3 and 4 | not met at code 3 (pending) |
| model_agreement | at most 15 % | 2.05 % | tt, 0.8 V, code 3 | met |
| sequencer_bench | 0 checks | 0 | logic, Icarus, sequencer against the model | met |
| sequencer_reset | 0 outputs | 0 | logic, Icarus | met |
| flow_violations | 0 | 0 | OpenROAD flow, 10 ns clock | met |
| flow_setup_slack | at least 0 ns | 1.452 ns | slow and fast corners, 5 % derate | met |
| flow_hold_slack | at least 0 ns | 0.097 ns | slow and fast corners, 5 % derate | met |
| model_selfcheck (own) | 0 checks | 0 | tt, 0.8 V tables | met |
| pattern_supply_tt (own) | 0 bits | 0 | tt, 1.2 V, code 2 | met |
| pattern_supply_ff (own) | 0 bits | 0 | ff and fs, 1.32 V, code 2 | met |
| degree_code1_high, _low (own) | 8 to 12 % | 9.72 to 10.60 % | every corner, 0.8/1.0/1.32 V | met |
| degree_code2_high, _low (own) | 20 to 23 % | 20.28 to 22.05 % | every corner, 0.8/1.0/1.32 V | met |
| degree_code3_high, _low (own) | 26 to 30 % | 26.78 to 29.37 % | every corner, 0.8/1.0 V | met |
| idle_floor_code3 (own) | at least -0.30 V | -0.2988 V | ss, 1.0 V, code 3 | met |
| idle_floor_code2 (own) | at least -0.30 V | -0.2988 V | ss, 1.32 V, code 2 | met |
| read_output_changes (own) | at most 1 | 1 | ss, tt, ff, 0.8 V | met |
| wake_up_wordlines (own) | at most 0.1 V | 0.061 V | ff, every corner at its own supply | met |
| bitline_at_kick (own) | at most 20 mV | 12.07 mV | sf, 0.8 V, code 3, every corner | met |
| high_sag_low_supply, _high_supply (own) | at most 15 % | 2.54 %, 2.72 % | fs 0.8 V code 3, ff 1.32 V code 2 | met |
| wen_lead_low_supply, _high_supply (own) | at least 0 ns | 0.567 ns, 0.196 ns | ff, 0.8 V code 3 and 1.32 V code 2 | met |
| kick_lead (own) | at least 7.5 ns | 7.73 ns | ss, 0.8 V, code 3 | met |

Write energy at code 3 misses the specification's 1.5 pJ by 72 fJ after three recorded attempts
and stands in `signoff/pending` (design notes, "Write energy across rows"). The stretch rows gate
nothing: pattern_0v7 (tt, 0.7 V, 0 bits) read no wrong bit, and
leakage_per_bit (at most 1 nA) missed at 2.72 nA at ff, 1.32 V. Each drawn block's own configuration passes its
DRC, LVS and rows on that block alone (see Layout). The idle floors at ss (-0.2988 V against
-0.30 V) and the code 2 degree at ff (20.28 % against 20 %) are the tightest met rows.

## Behavioural model and sequencer

`model/oraassistram_model.sv` is a real-number SystemVerilog model with the macro's pins. It stores
the 16 words, writes and reads in one cycle, latches PD while CLK is low, clamps Q low from the CLK
falling edge that latches PD, ignores and flags an access before its wake-up time after PD is
released, and flags code 3 above 1.0 V. Each access adds its energy from block tables, and a read
drives Q after the control, wordline and column delays of the tables:

    E(write) = E(control) + E(decoder) + E(plates, code) + E(power control) + 22 E(latch)
               + sum over the 16 bits of E(column: flip to 0, flip to 1 or keep, code)
               + E(latch toggle) for every D bit that changes while the latches are open
               + E(address toggle) for every A bit that changes while the latches are open
               + E(predecode, lower or upper) for each predecoded pair that the change moves
    t(access) = t(control) + t(wordline) + t(RWL to Q)

The model bench (`model` in `signoff/oraassistram.toml`) builds the tables from a one-column slice
of the macro, in which each block has its own supply sense, at every assist code and at the row's
corner, and from the power control alone for the wake-up delay. The code 0 slice also moves the
address from row 6 to 5 and then to 9, so that each predecoded pair changes once against a write
with no change. It then runs the model and the
transistor macro on the write_energy schedule and prints `model.error_pct`.
`model/tables_tt_0v8.txt` holds the tables of one such run (`make model_tables`), which the logic
testbenches use. `model/model_tb.sv` checks the model itself (pattern, Q clamp after a read, access
during wake-up, code 3 above 1.0 V).

`rtl/sequencer.sv` runs the macro from the always-on domain. It launches the access pins and PD
from falling-edge registers, so they stand half a period on either side of the sampling edge,
raises PD only after the last read's Q has been captured, releases it at a CLK falling edge, and
starts no access before the wake-up time. `tests/logic/` holds its testbench against the model and
its Icarus reset test, and `flow/run.py` takes it through the stock OpenROAD flow of the PDK at a
10 ns clock and times it at the slow and fast corners with a 5 % derate.

The sequencer's client side is synchronous to CLK rising. A request is taken at the falling edge
of a cycle in which req_valid and req_ready are both high. Its pins stand from that edge to the
next, and the read word appears on rdata with rdata_valid high one cycle after the rising edge that
captures it. sleep_req is a level: accepted accesses finish, PD rises two falling edges after the
last launch, and req_ready stays low until WAKE_CYCLES rising edges (default 2) have passed after PD
falls. Reset holds PD high.

| Port | Direction | Meaning |
|---|---|---|
| req_valid, req_write, req_addr[3:0], req_wdata[15:0] | in | request |
| req_ready | out | a request presented in this cycle is accepted |
| sleep_req | in | power down while high |
| rdata[15:0], rdata_valid | out | read word and its one-cycle strobe |
| asleep | out | PD as driven |
| CE, WE, A[3:0], D[15:0], PD | out | macro pins, launched at CLK falling |
| Q[15:0] | in | macro output |

`python3 -m oraassistram.logic` runs the testbench at 30 and 10 ns and the reset test in Icarus
(about 1 s). `python3 flow/run.py` runs the flow in `build/flow` (about 65 s wall and 74
CPU-seconds on 2 cores).

Three circuit faults and one logic fault are planted as patches in `tests/faults/`: two assist
select slips, each made in the schematic and the drawing alike (group B on ASSIST0, caught by
`degree_code2_low`; group C on ASSIST0, caught by `degree_code1_high`, which also raises the model's
plate recharge at code 1),
the via of the NBL landing left out of the layout (column configuration, caught by LVS), and PD
raised one edge early in the sequencer (caught by `sequencer_bench`).

## Sign-off

The project needs `signoff`, which is installed on the build machine and judges every row against
the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off. While any row is
pending, `signoff run` ends with `SIGNOFF OPEN`, and no release is cut.

`signoff/oraassistram.toml` (kind models) holds the macro and column benches, with the extracted
column and row decoder in each of them. Each drawn block has a configuration of kind
analog of its own (`signoff/column.toml`, `signoff/row_decoder.toml` and so on) with its DRC and
LVS and the project's own rows on that block alone. The column's and the row decoder's carry a
planted layout fault each. The cells and benches sit in `benches/benches.toml`, which the
macro configuration and the crossings configuration both include.

## Getting started

Set-up is done by the make targets themselves, from the repository's root:

| Command | What it does |
|---|---|
| `make pattern` | Main job: draws the column, then runs the 64-access pattern on it at the typical corner, 0.8 V, 30 % code (one run, about 30 CPU-minutes, into `build/pattern`) |
| `make test` | Unit tests, the own layout rules, then `signoff run` on every configuration in `signoff/` |
| `make layout` | Draws every block that has a script in `layout/` into `build/layout/BLOCK.gds` |
| `make extract` | Extracts every drawn block into `build/extracted/BLOCK.spice` (the unit tests need them) |
| `make rules` | Own check of LU.b and the wide-line space rules on every drawn block |
| `make crossings` | Outside CI: the shortest bench of each block at the corner crossings of `benches/crossings.toml` |
| `make pattern_seeds` | Outside CI: the pattern at tt and sf, 0.8 V, 30 % code, nominal and over fixed-seed mismatch samples 1 to 6 (14 runs, `PATTERN_JOBS` at a time, three by default) |
| `make read_mismatch` | Outside CI: read_access at ss, 0.8 V, 30 % code over 8 fixed-seed mismatch samples |
| `make generate` | Types out the top level and the macro benches again after you edit their generators |
| `make model_tables` | The model bench at tt, 0.8 V, code 3, then copies its tables to `model/tables_tt_0v8.txt` |
| `make datasheet` | Outside CI: the datasheet's runs into `build/datasheet` (about 48 CPU-minutes, two simulations at a time, repeated only when a design file changes), then its plots and `doc/figures.rst` |
| `make characteristics` | Writes `doc/characteristics.rst` from the spec folder of a whole sign-off run (`SPEC=`, default `build/signoff/oraassistram/spec`; `COMMIT=` names its sources) |

The targets create a Python environment in `build/venv` with NumPy, pytest, KLayout's module and
matplotlib.
ngspice, KLayout, Magic, Netgen, Icarus Verilog, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff` must be installed. `.ci/run` installs the rest and calls `make test`. The design notes record the figures
of `make crossings`, `make read_mismatch` and `make pattern_seeds`. Every target that simulates the column draws it first,
and `signoff` extracts it into each run folder.

While you design, run one bench at one corner, for example
`signoff sim signoff/oraassistram.toml read_access --corner ss --at vdd=0.8 --at assist=3`. The
whole `signoff run` takes about 45 minutes on 8 cores and should run in the background.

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

At CLK rising, precharge turns off. In a write, one NMOS per bitline, gated locally by data and
write enable, pulls the low bitline to the column's NBL node, and a PMOS selected by the data holds
the high bitline at VDDP. A replica write path times the kick: it drains a replica bitline through
a minimum pull-down and releases the NBL clamp once that bitline passes about Vth, then the selected
kick lines fall and push NBL and the low bitline below ground. The decoded write wordline rises only
after a replica plate line in the control has fallen, so the cell is written with the kick in place.
The kick ends with the write phase, so the plates rise with NBL still floating, and the clamp
returns after them. In a read, the decoded read wordline rises at CLK rising. The read
port discharges RBL when the stored bit is 0, a skewed inverter trips, and the Q latch opens a
sense delay after the read enable, so Q changes at most once per read. At CLK falling the wordline
turns off and the kick lines return high. WEN stays up until the replica plate is about two
thirds of the way back, so the plates lift the low bitline with NBL, and the precharge and the
input latches wait for WEN to fall.

### Assist degree

Every capacitor on a column's NBL node is the same 1.305 um MIM unit. KICKA drives four units,
KICKB five and KICKC three, and nineteen ballast units tie NBL to VSS. The gate drivers of the
pull-downs return to NBL, so the off pull-down on the high bitline keeps its gate at its source.

| ASSIST[1:0] | Kick lines | Idle step of the written bitline, % of VDD | Allowed supply |
|---|---|---|---|
| 0 | none | 0 | 0.8 to 1.32 V |
| 1 | KICKA | 9.72 to 10.60 | 0.8 to 1.32 V |
| 2 | KICKA, KICKB | 20.28 to 22.05 | 0.8 to 1.32 V |
| 3 | KICKA, KICKB, KICKC | 26.78 to 29.37 | 0.8 to 1.0 V |

The idle step is the written bitline's step with the wordline masked, so no cell draws current
(column_write's masked writes, in which the other 15 columns' units sit on a copy of the written
column's NBL, as in a word write). The ranges cover every corner and allowed supply (whole run of
commit b254f57, rows `degree_code1_high` to `degree_code3_low`, extracted column and assist
select). A plate line that the code leaves out is held at VDDP by a PMOS on the static decode,
because every column's NBL would otherwise pull it down with the kick and deepen the step. In a
real write the flipped cell drains part of the kick, and the bitline reaches 98.9 to 99.6 % of the
idle step (`depth_ratio_pct`). The written bitline stays at or above -0.2958 V at 1.32 V and code
2, and -0.2915 V at 1.0 V and code 3 (`bitline_floor`, `bitline_floor_code3`). With the wordline
low at the kick the single-column write_margin bench reads -0.2988 V at both (rows
`idle_floor_code2` and `idle_floor_code3`, same run), but its plate lines come from sources, so it
leaves out the other columns' pull on an unselected line (signoff/pending).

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

Hold CLK low while PD is high. The standby current holds only with the clock stopped, because a
running clock adds the switching current of the always-on clock path (the power control's clock
buffer and the latches that it clocks).

Raise PD only after the last Q has been captured: Q is clamped low from the CLK falling edge that
latches PD.

## Layout

`layout/column.py` draws one column with the kit's PCells under the ordinary logic rules: 16
bitcells (one drawn and repeated with mirroring), the write driver with its MIM file (a dummy,
groups A, B and C, the ballast, a dummy) on Metal5 and TopMetal1 over the array, the precharge and
the read sense. Every port is labelled on metal. The GDS goes to `build/layout/` and is never
committed. LVS compares it with `spice/column.spice` and its four block files.

| Item | Size |
|---|---|
| Column pitch | 4.8 um (5.12 um drawn box with the well overhang) |
| Column height | 89.96 um |
| Bitcell | 4.8 by 3.2 um |

The periphery is drawn in the same way, one leaf a script, each judged alone by its own
configuration (DRC, LVS and one row on the leaf, at tt, ss, ff and, where it matters, sf):

| Leaf | Script | Drawn box | Area (`LEAF.area_um2`, whole run of b254f57) | Own rows |
|---|---|---|---|---|
| column | `layout/column.py` | 5.13 by 89.96 um | 461 um2 | write trip margin, idle floor |
| row_decoder | `layout/row_decoder.py` | 37.72 by 61.43 um | 2,317 um2 | longest and shortest wordline delay |
| assist_select | `layout/assist_select.py` | 44.79 by 11.38 um | 509 um2 | plate fall time, skew between groups |
| latch_row | `layout/latch_row.py` | 105.84 by 17.55 um | 1,858 um2 | latch clock-to-output |
| header | `layout/header.py` | 39.06 by 14.73 um | 575 um2 | on resistance |
| power_control | `layout/power_control.py` | 52.63 by 30.81 um | 1,622 um2 | READY delay, earliest and latest |

The 16 columns and the five drawn periphery leaves add up to 14,260 um2 of drawn boxes. The
control is not drawn yet, and the macro is not assembled; the control, the straps and the space
between the strips will add to that. The row decoder, the assist select, the header and the power
control are simulated from their extraction in every macro bench. The latch row is signed off
alone, and the macro benches simulate the input latches from their schematic until the top level
instantiates the row (signoff/pending).

## Benches

Every macro bench drives the pins through 1 kOhm with 100 ps edges and loads each Q with 10 fF.
The macro benches are typed out by `benches/generate.py` and the top level by
`spice/generate_top.py`. Both outputs are committed, and a unit test checks that they match their
generators. Another unit test checks that every node a bench preloads or probes exists in the
simulated netlist, where the extracted column is flat (a storage node is `xdut.xcol0.xcell0_q`).
Each run folder's `cells.spice` holds the column as extracted by Magic.

| Bench | Circuit | Figures |
|---|---|---|
| pattern | macro: checkerboard and inverse written and read over all 16 words (64 accesses) | errors, slowest_read_ns |
| pattern_burst | macro: back-to-back writes and reads across rows and data | errors, slowest_read_ns |
| read_access | macro: both data values on every bit, repeated reads | access_ns, wrong_bits, q_changes_max |
| wake_up | macro: PD rising 4 ns into a write, pins toggling in power-down, wake-up from the collapsed rail, a second power-down released 3 ns before CLK rises | wake_ns, lost_bits, max_wordline_v |
| standby | macro in power-down, clock stopped | current_na, leakage_per_bit_na |
| write_energy | macro: word writes that flip every bit | energy_pj, energy_mean_pj |
| write_margin | column: each cell written with its wordline held low until the kick, then ramped at 0.2 V/ns | margin_mv, nbl_rise_mv, unwritten_cells, bitline_min_v, degree_pct, degree_min_pct |
| column_write | column with the real control and kick drivers: two writes with the wordline masked, then four real writes of one row | bitline_min_v, bitline_at_kick_mv, degree_pct, degree_min_pct, depth_pct, depth_ratio_pct, disturb_mv, flips |

The project measures its own figures from the waveforms that each deck writes, with the Python
package `oraassistram` (`python3 -m oraassistram.pattern` and `python3 -m oraassistram.post`).

## CPU time

Each ngspice run is single-threaded. The pattern and pattern_burst decks run on KLU with the
configuration's tolerances, and wake_up on KLU with reltol=5e-4 and trtol=1.4. Looser settings
for the pattern stopped mismatch samples in a read (design notes, "Timestep too small in a read of
a mismatch sample"). read_access, write_energy and standby keep the configuration's settings.

The whole `.ci/run` on a clean clone of commit b254f57 with an empty HOME took 4,386 s (73
minutes) of wall time and about 520 CPU-minutes on 8 cores, against the 220 that a 2-core machine
allows in 120 minutes, so the budget stays open (signoff/pending). The eight pattern runs take
about 300 of the CPU-minutes: the 0.3 ns step cap, which keeps ngspice from diverging at ss, sets
most of the time points, and device evaluation of the 3,300 PSP transistors takes about 90 % of
the time. The extracted periphery leaves, the six-write write_energy schedule and the other
columns' units on column_write's plate lines added the rest since commit ef9e65f (384
CPU-minutes). The drawn blocks' own sign-offs run side by side after the macro's.

| Bench | Runs | CPU-minutes a run | Where measured |
|---|---|---|---|
| pattern | 8 | about 38 | tt and sf, 0.8 V, `make pattern_seeds` on a loaded machine |
| read_access | 3 | 4.3 to 5.7 | ss, 0.8 V |
| write_energy | 4 | about 7 (six writes) | tt, 0.8 V, one run alone on an idle machine |
| write_margin | 25 macro-config runs and 10 idle floor runs, 6 on the column | 0.5 to 0.75 | ss, 0.8 and 1.32 V |
| column_write | 55 | about 0.7 (41 CPU-seconds) | ss, 1.32 V, with the other columns' units on the plate lines |
| pattern_burst, wake_up, standby | 3, 5, 2 | a few each | inside the whole run |
| model | 1 | 9.0 | tt, 0.8 V, code 3: four slices, the power control and the macro |
| row_decoder, latch_row (own sign-offs) | 1 each | about 5 | with their planted fault where there is one |
| sequencer | 1 | 0.02 | Icarus |
| flow | 1 | 1.2 | OpenROAD, 2 cores |

## Repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, and the top-level generator |
| benches/ | ngspice decks, the macro bench generator, the shared cells and benches, and the crossings configuration |
| layout/ | The KLayout script that draws the column, and the own rule script |
| oraassistram/ | Pattern check and bench measurements |
| tests/ | Unit tests, their synthetic cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configurations, the locked limits copy and the pending list |
| doc/ | Design review and design notes |
