Design notes
============

Each note records a design failure met while the first cut was built, with its cause and its fix.
Figures come from schematic simulations in ngspice with the kit's models.

Power domain
------------

Wide single-finger PMOS
   A 48 um single-finger PMOS in the header gave 2.3 uA/um at ss instead of about 33 uA/um,
   because the sg13_lv PMOS model loses most of its current on single fingers wider than about
   15 um. Every wide PMOS now uses fingers of 10 um or less.

Schmitt trigger at 0.8 V
   A Schmitt receiver on the ready delay had its upper threshold at 94 % of VDD at ss, because
   Vtn plus Vtp exceeds VDD when cold, and READY took 31 ns. It was replaced by a plain inverter.

Ready delay spread
   A rising RC delay on a MIM spread by 2.2 times between ss and ff, since the rppd and the MIM are
   both slow at ss and a near-threshold receiver switches only close to the far rail. A falling RC
   on a PMOS gate capacitor fixed it, because that capacitor stays depleted over most of the swing
   at 0.8 V and cold. READY now follows PD release by 5.7 to 11.0 ns over the corners.

Loaded PD latch node
   Driving the ready delay straight from the PD latch node slowed the VDDP rise to 3.8 ns at ss.
   The latch input stage was enlarged to 0.6/0.3 um and the delay pull-up reduced to 1 um.

Slow READY fall on entry
   READY waited 5 to 7 ns at ss for the delay node to recharge before falling. A NAND with the
   latched PD now forces the READY latch input low at once.

Rail collapsing during an admitted access
   A PD caught late in the low phase could collapse VDDP during an access that READY had already
   admitted. PDL is now gated with READYB, so the header opens only once READY is low.

Clock buffer on its own input
   The power control's buffered clock was named clk, which SPICE reads as the CLK port, so the
   second inverter of the clock buffer drove the pin it was buffering. The two inverters formed a
   latch on CLK that the clock source had to overdrive, and the PD and READY latches were clocked
   by the pin itself. The layout of the power control showed it, because LVS merged the two nets.
   The internal nodes are now clock and clock_b.

Row path and control
--------------------

Slow kick plates
   KICK1 on one inv_x4 fell in 1.8 ns at ss and KICK2 on two inv_x16 in 0.68 ns. KICK1 now has an
   inv_x16 and KICK2 three inv_x16 behind two inv_x4, which gives 0.46 and 0.48 ns at ss.

Kick replica tuned on a lumped bitline
   The first replica was tuned against a plain bitline capacitor, but the real write path settles
   through its clamp into a MIM-loaded NBL node. A full-width replica then landed the kick with the
   bitline still at 22 mV (sf) and 46 to 75 mV (tt, ff), because the real clamp starts to turn off
   during the tail while the replica's clamp stays on. The replica is now half width with twice the
   bitline share, and CLAMP falls through a 0.3 um pull-down.

Kick timed at the wrong plate
   Reading the bitline when KICK2 reached 90 % showed -35 mV, because the lighter KICK1 lands first.
   The kick is timed where the first plate line crosses 95 %.

Near-threshold stages at ss
   The detector, the kick inverter and the slow clamp fall switch near threshold, so they slow down
   far more at ss, 0.8 V and -40 C than the bitline does. On the schematic the kick landed 9.1 ns
   after CLK at ss. On the extracted column it lands later: in column_write at ss, 0.8 V and code 3,
   CLAMP falls 11.7 ns after CLK rises and the first kick line passes 99 % of VDD at 14.45 ns, 0.6
   ns before CLK falls, so the wordline stays up only 2.4 ns after the kick (make datasheet, write
   waveform). The replica, the clamp release and the kick have since been reworked (the notes
   below). The first plate line now crosses 50 % 8.1 ns before CLK falls at ss, 0.8 V and code 3,
   and 10.6 to 12.5 ns before it at the other corners, with the low bitline within 3.2 mV of VSS
   at the kick at every corner.

Replica bitline held up by its own pull-down
   The replica was first drawn as the plan has it, with its bitline two thirds of its node, so that
   it would share down to about 0.65 VDDP and then drain through a narrow replica clamp. At ss,
   0.8 V and -40 C the replica NBL rose only to 0.19 V and stayed there, and the replica bitline
   ramped down at the clamp's current instead. With its source at the replica NBL the pull-down
   cuts off at VDDP minus its threshold with body effect, about 0.6 V there, so no NMOS pull-down
   driven from VDDP can share a bitline above about 0.2 V at that corner. Kick lead was 3.5 ns.

Replica running ahead at high supply
   With the plateau held by the pull-down, the replica's delay went with the clamp's current at
   the follower's drain voltage, which grows with the supply twice (once in the gate drive and once
   in the drain voltage), while the column's tail goes with the clamp's on resistance. A replica
   that landed the kick 7.9 ns ahead of CLK falling at ss and 0.8 V released the clamp at ff and
   1.32 V with the bitline at 29 mV, one tail constant after its plateau. A saturated NMOS is no
   better alone, since its current goes with the square of the overdrive. The replica now drains
   its bitline through a minimum pull-down (0.15 um) into a replica NBL that a wider clamp (0.6 um)
   holds near VSS, and the detector is a 0.6 um NMOS against a weak PMOS load that is on only in
   the write phase, so it trips just above Vth. The swing to the trip is then about the overdrive,
   and the delay goes with its inverse, as the clamp's on resistance does. The replica's select and
   gate driver copy the write driver's, with MIM in place of their extracted wire and a copy of the
   bitline hold's gate on the select.

Detector load at sf
   With a 0.15/0.13 um load the detector tripped higher where the PMOS is fast, and at sf, 0.8 V
   and code 3 it crossed only 0.5 column tail constants after the plateau, with 10 mV left on the
   bitline at the kick. The load is 0.15/0.4 um, so the trip follows the NMOS threshold alone.

Clamp release at ss
   Every gate at ss, 0.8 V and -40 C waits for its input to pass Vtn on the way up and VDD - Vtp
   (about 0.2 V) on the way down, because Vtn and Vtp add up to more than VDD there. Behind a 0.3
   um CLAMP pull-down, KICK rose 1.7 ns after CLAMP crossed 50 %. An NMOS that pulls CLAMP down
   once KICK rises did not help there, and a copy of the clamp against a weak load, to fire KICK as
   CLAMP passes the clamp's threshold, still gave only 7.1 ns of kick lead behind a 0.45 um
   pull-down. CLAMP is now pulled down
   by 1.8 um. At ss, 1.32 V and code 2 that adds 1.6 mV of turn-off charge against the 0.3 um
   pull-down in the same chain, and the masked write floors at -0.2990 V, exactly as with the
   previous control on the same column, where the clamp was released long before the kick.

Wordline racing the plates
   Opening the write rows from KICK itself put the wordline at 50 % only 0.02 to 0.08 ns after the
   first plate at 1.32 V (ff, ss), and at ff the written cell fed NBL while the plates were still
   falling, so the bitline stood at 19 mV at the kick and the real write reached 81 % of the idle
   step. WEN_B now
   waits for a replica plate line in the control, a NAND2, an inverter and a 0.3 um driver on 6 fF,
   which is about the plate drivers' load per micrometre. The wordline then crosses 50 % 0.21 ns
   (ff, 1.32 V) to 1.9 ns (ss, 0.8 V) after the plates, and a real write reaches 99 % of the idle
   step.

Input pass gate in power-down
   The first input latch took the pin through a pass gate. In power-down G and its complement both
   sit at 0 V, so the PMOS of the pass gate conducted from a high pin into the collapsed VDDP. The
   pin now drives only the gates of a clocked inverter.

Column
------

Kick seen by a selected cell
   With the wordline high, the written cell drains NBL through its pass gate and pull-down (about
   7.5 kOhm). The first cut pulled the low bitline to NBL through a stack of two 0.6 um NMOS
   (about 2.5 kOhm), so in a real write the bitline sat at 0.72 to 0.77 of NBL, and during the
   0.5 ns kick edge the cell also drained NBL to 82 to 85 % of its idle step. Its ballast had been
   sized with that leak doing part of the work, so with the wordline low at the kick the same
   column put -0.341 V on NBL at ss, 1.0 V and code 3. The degree is now set and limited on the
   idle step of the written bitline, which the masked writes of the column_write bench measure.
   One NMOS per bitline (2.4 um, about 300 Ohm) pulls it to NBL, and the kick plates are driven by
   NMOS-heavy final stages. A real write now reaches 87 to 91 % of the idle step (column_write at
   sf 0.8 V code 3, ss 1.0 V code 3, ff 1.32 V code 2, schematic).

Plates falling one after the other
   With inv_x16 drivers behind one NAND2 per group, KICKC fell 0.25 ns ahead of KICKA and KICKB at
   sf and 0.8 V, because the group A and B NAND2 drove three buffers and the group C one only two.
   The real write then reached 81 % of the idle step. The selects are now nand2_x4 and every
   final stage has the same NMOS width per femtofarad of plate, so the three lines fall together.

Lighter plate drivers at ff
   With the wordline low while the plates fall, the plate drivers were cut to 1.6, 2.4 and 3.6 um
   of NMOS per unit from 4.8 um. The degree at ff, 1.0 V and code 3 fell to 25.52, 25.77 and
   25.99 %, below the 26 % window, against 26.23 % with 4.8 um. At ff and 85 C the clamp, with its
   gate at VSS and its source at the negative NBL, and the pass gates of the other rows leak
   several microamperes into NBL, so a slower plate edge loses part of the step before the bitline
   reaches its lowest point. The drivers keep their 4.8 um per unit.

Off pull-down below its source
   With NBL below ground, an off pull-down whose gate sits at VSS has Vgs = abs(NBL) and leaks
   about 7 uA per um into NBL at ff and 85 C, which a 2.4 um device would turn into 17 uA against
   the kick. The gate drivers of the pull-downs return to NBL instead of VSS, so the off device
   keeps its gate at its source. The half-select disturb at ff, 1.32 V and code 2 is 8.2 mV with
   the bitline at the full idle step.

Degree lost to the drawn bitline
   The first extraction of the drawn column put 23 to 25 fF of wire on each bitline, three times
   the 8 fF estimate, and 23 fF of wiring on NBL, half of it to VSS where the NBL strip crosses the
   ballast plates. With 1.6 um units the idle step at code 2 fell from 20.4 % on the schematic to
   17.6 % at tt and 1.32 V (column_write, extracted). The units are now 1.8 um (about 5.2 fF) and
   the ballast has 14 of them.

Corner spread of the degree
   About a quarter of the NBL node is bitline wire, NBL wiring and junction, which the MIM corners
   do not move, so the idle step at code 2 spans 20.6 % (ff, bcs MIM) to 22.3 % (ss, wcs MIM) on
   the extracted column. With three equal groups of units code 3 is 4/3 of code 2, and no ballast
   count put code 3 above 26 % at ff and code 2 under the -0.30 V floor at ss and 1.32 V. Group B
   now has four units, so code 3 is 9/7 of code 2: 26.6 % at ff and 0.8 V, 28.5 % at ss and
   1.0 V (column_write, extracted).

Kick landing on a heavy bitline
   On the extracted column the kick landed with the low bitline still 32 mV above VSS at tt and
   1.32 V, because the heavier bitline and the larger NBL node drained through the 0.6 um clamp
   more slowly than the replica, which was sized for the estimated 8 fF. The clamp is now 1.2 um,
   and the replica carries 50 fF (twice the drawn bitline wire) and 85 fF (half the extracted
   NBL) behind a 0.6 um clamp. The low bitline is now within 2 mV of VSS at the kick at ss and sf.

MIM file longer than the array
   With nine kick units, each followed by a ballast unit, the kick units no longer fitted over the
   51 um array, and the layout script stopped. The kick units now sit in pairs between ballast
   units.

Two-finger clamp in the driver strip
   A two-finger 1.2 um clamp broke M2.b (0.21 um Metal2 space) against the VSS pin of the write
   driver. The clamp is drawn as one 1.2 um finger, which fits the 1.2 um row of the pull-downs.

Narrow clamp beside the pull-downs
   Once the clamp was halved to 0.6 um, its PCell overlapped the 1.2 um nbl pad that it shares
   with the last pull-down finger. Its contact merged with the pad's own contacts into a short bar
   (CntB.a1, CntB.b2, CntB.h1), and its gate stood 0.04 um from the taller diffusion, where Gat.d
   asks for 0.07 um. As a strip of its own, the clamp would have pushed the row to 5.05 um, past
   the column's width. The layout script now draws a finger that is narrower than the pad it
   shares as a diffusion step, with its gate 0.07 um clear of the taller diffusion, as the kit's
   PCell places the gate of a device narrower than its contact pads. The row ends at 4.57 um, and
   the clamp adds only 0.04 um2 of diffusion to nbl. The kit's DRC passes with clamps of 0.3 to
   1.2 um.

MIM pad taken from the unit's side
   The layout script placed the end of the TopMetal1 strip and the lower dummy from a unit pad of
   the MIM side less 0.57 um, which is right only for 1.83 um units. The kit's PCell draws a
   1.26 um square pad for every unit with one Vmim, so with 1.305 um units the pads stood 0.26 um
   past the strip's end and the lower dummy's TopMetal1 came 1.38 um from the strip (TM1.a, TM1.b).
   Half of 1.305 um also put the MIM, Vmim, Metal5, TopMetal1 and Via4 shapes off the 5 nm grid.
   The file now takes every edge from the PCell's own pad and plate, and each unit starts on the
   grid. The kit's DRC passes with units of 1.2 to 1.6 um and the present groups and ballast, and
   with units of 1.65 to 1.9 um and the earlier groups of 3, 4 and 2 units with 16 ballast units,
   because the present file no longer fits the column above 1.6 um.

   With both fixes ``make nbl_load`` gives 29.62 fF, against 29.76 fF on the layout with the
   errors, and every column_write figure at ss and ff (1.32 V and code 2, 1.0 V and code 3) moved
   by less than 0.04 % of VDD.

Slow QEN across the drawn columns
   On the extracted column, read access at ss and 0.8 V was 14.5 ns. QEN carries about 120 fF
   across 16 drawn columns, and driven by the NOR2 alone it rose over 5 ns, so the Q latches opened
   only near its top, 1 to 2 ns after the sense inverter had tripped. QEN now has an inv_x4 and an
   inv_x16 behind the NOR2, and read access is 11.8 ns (read_access at ss, extracted).

Write energy of the drawn column
   On the extracted column a word write at tt, 0.8 V and code 3 took 2.03 pJ, 1.08 pJ at code 0,
   against the specification's 1.5 pJ. The kick cost 0.95 pJ against about 0.47 pJ for the plates
   themselves, because the kick lanes carry 9 to 19 fF of wiring per column and the NMOS-heavy
   plate drivers added about 0.2 pJ of gate and junction charge. Each attempt below is write_energy
   at tt, 0.8 V and code 3 on the extracted column.

   .. list-table::
      :header-rows: 1
      :widths: 70 15

      * - Change
        - energy_pj
      * - first extraction, 1.8 um units, 14 ballast units
        - 2.03
      * - kick ends with the write phase, so the plates rise with NBL floating
        - 1.98
      * - final plate stages half as wide
        - 1.887
      * - driver restacked, bitline tracks apart (second layout)
        - 1.71
      * - clamp returned after the plates have risen
        - 1.7085
      * - bitline tracks kept from the gate and supply tracks, 16 ballast units
        - 1.7186
      * - 1.9 um units, 17 ballast units (holds the floor, next note)
        - 1.7789
      * - high bitline held by PMOS selected by data
        - 1.7822
      * - upper MIM dummy off NBL, 1.83 um units
        - 1.7425
      * - read port and WBLB track apart, MIM not yet re-sized
        - 1.7247
      * - kick timed by the new replica, wordline after the plates (next notes)
        - 1.6535
      * - final plate stages half as wide (not kept, see "Lighter plate drivers at ff")
        - 1.6257
      * - 1.43 um units in groups of 4, 5 and 3, 20 ballast units
        - 1.5526
      * - select stages fast only toward the kick, first cut
        - 1.5568
      * - select stages with return devices sized against the drivers' crowbar
        - 1.5483
      * - kick stack halved
        - 1.5404
      * - non-MIM load cut to 29.9 fF, 1.34 um units
        - 1.4366
      * - clamp 0.6 um, 1.31 um units, 19 ballast units
        - 1.4054
      * - 1.305 um units (present design)
        - 1.4017

   The row is met. Code 0 takes 0.955 pJ with the new control (``signoff sim
   signoff/oraassistram.toml write_energy --corner tt --at vdd=0.8 --at assist=0 --samples 0``
   at commit dca6036), so the kick's share fell from about 0.70 to about 0.45 pJ. The plan's
   1.33 pJ was not reached. The rest of the kick's charge is set by the degree windows, as the
   notes below show.

Write energy budget
   The word write's energy by block at tt and 0.8 V, from the model bench's tables
   (``python3 -m oraassistram.budget TABLES``). The slice behind the tables puts the other 15
   columns on each plate line as grounded capacitors, so its plate figure is the full charge of the
   plates, which the notes above show the real write draws as well. Each table is one state of the
   design.

   Before (``make model_tables`` at commit 5ddd67f, the tables committed then): the 1.83 um units with 17 ballast units, the keepers and the late kick.

   .. list-table::
      :header-rows: 1
      :widths: 28 18 18 18 18

      * - Block (pJ)
        - code 0
        - code 1
        - code 2
        - code 3
      * - columns
        - 0.6045
        - 0.5933
        - 0.5792
        - 0.5710
      * - plates
        - 0.0004
        - 0.2513
        - 0.5635
        - 0.7382
      * - control
        - 0.2500
        - 0.2519
        - 0.2540
        - 0.2560
      * - decoder
        - 0.0350
        - 0.0350
        - 0.0351
        - 0.0351
      * - latches
        - 0.0742
        - 0.0743
        - 0.0744
        - 0.0744
      * - power
        - 0.0064
        - 0.0064
        - 0.0064
        - 0.0064
      * - total
        - 0.9705
        - 1.2123
        - 1.5126
        - 1.6811

   New control (the replica that drains through a minimum pull-down, the wordline after the replica plate line, the data-selected holds), ``signoff sim signoff/oraassistram.toml model --corner tt --at vdd=0.8 --at assist=3`` at commit dca6036. The model's transistor run on the write_energy schedule took 1.6535 pJ.

   .. list-table::
      :header-rows: 1
      :widths: 28 18 18 18 18

      * - Block (pJ)
        - code 0
        - code 1
        - code 2
        - code 3
      * - columns
        - 0.5033
        - 0.4933
        - 0.4831
        - 0.4775
      * - plates
        - 0.0006
        - 0.2515
        - 0.5625
        - 0.7369
      * - control
        - 0.3014
        - 0.3034
        - 0.3055
        - 0.3076
      * - decoder
        - 0.0350
        - 0.0349
        - 0.0350
        - 0.0350
      * - latches
        - 0.0742
        - 0.0743
        - 0.0743
        - 0.0743
      * - power
        - 0.0064
        - 0.0064
        - 0.0064
        - 0.0065
      * - total
        - 0.9210
        - 1.1639
        - 1.4669
        - 1.6377

   1.43 um units in groups of 4, 5 and 3 with 20 ballast units, the select stages and the halved kick stack, the same command at commit e1906c3 (1.5404 pJ on the transistors).

   .. list-table::
      :header-rows: 1
      :widths: 28 18 18 18 18

      * - Block (pJ)
        - code 0
        - code 1
        - code 2
        - code 3
      * - columns
        - 0.5013
        - 0.4944
        - 0.4902
        - 0.4884
      * - plates
        - 0.0006
        - 0.2053
        - 0.4554
        - 0.6158
      * - control
        - 0.2907
        - 0.2917
        - 0.2927
        - 0.2937
      * - decoder
        - 0.0350
        - 0.0349
        - 0.0349
        - 0.0349
      * - latches
        - 0.0742
        - 0.0741
        - 0.0743
        - 0.0742
      * - power
        - 0.0065
        - 0.0064
        - 0.0064
        - 0.0064
      * - total
        - 0.9082
        - 1.1068
        - 1.3540
        - 1.5134

   Present design: non-MIM load 29.6 fF, 0.6 um clamp, 1.305 um units and 19 ballast units, ``make model_tables`` (1.4017 pJ on the transistors).

   .. list-table::
      :header-rows: 1
      :widths: 28 18 18 18 18

      * - Block (pJ)
        - code 0
        - code 1
        - code 2
        - code 3
      * - columns
        - 0.4630
        - 0.4590
        - 0.4553
        - 0.4541
      * - plates
        - 0.0006
        - 0.1829
        - 0.4048
        - 0.5479
      * - control
        - 0.2902
        - 0.2911
        - 0.2921
        - 0.2932
      * - decoder
        - 0.0350
        - 0.0349
        - 0.0349
        - 0.0349
      * - latches
        - 0.0742
        - 0.0743
        - 0.0743
        - 0.0744
      * - power
        - 0.0064
        - 0.0064
        - 0.0064
        - 0.0064
      * - total
        - 0.8695
        - 1.0487
        - 1.2679
        - 1.4108

   With the row decoder drawn, the write_energy bench of the whole run of commit ef9e65f reads
   1.4401 pJ. That run's model bench still built its whole macro with the schematic decoder and read
   1.4044 pJ, because the decoder was missing from its cell list. With it listed, ``signoff sim
   signoff/oraassistram.toml model --corner tt --at vdd=0.8 --at assist=3`` reads 1.4401 pJ on the
   transistors and 1.4699 pJ from the model (2.07 %). Its slices include the drawn decoder as
   well, so their tables move: the control's write energy at code 2 from 0.2922 to 0.3199 pJ, the
   read control from 0.2029 to 0.2337 pJ and the read wordline delay from 0.69 to 1.10 ns.
   model/tables_tt_0v8.txt holds the tables of that run.

   From the first state to the last, the columns fell by 0.12 pJ (no sag of the high bitline, a
   lighter WBLB), the plates by 0.19 pJ and the control rose by 0.04 pJ (the replica and the
   replica plate line). The plan's 1.33 pJ at code 3 was not reached. The plates are set by the
   degree windows, as "MIM re-centred on the lighter node" shows, and the control's own share
   (0.29 pJ, of which 0.10 pJ is spent in every cycle on the clock, latch and precharge lines) is
   the next place to look.

Write energy across rows
   The write_energy bench wrote word 6 in every cycle, so no address latch, predecoded line or row
   select switched between writes, and the assist select, header and power control were simulated
   from their schematics. With writes that alternate between words 3 and 4 (three address bits
   apart) and the three leaves extracted, the largest write at tt and 0.8 V took 1.0959, 1.2922,
   1.5239 and 1.6666 pJ at codes 0 to 3 (``signoff sim signoff/oraassistram.toml write_energy
   --corner tt``). The table splits the code 3 write whose window holds an address and a data
   change by block, before and after the three attempts below.

   .. list-table::
      :header-rows: 1
      :widths: 40 30 30

      * - Block at code 3 (pJ)
        - before (transistors)
        - after (model tables)
      * - assist select and plates
        - 0.576
        - 0.625
      * - columns
        - 0.466
        - 0.425
      * - control
        - 0.344
        - 0.324
      * - decoder, write without a pin change
        - 0.036
        - 0.041
      * - address change (latches and predecoded lines)
        - 0.141
        - 0.087
      * - data latches and power control
        - 0.103
        - 0.102

   Before: a scratch copy of the write_energy run at tt, 0.8 V, code 3 of commit b84f916 with a
   supply sense on every top-level block (transistors, column and periphery leaves extracted). After:
   ``python3 -m oraassistram.budget model/tables_tt_0v8.txt`` on the tables of ``make model_tables``
   at commit b254f57 (model, from one-column slices with every block on its own sense), which sums
   to the model's 1.6044 pJ against 1.5722 pJ on the transistors. The slices count the plates and
   the columns differently from the whole macro, so compare the two columns block by block only
   roughly. An address change cost 0.108 pJ in the decoder before, most of it the wire of the two
   predecoded lines that rise.

   Three attempts were recorded against the 1.5 pJ row at code 3, each on the write_energy bench
   at tt and 0.8 V with the leaves extracted.

   #. Kick ended by the delayed clock, after every wordline is off: 1.95 pJ. WEN's narrow stack
      fell slowly, the precharge started while the pull-downs still joined the bitline to NBL, and
      the clamp drained what the precharge put in. Not kept.
   #. Write enable held until the replica plate is about two thirds up, with the precharge and the
      input latches waiting for WEN, so the plates lift NBL and the low bitline together (to about
      +0.21 V at tt) and the precharge starts from there: 1.6666 to 1.6473 pJ. The replica plate
      returns in about 0.5 ns and the real plates in about 2.5 ns at tt, so WEN falls with the
      plates about a third up, and a slower replica return would lift the bitline further. A first cut at
      inv_x4's pull-up lost 0.21 ns of kick lead at ss, 0.8 V, code 3 (7.43 ns against 7.5),
      because WEN rose slower. WEN's pull-up is now a third over inv_x4 (7.75 ns, column_write at
      ss). Kept.
   #. Predecoded lines spaced apart in the drawn decoder ("Wire on the predecoded lines"): the
      decoder's share of a write with an address change fell from 0.144 to 0.088 pJ. Kept.

   With all three and the plate holds of "Plate lines left out pulled down by every NBL", the
   largest write reads 1.0264, 1.2125, 1.4288 and 1.5730 pJ at codes 0 to 3 (``signoff sim
   signoff/oraassistram.toml write_energy --corner tt`` at commit 04b4efb), and 1.5722 pJ at code 3
   with the predecoded tracks started at their own NAND2s (``make model_tables`` at commit
   b254f57). Codes 0 to 2 meet the row, and code 3 misses it by 72 fJ. The rest of a code 3 write is the plates (about
   0.58 pJ, set by the degree windows), the columns' bitline and driver charge (about 0.45 pJ) and
   the control's lines to 16 columns (about 0.32 pJ). None of them gives 73 fJ without redrawing
   the column.

Idle floor bench with ideal plate drivers
   write_margin drives its plate lines from sources through 1 kOhm, so its idle floor rows leave
   out the pull of the other columns' NBL on a plate line that the code leaves out, which made the
   floor fault of "Plate lines left out pulled down by every NBL". column_write's masked writes
   include it, and the locked floor rows are taken there. The idle floor rows stay on write_margin
   until its plate lines come from the assist select (signoff/pending).

Plates recharged in full
   Splitting the supply of the write_energy deck by block (at tt, 0.8 V and code 3, commit
   dca6036) put 0.737 pJ in the assist select, 0.289 pJ in the control, 0.449 pJ in the columns,
   0.070 pJ in the latches and 0.029 pJ in the decoder for the costliest word. Of the 922 fC that
   the assist select drew in one write, 83 fC went into the select stages as the kick fell and the
   rest recharged the plates, 162 fC of it after the clamp had pulled NBL back from +0.24 V. The
   plates rise with NBL floating, but by then the flipped cell's pull-down has already brought NBL
   back to VSS through its pass gate and the bitline (in about 3 ns at tt), so the plates draw
   their whole charge, about the MIM times VDD, and not the three quarters expected. Only the units
   and their plate wiring are left to cut, so the MIM was re-centred on the lightest node that the
   windows allow.

Select stages that wasted their saving
   The select NAND2s and buffers of the plate drivers took 88 fJ of a write. They were redrawn with
   only the edges toward the kick strong (NAND stack, buffer PMOS) and 0.3 um return devices, to
   take gate load off KICK. Write energy rose from 1.5526 to 1.5568 pJ: the weak buffer NMOS let
   each select fall slowly at the end of the write, and the large plate drivers conducted from
   VDDP to VSS while their gates passed mid-rail. The return devices are now 0.6 um in the NAND2s
   and 0.9 to 1.5 um in the buffers, and the energy is 1.5483 pJ. The kick stack in the control,
   which now drives three NAND2 stacks, is half as wide (1.5404 pJ).

Clamp leaking into the negative NBL
   With 1.43 um units and 20 ballast units (about 140 fF on NBL), code 2 at 1.32 V reached only
   20.09 % at ff and the floor at ss was -0.2987 V, so no unit size left room at either end. The
   1.2 um clamp was the cause at both ends. With its gate at VSS and its source at the negative
   NBL it leaks into NBL at ff and 85 C while the plates fall, and at every corner it leaves more
   turn-off charge on NBL before the kick. Halving it (with 1.34 um units and 20 ballast units)
   raised the idle step at ff, 1.32 V and code 2 from 19.86 to 20.06 % and moved the floor at ss
   from -0.2973 to -0.2910 V (column_write, extracted). The replica's own clamp is already
   0.6 um. The low bitline at the kick is now within 9.5 mV of VSS at sf and 0.8 V, and within
   5.2 mV elsewhere (limit 20 mV).

MIM re-centred on the lighter node
   The spread of each code has two parts: the share of NBL that is not MIM (the cap corners move
   the MIM by 10 %), and leakage into the negative NBL at ff and 85 C, whose loss grows as the node
   gets lighter. A lighter node saves plate charge in proportion. Each step below is the idle step
   over tt, ss, ff, sf and fs (``signoff sim signoff/oraassistram.toml column_write --corner
   tt,ss,ff,sf,fs --at vdd=0.8,1.0,1.32 --at assist=1,2,3 --samples 0``, extracted).

   .. list-table::
      :header-rows: 1
      :widths: 34 22 22 22

      * - Units
        - code 2 at ff, 1.32 V
        - floor at ss, 1.32 V, code 2
        - code 3 at ff, 1.0 V
      * - 1.83 um, 3/4/2, 17 ballast, 1.2 um clamp
        - 20.52 %
        - -0.2996 V
        - 26.38 %
      * - 1.43 um, 4/5/3, 20 ballast
        - 20.09 %
        - -0.2987 V
        - 26.63 %
      * - 1.34 um, 4/5/3, 20 ballast, lighter node
        - 19.86 %
        - -0.2973 V
        - 26.28 %
      * - as above, 0.6 um clamp
        - 20.03 %
        - -0.2910 V
        - 26.51 %
      * - 1.26 um, 18 ballast
        - 20.25 %
        - -0.2996 V
        - 26.77 %
      * - 1.31 um, 19 ballast
        - 20.23 %
        - -0.2962 V
        - 26.75 %
      * - 1.305 um, 19 ballast (present)
        - 20.22 %
        - -0.2960 V
        - 26.73 %

   Eighteen ballast units left too little room at both ends of code 2. With 1.31 um units the idle
   floor of the write_margin bench, whose clamp edge is faster, was -0.2991 V at ss, 1.32 V and
   code 2 and at ss, 1.0 V and code 3, so the unit was trimmed to 1.305 um.

Holds and off pull-down against the kick
   Taking both 0.6 um holds out of the extracted column raised the idle step at ff, 1.32 V and
   code 2 from 20.23 to 20.36 %, and at ss, 1.0 V and code 3 from 28.95 to 29.16 %, and moved the
   floor by 2.7 and 2.8 mV (1.31 um units). The change is no larger at ff and 85 C than at ss and
   -40 C, so it is the holds' drain and overlap capacitance on the bitline, which the MIM was
   centred with, and not the off hold's leakage. Taking the pull-down of the high bitline out
   deepened the written bitline at ff, 1.32 V and code 2 by 4.3 mV, which includes its source
   junction on NBL. Both are part of the node on which the degree windows are met.

Floor at 1.32 V after the clamp's charge
   With sixteen 1.8 um ballast units the idle step at code 2 was 22.0 to 22.3 % at ss and 1.32 V,
   and 20.5 to 20.8 % at ff. Before the kick, the clamp's turn-off charge had already taken NBL
   4 mV below VSS in the macro and 9 mV with the faster clamp edge of the write_margin bench. The
   bitline floor with the cell drawing no current was then -0.3016 V (write_margin) and -0.302 V
   (masked writes of column_write), both at ss, 1.32 V and code 2 on the extracted column. One more
   1.8 um ballast unit takes about 3 % off every code and puts code 2 at ff and code 3 at ff and
   0.8 V under their lower limits. The wiring, junctions and bitline on NBL, which the cap corners
   do not move, set that spread, so the units are now 1.9 um with seventeen ballast units, which
   makes that share smaller. Code 2 is 21.7 to 22.0 % at ss and 20.4 to 20.6 % at ff, and the
   floor is -0.2968 V (write_margin) and -0.2977 V (column_write) at ss and 1.32 V (extracted).

Slow wordline at high supply
   With the clamp off, NBL floats, and a cell that has not flipped feeds its pull-up current into
   it. At 1.32 V with a 0.2 V/ns ramp, NBL rose to +0.7 V and the write failed. The write rows now
   open only after the control's replica plate line has fallen, so the wordline rises after the
   kick with the decoder's own edge, as in the write margin bench. At ff, 1.32 V and code 2 the
   wordline crosses 50 % 0.21 ns after the first plate line, and the real write's step is 99.5 % of
   the idle step (depth_ratio_pct), so a cell that has not flipped yet does not charge NBL before the
   bitline's lowest point. The flipped cell then brings NBL back to VSS through its pull-down within
   about 3 ns. The write margin bench ramps the wordline after the kick in the same order, so its
   margin is the macro's; it is no longer an optimistic stand-in for a kick that lands late.

High bitline sag in a real write
   The high write bitline was held only by 0.3 um cross-coupled keepers, which turn on after the
   other bitline has fallen, so the flipping cell discharged it to 0.329 V at ss and 0.8 V and to
   0.739 V at ff and 1.32 V (high_sag_pct 58.8 % and 44.0 %). Each bitline now has a 0.6 um PMOS
   hold whose gate is the opposite side's select, so it holds the high bitline at VDDP from the
   moment WEN selects the data. The sag fell to 20.7 % at ss (0.8 V, code 3) and 20.1 % at ff
   (1.32 V, code 2), and what is left comes before WEN rises. The wordline rises 1.1 ns (ff) to
   12.8 ns (ss) ahead of the low bitline while the precharge is already off, and no hold can act
   in that gap. Once WEN rises, the hold restores the bitline within about 0.5 ns. Write energy is
   unchanged (1.7822 pJ against 1.7792 pJ), because the charge lost in the gap is now returned by
   the hold instead of the precharge. Both figures are from
   ``signoff sim signoff/oraassistram.toml column_write --corner ss --at vdd=0.8 --at assist=3
   --samples 0`` and the same at ff with ``vdd=1.32`` and ``assist=2``, and from write_energy at
   tt, 0.8 V and code 3, all on the extracted column.

Idle step cut short by a late kick
   With the new holds, degree_min_pct at ss, 0.8 V and code 3 fell from 26.05 % to 25.30 %,
   although the extracted WBLB load fell by 0.4 fF. The kick lands 0.37 ns before CLK falls, and
   the idle step is read only up to CLK falling, while the bitline takes about 1 ns to reach its
   lowest point. The full step on WBLB is 27.9 % before and 28.0 % after. The degree rows will
   read the full step only once the kick leads CLK falling by a few nanoseconds, so the MIM must
   not be re-centred on the cut-short step.

Non-MIM load on NBL
   The ballast is sized in proportion to the load on NBL that the cap corners do not move, and
   every femtofarad of it costs about 1 fJ of plate recharge per column. ``make nbl_load`` sums
   it from the extracted column: the wiring of nbl, the wiring of the heavier write bitline (its
   coupling to nbl left out), and the zero-bias source and drain junctions on both, from the kit's
   unit values. Extracting the MIM units as separate nets showed about 0.2 fF of wiring per unit
   (edge to its own plate and to VSS) and 2.8 fF on the upper dummy alone, which lay over the read
   end's lanes. The upper dummy's plates are now both tied to the ballast plate, and the nbl track
   of the driver no longer lies beside gate_wbl.

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15

      * - Part (fF)
        - before
        - after
      * - nbl wiring
        - 17.63
        - 14.70
      * - nbl to VSS
        - 9.91
        - 8.83
      * - junctions on nbl
        - 1.70
        - 1.70
      * - wblb wiring (3.56 of it to rbl)
        - 16.95
        - 16.97
      * - junctions on wblb
        - 3.09
        - 3.09
      * - non-MIM load
        - 39.37
        - 36.46

   The lighter node raised every code by about 1.5 % of its value, so the idle floor at ss, 1.32 V
   and code 2 reached -0.3019 V (write_margin, extracted), until the MIM was scaled down with it
   (next note). The 30 fF goal is not met yet. The rest lies in the bitline's coupling to rbl
   and VSS in the array and in the per-unit edge wiring of the MIM file.

MIM scaled with the non-MIM load
   The units are now 1.83 um (about 5.3 fF), which scales the MIM by about the same 0.93 as the
   non-MIM load, so its share of the node and the corner spread stay as they were. The smaller
   file also takes 0.26 fF off the nbl wiring (36.20 fF non-MIM load). Over tt, ss, ff, sf and fs
   the idle step is 9.11 to 9.69 % at code 1, 20.29 to 22.09 % at code 2 and 26.07 to 28.33 %
   at code 3 (``signoff sim signoff/oraassistram.toml column_write --corner tt,ss,ff,sf,fs
   --at vdd=0.8,1.0,1.32 --at assist=1,2,3 --samples 0 -j 3``, code 3 read at 0.8 and 1.0 V only).
   The idle floor is -0.2989 V at ss, 1.32 V and code 2, and -0.2887 V at ss, 1.0 V and code 3
   (write_margin at the five corners, extracted). Code 3 at ss and 0.8 V (26.07 %) is read on the
   step cut short by the late kick, so the degree windows leave no room for a finer re-centring
   until the kick leads CLK falling. Write energy at tt, 0.8 V and code 3 fell from 1.7822 pJ to
   1.7425 pJ (write_energy, extracted).

WBLB beside the read port
   In the array, WBLB was the heavier write bitline (20.06 fF against 15.05 fF on WBL with
   junctions), and ``make nbl_load`` counts the heavier one, because either can be written. Most
   of the difference was its coupling to RBL (3.56 fF), half of it between the WBLB contact pad
   and the RBL contact pad 0.25 um away, and to the storage node qb that its contact stub crosses.
   The read port now stands 0.2 um further right (as far as its VSS strap allows) and the WBLB
   track moved from 2.1 to 2.4 um, further from the VSS stack and the write wordline's pad. RBL
   then ended 0.11 um from the write driver's VSS pin at the array's edge (M2.b), so that pin
   moved to 3.2 um, and the read end's own VSS pin, which RBL now crosses, was dropped, since the
   top VSS rail reaches the read end through its stack. Moving the WBLB track further, to 2.5 or
   2.6 um, gained under 0.1 fF. At 1.8 um it ran into the VSS stack pad and took 13.9 fF
   to VSS. RBL fell from 20.5 to 19.1 fF with junctions.

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15

      * - Part (fF)
        - before
        - after
      * - nbl wiring
        - 14.44
        - 14.44
      * - nbl to VSS
        - 8.65
        - 8.65
      * - junctions on nbl
        - 1.70
        - 1.70
      * - wblb wiring
        - 16.97
        - 14.99
      * - wblb to rbl
        - 3.56
        - 2.76
      * - wblb to VSS
        - 3.40
        - 3.33
      * - junctions on wblb
        - 3.09
        - 3.09
      * - wbl with junctions
        - 15.05
        - 14.89
      * - non-MIM load
        - 36.20
        - 34.23

   The 30 fF goal is still not met. What is left on nbl lies in the MIM file. Extracting it apart
   from the driver (Magic on a copy of the layout with the MIM file's vias to the driver and to
   the ballast plate left out) put about 6.3 fF of its wiring on VSS and 2.9 fF on the ballast
   plate beyond the units themselves, against 0.7 fF to VSS on the driver's part of nbl. Taking
   the array's VSS lane away from under the file changed nothing, so that coupling does not come
   through the gaps between the plates.

   With the lighter WBLB, column_write at ss, 0.8 V and code 3 reads degree_min_pct 25.59 %
   against 26.06 % before, below the 26 % limit, while degree_pct rose from 26.63 to 26.76 %. The
   kick lands 0.30 to 0.32 ns before CLK falls, and the step is read at that edge while the
   bitline is still falling. The full idle step grew as the load fell: WBLB reaches -0.2288 V
   (28.6 %) against -0.2266 V (28.3 %) before, and WBL -0.2331 V against -0.2328 V. The high
   bitline sag rose from 20.6 to 22.2 %, because the lighter WBLB loses more voltage to the
   flipping cell before WEN rises. At ff, 1.32 V and code 2 the idle steps are 20.46 and 20.67 %
   (20.29 and 20.66 % before) and the sag 19.8 %. The idle floor at ss, 1.32 V and code 2 is
   -0.2992 V (-0.2989 V before). The MIM units have not been re-sized for the lighter node,
   because the kick timing is being reworked (Idle step cut short by a late kick). The figures
   come from ``signoff sim signoff/oraassistram.toml column_write --corner ss --at vdd=0.8 --at
   assist=3 --samples 0``, the same at ff with ``vdd=1.32`` and ``assist=2``, and write_margin
   at ss with ``vdd=1.32`` and ``assist=2``, all on the extracted column. Write energy at tt,
   0.8 V and code 3 fell from 1.7425 to 1.7247 pJ (``signoff sim signoff/oraassistram.toml
   write_energy --corner tt --at vdd=0.8 --at assist=3 --samples 0``, extracted), before any
   change to the MIM. ``signoff run signoff/column.toml`` passes DRC, LVS, the planted fault and
   its rows (write_margin 211.9 mV, idle floor -0.2889 V at 1.0 V and code 3, worst of tt, ss
   and ff).

Lower dummy on NBL
   The lower MIM dummy had its Metal5 plate tied to the strip, because that plate was where the
   driver's nbl stack landed. The 3.0 by 4.2 um plate lay over the driver's lanes, and with the
   strip over the dummy it carried about 1.3 fF of nbl wiring to the select, gate and supply lanes
   and to VSS. Both plates of the lower dummy now go to the driver's VSS lane, as the upper dummy's
   go to the ballast plate, and the nbl stack lands on a 0.62 um Metal5 pad with one TopVia1 at the
   start of the strip, 0.24 um from the first kick plate. The strip stops on the last ballast unit's
   own TopMetal1. The via pads of the three bitline contacts in the cell were 0.29 um squares,
   wider than the contact pads and the tracks. They are now 0.26 by 0.36 um on Metal1 and 0.2 by
   0.29 um on Metal2, which puts the WBLB pad 0.51 um from the RBL pad. Every unit count and size
   is unchanged, and LVS still drops both dummies as shorted devices.

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15 15

      * - Part (fF)
        - before
        - landing
        - via pads
      * - nbl wiring
        - 14.44
        - 13.10
        - 13.05
      * - nbl to VSS
        - 8.65
        - 8.28
        - 8.23
      * - nbl to the kick plates
        - 1.82
        - 1.90
        - 1.90
      * - junctions on nbl
        - 1.70
        - 1.70
        - 1.70
      * - wblb wiring
        - 14.99
        - 15.01
        - 14.78
      * - wblb to rbl
        - 2.76
        - 2.76
        - 2.66
      * - junctions on wblb
        - 3.09
        - 3.09
        - 3.09
      * - wbl with junctions
        - 14.89
        - 14.92
        - 14.77
      * - non-MIM load
        - 34.23
        - 32.91
        - 32.63

   RBL with junctions fell from 19.10 to 18.71 fF. In column_write at ss, 0.8 V and code 3,
   degree_pct rose from 28.47 to 28.72 %, degree_min_pct from 28.23 to 28.50 % and bitline_min_v
   went from -0.2305 to -0.2324 V. At ff, 1.32 V and code 2 they moved from 20.72 to 20.92 %,
   20.52 to 20.72 % and -0.2822 to -0.2848 V (``signoff sim signoff/oraassistram.toml
   column_write --corner ss --at vdd=0.8 --at assist=3 --samples 0``, the same at ff with
   ``vdd=1.32`` and ``assist=2``, extracted, MIM not re-sized). ``signoff run
   signoff/column.toml`` passes, with write_margin at 213.5 mV and the idle floor at -0.2913 V at
   1.0 V and code 3, worst of tt, ss and ff.

Write bitlines through lanes
   In the write driver, WBL and WBLB reached their holds through Metal3 tracks in the channel next
   to the array and Metal4 lanes down to the pull-down channel. The WBLB lane ran 0.3 um beside the
   gate_wblb lane for 3.9 um and under the KICKA plate, and carried 1.6 fF (Magic on a copy with
   WBLB cut into pieces). Each hold now shares diffusion and gate with the gate-driver pull-up of
   the same select, and the two gates of each strip meet on one contact under the middle pad, so the
   bitline passes over its hold's outer pad on Metal2 straight down to the pull-down row. WBLB jogs
   to its pull-down pad on a Metal3 track of the pull-down channel. The hold row's well tie is 0.52
   um wide, the least whose nBuLay meets NBL.a. At the read end WBL and WBLB end on their precharge
   drains straight below the array, and the WBLB precharge shares its VDDP pad with RBL's. The well
   tie there first stood at the column edge, where its nBuLay met the nBuLay that the deck grows
   inside the wide well over only 0.55 um, which broke NBL.a. It now starts where that grown nBuLay
   starts.

   With the holds out of the way, the WBLB track moved from 2.4 to 2.8 um, clear of the qb strap.
   RBL leaves its contact for a track 0.2 um further right, beside the read wordline's strap, which
   is now 0.2 um wide and 0.1 um further right. In the write driver WBLB jogs back to 2.4 um in the
   channel next to the array, because its hold must fit beside the well tie, and the driver takes
   VSS from the array's edge at 3.35 um, between WBLB and RBL. The nbl stack rises under the strip
   at 2.35 um, so the landing's Metal5 pad is a 0.62 um square instead of a 1.56 um bar over the
   driver's lanes. Each step below is ``make nbl_load``.

   .. list-table::
      :header-rows: 1
      :widths: 70 15

      * - Change
        - non-MIM load (fF)
      * - lower dummy on VSS, narrow bitline via pads (previous note)
        - 32.63
      * - bitlines straight through the write driver
        - 31.05
      * - bitlines straight at the read end
        - 30.75
      * - VDDP on the driver channel's lowest track, next to the holds
        - 30.62
      * - RBL track 0.2 um right of its contact
        - 30.44
      * - WBLB track at 2.8 um, with a jog to 2.4 um in the driver
        - 30.21
      * - nbl stack under the strip, landing pad 0.62 um
        - 29.95
      * - gate_wbl above VSS in the pull-down channel
        - 29.92

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15

      * - Part (fF)
        - before
        - after
      * - nbl wiring
        - 13.05
        - 12.80
      * - nbl to VSS
        - 8.23
        - 8.19
      * - nbl to the kick plates
        - 1.90
        - 1.72
      * - junctions on nbl
        - 1.70
        - 1.70
      * - wblb wiring
        - 14.78
        - 12.32
      * - wblb to rbl
        - 2.66
        - 3.10
      * - wblb to VSS
        - 3.29
        - 2.53
      * - junctions on wblb
        - 3.09
        - 3.09
      * - wbl with junctions
        - 14.77
        - 12.51
      * - non-MIM load
        - 32.63
        - 29.92

   The column is 89.96 um tall (1.64 um less) and its drawn box 461 um2. RBL with junctions rose
   from 18.71 to 20.18 fF, because the read wordline straps now stand 0.21 um beside it, and read
   access at ss, 0.8 V and code 3 is 9.131 ns against 9.132 ns on the layout before both notes
   (``signoff sim signoff/oraassistram.toml read_access --corner ss --at vdd=0.8 --at assist=3``,
   extracted). RBL is now 1.41 um from the next column's WBL instead of 1.61 um, which the
   extraction of one column does not see. By the extraction's sidewall rule that puts about 0.2 fF
   more on WBL in the macro, which stays 2.9 fF lighter than WBLB. In column_write at ss, 0.8 V and
   code 3, degree_pct is 28.92 %, degree_min_pct 28.70 % and bitline_min_v -0.2342 V. At ff, 1.32 V
   and code 2 they are 20.99 %, 20.83 % and -0.2860 V (``signoff sim signoff/oraassistram.toml
   column_write --corner ss --at vdd=0.8 --at assist=3 --samples 0``, the same at ff with
   ``vdd=1.32`` and ``assist=2``, extracted, MIM not re-sized). Against the layout before both notes
   every step rose by 1.3 to 1.7 % of its value. ``signoff run signoff/column.toml`` passes, with
   write_margin at 218.2 mV and the idle floor at -0.2932 V at 1.0 V and code 3, worst of tt, ss and
   ff. The lighter node takes the floor at ss, 1.32 V and code 2 past the specification's -0.30 V.
   write_margin reads bitline_min_v -0.3033 V there against -0.2992 V on the layout before both
   notes, and the masked writes of column_write -0.3036 V against -0.2996 V (``signoff sim
   signoff/oraassistram.toml write_margin --corner ss --at vdd=1.32 --at assist=2 --samples 0`` and
   the same for column_write, extracted). The rows bitline_floor and idle_floor_code2 miss there
   until the MIM units are scaled down with the node, as after the earlier cut (MIM scaled with the
   non-MIM load).

Moves that did not cut the non-MIM load
   The moves below were measured with ``make nbl_load`` on the layout of their time, and those that
   break a rule with Magic on an edited copy of the layout. Magic charges every TopMetal1 edge about
   37 aF per um to the substrate, and Metal5 beneath shields only about 5 % of it, so the strip's
   two 68 um edges cost about 5 fF to VSS whatever the strip's width, and only a shorter strip would
   cut it. The units of each group already stand at the least MIM space (MIM.b). The nbl junctions
   (1.70 fF) come from one outer and two inner pull-down pads, the clamp's share and the gate
   drivers' pull-downs, and no other order of the pull-down strip puts less diffusion on nbl without
   putting more on a bitline.

   .. list-table::
      :header-rows: 1
      :widths: 50 15 35

      * - Move
        - change (fF)
        - why not kept
      * - TopMetal1 strip 1.26 um wide, as the units' own pads
        - -0.47
        - TM1.a needs 1.64 um
      * - Metal5 plate margins 0.3 um
        - -1.2
        - MIM.c needs 0.6 um
      * - plates of neighbouring groups 0.24 um apart instead of 0.6 um
        - -0.18
        - adds 0.36 fF from KICKC to the ballast plate and between the kick plates, which the plate
          drivers would have to carry
      * - VSS stack pad 0.3 by 0.48 um instead of 0.52 by 0.29 um
        - +0.02
        -
      * - bitline contact pads 0.21 by 0.43 um on Metal1
        - +0.03
        - no gain over 0.26 by 0.36 um
      * - array's VDDP lane at 3.8 um, or none
        - -0.07 on WBLB
        - too small for the rerouting it needs
      * - array's VSS lane at 2.3 um
        - +0.09
        -
      * - WBLB lane 0.45 um from the gate_wblb lane in the old driver
        - -0.15
        - the straight bitlines removed both lanes
      * - other orders of the driver's channel tracks
        - -0.03 to +0.05
        -

Leakage from a negative source
   An off NMOS whose source sits at -0.28 V leaks about 1 uA per 0.15 um at ff and 85 C, about 1,900
   times its leakage at zero gate-source voltage. A longer channel makes it worse in sg13_lv, so the
   pass gates stay at minimum width.

Read sense first cut
   A 0.3 um read port with a 0.6/0.15 um sense inverter took 2.2 ns from RWL to the sense output at
   ss and -40 C, because the inverter switched only near RBL = 0.2 V. A 1.2 um sense PMOS was slower
   (2.7 ns) because it loaded RBL. A 0.4 um read port gave 1.7 ns.

VSS stack pad under the Metal2 area rule
   The Metal2 strap of VSS ran 0.3 um beside WBL along the array and gave WBL 10.7 fF to VSS. The
   strap was replaced by a via stack on every shared VSS rail up to the Metal4 VSS lane. Its square
   0.29 um Metal2 pad broke M2.d (0.144 um2 Metal2 area), so the pad is 0.52 um wide.

VDD lane at the cell edge
   The Metal2 strap of VDD was moved to a Metal4 lane as well. A first lane at x = 0.8 um ran over
   WBL and added 1 fF to it, so the lane sits at the cell edge (x = 4.5 um), over no bitline. Its
   0.52 um Metal2 landing at the array's lower edge broke M2.b (0.21 um) against the VSS pin of the
   write driver, so the ends land on the driver's and read end's own 0.2 um VDD stubs.

Write bitlines through three driver rows
   WBL and WBLB ran from the array past the pull-down and gate-driver rows to the keepers in the
   third row, on Metal4 lanes beside the select and nbl lanes. They carried 15.9 and 19.9 fF of
   wiring. The keepers and gate-driver pull-ups now stand in the first row below the array and the
   pull-downs, clamp and gate-driver pull-downs in the second, so both bitlines end one row into
   the driver. Their tracks sit apart from each other and from the gate and supply tracks, which
   gives 13.4 and 18.1 fF (extracted). The rest lies mostly in the array and the read end.

Single-level nbl stack under the Metal4 area rule
   The nbl track meets the lower MIM dummy through a via stack with no Metal4 lane. Its 0.2 by
   0.29 um Metal4 pad broke M4.d (0.144 um2 Metal4 area). A lane that lands on one track only is
   drawn 0.8 um tall.

nbl wiring to VSS
   With nbl kept in one channel of the driver under the lower dummy, its wiring to VSS fell only
   from 10.3 to 8.6 fF. Moving the driver's VSS lane and the read end's VSS lane away from the
   dummy plates changed it by less than 0.2 fF each, so most of what is left comes from the MIM
   file itself (the ballast plate's margin under the TopMetal1 strip and the MIM edges).

RBL lane beside VSS
   The RBL lane of the read end ran at x = 0.3 um beside the sense lane, which gave RBL 2 fF to
   sense. A first move to x = 3.8 um put it beside the VSS lane and raised RBL from 19.2 to 21.0
   fF. At the column edge (x = 4.3 um) its only neighbour is the QOUT lane, and RBL is 18.8 fF.

Slow output latch at ss
   Read access was 12.03 ns at ss and 0.8 V on the extracted column, and 4 to 5 ns of it passed
   between QEN and Q. The clocked input stage and the storage inverter were near minimum width,
   and heldb carried 10.6 fF of wiring, because its lane crossed all five channels of the read end
   between the held and qenb lanes, which move at the same moment. heldb was first pushed the wrong
   way (to 0.88 V in a 1-read) and then took about 2 ns to fall. The latch now stands in the two
   rows on either side of one channel, so held, heldb and qenb each stay within three channels,
   and heldb carries 4.3 fF with its lane at the column edge. The clocked input stage is 0.9 um
   (PMOS) and 0.6 um (NMOS), the enable pull-down 0.6 um and the storage and output pull-downs
   0.45 um. The output pull-up stays at 0.6 um, because the Q clamp must hold Q low against it.
   Read access is 9.28 ns at ss, 5.41 ns at tt and 3.49 ns at ff, with one change of Q per read
   (``signoff sim signoff/oraassistram.toml read_access --corner ss --at vdd=0.8 --at assist=3``,
   and likewise at tt and ff). Over the 8 fixed-seed mismatch samples of ``make read_mismatch`` it
   spans 8.90 to 9.96 ns, against 11.99 to 13.28 ns before.

Stubs on adjacent tracks
   In the first redraw of the read end, two stubs of different nets met at one position from the
   rows on both sides of a channel and landed on adjacent tracks. Their via pads were 0.12 um
   apart, which broke M2.b, and Magic extracted QOUT with VDDP and QEN with qenb as one net
   (``signoff run signoff/column.toml --only drc,lvs``). Wherever stubs of two nets meet in this
   way, the upper net now takes a track at least two above the lower one.

Periphery layout
----------------

Each periphery leaf is drawn by its own script in layout/ and judged alone by its own
configuration in signoff/ (``signoff run signoff/LEAF.toml``). Figures here are from the extracted
leaf on its own bench unless a macro bench is named.

Macro rows with the drawn decoder
   With the row decoder extracted into the macro benches, the whole run of commit ef9e65f moved two
   figures by more than 5 % against the runs before it with the schematic decoder. The highest
   wordline in power-down (wake_up_wordlines) rose from 0.048 to 0.064 V at ff, against a row of at
   most 0.1 V. The drawn strip adds wire on each driver's select and middle nets, and the way that
   reaches the wordline in power-down has not been traced yet. The slowest pattern read at sf rose
   from 5.81 to 6.18 ns, of which the drawn strip's wordline delay accounts for about 0.41 ns on
   its own bench at sf. Write energy moved from 1.4017 to 1.4401 pJ and read access at ss from 9.09
   to 9.05 ns.

Decoder rows with the devices of a kind in one band
   With the predecode channel between each select NOR3's PMOS and NMOS bands, the select net had 8
   fF of wire and the middle net of each wordline driver 6.5 fF, against about 1.5 fF of gate, and
   the longest wordline delay at ss was 2.57 ns against 1.13 ns on the schematic. Each inverter's
   NMOS and PMOS then shared one band, which cut those nets to 3.9 and 2.3 fF and the delay to 1.85
   ns, inside the 2 ns that the read budget gives the wordline (1.67 ns with the predecoded lines
   spaced apart).

Heavy predecoded lines
   The first drawn decoder's predecoded lines carried 60 to 80 fF of wire each against about 13 fF
   of gate, and settled 4.4 ns after the address at ss against 0.75 ns on the schematic ("Wire on
   the predecoded lines" gives the present 22 to 35 fF and 2.2 ns). Moving them beside the select
   stacks gained 0.2 ns. The address changes in the low phase, 7.5 ns or more ahead of CLK rising,
   which covers it together with the latch delay, but a stronger predecode NAND2 is the next step
   if the latch row is slower in the macro.

Drawn control against the write energy
   A first drawing of the control (four row pairs with the kick replica at the foot beside its
   MIMs) passed DRC and LVS, but on its own bench its kick lead at ss, 0.8 V and code 3 was 3.79 ns
   against the 7.5 ns row, with 7.58 ns on the schematic. The replica's select and gate MIMs stood
   for the write driver's extracted wire, and the drawn replica carries 5.5 and 5.7 fF of wire of
   its own, so they counted it twice. Taking each replica net's wire off its MIM gave 5.16 ns. The
   rest came from wire on the detector nodes and on the clock-to-WEN and kick paths, and widening
   those PMOS-limited edges (WEN on an inv_x16, the kick stack at 4.8 um) gave 7.59 ns on the bench
   and 7.88 ns in column_write, with every column_write row met at tt, ss, ff and sf. With that
   control and the drawn decoder both extracted into the macro, write_energy at tt, 0.8 V and code 3
   read 1.600 pJ against the 1.5 pJ row, where the drawn decoder alone reads 1.4379 pJ
   (``signoff sim signoff/oraassistram.toml write_energy --corner tt --at vdd=0.8 --at assist=3``).
   The wider gates and the control's 262 fF of wire cost the difference, so the control stays on
   its schematic until a drawing keeps the kick lead with the schematic's gate sizes. In the first
   floorplan the replica_low and replica_high lanes also ran side by side for about 25 um and
   coupled 2.5 fF across the sharpening inverter, which cost 2.4 ns of kick lead at ss.

Shared n-well across a channel
   Merging the n-wells of two PMOS rows that face each other across a channel made one well wide
   enough for the kit's deck to grow nBuLay inside it, and the step at the well tie broke NBL.a.
   Each row now has its own well, and well ties stand 1.3 um or more inside a wide well.

Slow latch row
   The first latch row took 7.87 ns from LATCH falling to an output at ss against 2.67 ns on the
   schematic, because LATCH ran on two full-length tracks (163 fF) and the latches' inner nodes XB
   and GB crossed all five channels behind 0.3 um devices. The clocked stages now stand in the two
   middle rows with every gate facing one channel, which cut LATCH to 62 fF and the inner nodes to
   4 to 5 fF, and the clock-to-output to 5.38 ns at ss.

Bent delay resistor
   With one bend the rppd PCell's l is the length of each leg, and Magic reports 2 l + 1.18 um, so
   l = 50 um gave 101.18 um and failed LVS. The kit's model takes 2 l + 0.73 um, so l = 49.635 um
   simulates the schematic's 100 um and LVS reads 100.45 um.

READY delay on the drawn power control
   Once the clock buffer drove its own net (see "Clock buffer on its own input"), READY at ss came
   36.6 ns after PD fell, a whole clock period late: the 0.6/0.3 um second stage took 2.8 ns to pull
   25 fF of wire, 12 fF of it coupled to clock_b on the next track, so the PD latch opened late.
   The clock buffer and both latch inputs are now 1.2/0.6 um, and the clock track lies away from
   clock_b. The receiver was the other half: its 0.6 um PMOS took 6.5 ns at ss. A 2.5 um PMOS alone
   brought ff under the 5 ns that VDDP needs, and a 1 um receiver NMOS, which conducts at ff and is
   off near the ss trip point, brought ff back to 6.0 ns. READY now follows PD release by 12.24 ns
   at ss, 5.87 ns at tt and 5.97 ns at ff, inside 5 to 13 ns, and VDDP reaches 95 % at 4.78 ns at ss.
   The power control's lanes stand 1 um apart, because lanes at 0.5 um ran its whole height side by
   side and coupled pdn to the delay node by 2.5 fF.

Plate lines left out pulled down by every NBL
   In the whole macro at ss, 1.32 V, -40 C and code 2 (``signoff sim signoff/oraassistram.toml
   write_energy --corner ss --at vdd=1.32 --at assist=2``, column and periphery extracted, AAAA and
   5555 written to words 3 and 4, every cell flipping, with the bitlines, NBL, plate lines and
   wordlines saved in a copy of its run.sp), the written bitline reached -0.3051 V and stayed below
   the -0.30 V floor for about 0.16 ns in each write, while column_write at the same corner read
   -0.2965 V. At code 2 KICKC is not selected and only its 1.3 um return PMOS held it. When KICKA
   and KICKB fall, the NBL node of every column falls and pulls KICKC down through its three units
   in each column, from 1.32 to 1.105 V, and the dip adds to the kick (at code 1 KICKB and KICKC dip
   alike). column_write stood for the other 15 columns with grounded capacitors on the plate lines,
   whose far side does not move, so it never saw the dip. It now gives each plate line the other
   columns' units of its group on a node that a behavioural source holds at its own NBL (exact
   while the columns are written alike) and their extracted plate lanes. With the old assist select
   it then read -0.3047 V against the macro's -0.3051 V, KICKC's low point 1.116 against 1.105 V,
   and the idle step at code 2 22.75 and 22.50 % against the macro's steps of 22.81 and 22.55 % of
   VDD (``signoff sim signoff/oraassistram.toml column_write --corner ss --at vdd=1.32 --at
   assist=2``, extracted column and assist select). One run still costs about 41 CPU-seconds at that
   corner (ngspice under /usr/bin/time: 41.2 s before, 40.9 s after). The dips also move every plate
   line by about 1 % of VDD ahead of the kick, so the kick is now read from the last fall through 99
   % before a selected line's fall through 50 %.

   A hold PMOS on the static decode now keeps each line that the code leaves out near VDDP: 2 um on
   KICKB with ASSIST1 as gate and 6 um on KICKC with both as gate. Their gates never switch in a
   write. On column_write at ss, 1.32 V and code 2, with the hold added to the extracted assist
   select by hand, 2, 4, 5 and 6 um on KICKC gave -0.3001, -0.2975, -0.2965 and -0.2957 V. Drawn and
   extracted, 5 um gave -0.2965 V on the bench but -0.2972 V in the macro run above, hence 6 um.
   With the drawn 6 um holds, ``signoff sim signoff/oraassistram.toml column_write --corner
   tt,ss,ff,sf,fs --samples 0`` (extracted column and assist select) met every row of the bench.
   The floor is -0.2957 V at ss, 1.32 V and code 2 and -0.2916 V at ss, 1.0 V and code 3, and the
   idle step spans 9.72 to 10.59 % at code 1 (10.22 to 11.13 % with the new stand-in and no holds),
   20.28 to 22.06 % at code 2 and 26.79 to 29.36 % at code 3. The macro run above now reads -0.2964
   V, KICKC 1.199 V at its lowest, and never goes below -0.30 V. Write energy at tt and 0.8 V
   (``signoff sim signoff/oraassistram.toml write_energy --corner tt --at vdd=0.8 --at
   assist=2,3``, extracted) rose from 1.5239 to 1.5272 pJ at code 2 and from 1.6666 to 1.6737 pJ at
   code 3, from the holds' drains and 1.9 and 2.3 fF more wire on KICKB and KICKC. The leaf grew
   from 42.24 to 44.79 um wide (481 to 509 um2), and on its own bench (``signoff run
   signoff/assist_select.toml``) plate_fall went from 0.428 to 0.436 ns and group_skew from 0.094 to
   0.089 ns at ss. leakage_per_bit at ff and 1.32 V (standby bench) stayed at 2.710 nA.

Wire on the predecoded lines
   With write_energy alternating between words 3 and 4, the drawn decoder took 0.144 pJ in a write
   that changes the address against 0.036 pJ in one that does not, and the control's WEN_B pull-up
   took 54 fJ a write. The predecoded lines ran on adjacent Metal3 tracks over the whole strip, and
   each row reached its two lines on Metal4 lanes from the write NOR3's NMOS channel across to the
   read NOR3's, beside the read wordline and each other. Each lower line carried 79.5 fF of wire
   and each upper line 62.4 fF, against about 13 fF of NOR3 gates.

   Each select NOR3 now turns the gates of its NMOS and its PMOS band to one channel, so a row's
   lanes cross only the predecoded channel and the two PMOS bands, and WEN_B and REN_B need one
   track each. An empty track stands between any two predecoded lines, each line runs only from
   its own NAND2 to its last row, two rows that share an edge share the upper line's lane on it,
   and the read wordline steps away from the lower line's lane. The strip grew from 33.62 to 37.72
   um wide (37.72 by 61.43 um, 2,317 um2).

   .. list-table::
      :header-rows: 1
      :widths: 50 15 15

      * - Figure
        - Before
        - After
      * - wire on each lower line (fF)
        - 79.5
        - 32.6 to 34.9
      * - wire on each upper line (fF)
        - 62.4
        - 22.2 to 25.3
      * - wire on WEN_B, REN_B (fF)
        - 47.1, 53.4
        - 25.6, 25.5
      * - decoder in the write with an address change, without (pJ)
        - 0.1438, 0.0355
        - 0.0883, 0.0352
      * - control in that write (pJ)
        - 0.3435
        - 0.3233
      * - write_energy energy_pj
        - 1.6666
        - 1.5864
      * - longest wordline delay at ss, shortest at ff (ns)
        - 1.853, 0.205
        - 1.672, 0.192
      * - predecoded lines settled after the address at ss (ns)
        - 4.37
        - 2.20
      * - read_access at ss, 0.8 V, code 3 (ns)
        - 9.074
        - 9.059

   The figures after the change are from commit f63bcc2 and those before from b84f916. The wire is
   the sum of the C lines on each net in the extraction (``signoff extract signoff/row_decoder.toml
   row_decoder``), and the delays are from ``signoff run signoff/row_decoder.toml`` on the
   extracted strip. The energies come from ``signoff sim signoff/oraassistram.toml write_energy
   --corner tt --at vdd=0.8 --at assist=3``, and the decoder's and the control's shares from the
   same run repeated with a supply source for each top-level block. That run has the decoder
   extracted, and signoff marks it schematic because the control and the latches are still
   simulated from their netlists. The part of the decoder's energy that the address change adds
   fell from 0.108 to 0.053 pJ. Most of the 2.8 fF that still couples WEN_B to each lower line
   lies inside the NOR3s, where the gates stand side by side.

   Smaller NOR3 devices on the predecoded inputs were tried and not kept. PMOS of 0.6 um in place
   of 0.9 um raised the longest wordline delay at ss to 1.93 ns against the 2 ns row, and NMOS of
   0.15 um lengthened the pull-down strip until the READY clamp crossed into the mirrored row.

Integration
-----------

Operating point of the whole macro
   The operating point of the 3,300-transistor macro needed dynamic gmin stepping and took about
   three CPU-minutes. The macro benches now start the transient from initial conditions (uic), with
   the array preloaded and the ready delay node set as just after a power-up, so the periphery
   comes up through its own wake-up sequence.

Timestep too small on the pin nodes
   With trapezoidal integration, and with gear at the default tolerances, the macro benches stopped
   with a timestep too small, reported at the CLK pin node. Gear with reltol=1e-4 ran at tt but still
   stopped at ss, 8 to 21 ns into the run. Loosening vntol to 1e-5 and abstol to 1e-11 runs every
   corner. A 13 fF wire load on the CLK pin and 4 fF on every other pin stand for the pin routing.

A row flipped by a loose-tolerance step
   With vntol=1e-5 and the step allowed to grow to 1 ns, one Newton solve right after a wake-up at
   tt and 1.2 V flipped every stored 1 of row 11 while its wordline stayed at 0 V. Both bitlines
   were precharged and quiet at that moment, so the flip was numerical. The macro benches now cap
   the step at 0.3 ns, which removed it.

Bench windows that caught intended wordlines
   The first wake_up bench took its quiet windows from the CLK falling edge of the last access and
   from the PD edge itself, so the falling tail of an intended wordline (1.3 to 2.5 ns after CLK
   falls) read as a wordline raised in power-down, 0.83 V at tt and 0.44 V at ss. Each window now
   starts 5 ns after that CLK falling edge, and the highest wordline in power-down is 0.030 V.

Corners and mismatch
--------------------

Corner crossings
   ``make crossings`` runs the shortest bench of each block once at the crossings of
   benches/crossings.toml, on the extracted column (1.9 um units, seventeen ballast units) with the
   configuration's tight solver settings. Every figure met its row. The 30 % code runs at 1.0 V and
   below, the 20 % code at 1.32 V.

   .. list-table::
      :header-rows: 1
      :widths: 16 8 9 8 10 12 10 10 9 9

      * - Crossing
        - Code
        - Degree (%)
        - Floor (V)
        - Idle floor (V)
        - Disturb (mV)
        - Margin (mV)
        - Access (ns)
        - Wake (ns)
        - Standby (nA)
      * - ss, 0.8 V, -40 C, wcs
        - 3
        - 26.6 to 27.2
        - -0.197
        - -0.221
        - 6.2
        - 210.7
        - 11.903
        - 25.4
        - 2.6
      * - ss, 1.0 V, -40 C, wcs
        - 3
        - 27.9 to 28.2
        - -0.252
        - -0.287
        - 10.9
        - 380.1
        - 4.794
        - 19.9
        - 3.2
      * - ff, 0.8 V, 85 C, bcs
        - 3
        - 26.5 to 26.9
        - -0.193
        - -0.220
        - 10.1
        - 373.5
        - 4.137
        - 19.0
        - 554.7
      * - ff, 1.32 V, -40 C, bcs
        - 2
        - 20.9 to 21.2
        - -0.256
        - -0.287
        - 19.2
        - 359.6
        - 1.413
        - 16.4
        - 20.3
      * - sf, 1.0 V, -40 C, wcs
        - 3
        - 28.0 to 28.3
        - -0.253
        - -0.287
        - 10.9
        - 376.0
        - 3.502
        - 18.4
        - 4.4
      * - ff, 1.32 V, 85 C, wcs
        - 2
        - 21.1 to 21.3
        - -0.264
        - -0.285
        - 21.5
        - 539.2
        - 1.857
        - 16.8
        - 677.2
      * - ss, 0.8 V, -40 C, bcs
        - 3
        - 26.9 to 27.2
        - -0.188
        - -0.215
        - 6.1
        - 201.6
        - 11.276
        - 24.8
        - 2.6

   Degree, floor and disturb come from column_write (idle step and real writes), the idle floor and
   margin from write_margin, access from read_access, wake from wake_up (code 2) and standby from
   standby (code 0). No cell flipped, no read bit was wrong, no bit was lost in power-down and Q
   changed at most once per read at every crossing. Standby at fast and hot (555 and 677 nA) has no
   limit there, since the specification sets standby current at typical only. These crossings were
   run before the read end was redrawn (Slow output latch at ss), so their access, wake and standby
   figures belong to the earlier latch and have not been run again.

Floor at wcs MIM and -40 C
   The floor rows of ``make crossings`` were run again on the present column (1.305 um units,
   groups of 4, 5 and 3, nineteen ballast units, 0.6 um clamp) at the two crossings where the MIM
   is heaviest against the bitline and NBL wiring and no leakage drains the kick: ss, -40 C, wcs
   MIM at 1.0 V with code 3 and at 1.32 V with code 2 (``signoff sim benches/crossings.toml
   column_write write_margin --corner ss_1v0,ss_1v32 --samples 0``, extracted). The extraction has
   no corner of its own, so the bitline and NBL wiring are as drawn in every run.

   .. list-table::
      :header-rows: 1
      :widths: 30 20 25 25

      * - Crossing
        - Code
        - Floor, real write (V)
        - Floor, wordline low (V)
      * - ss, 1.0 V, -40 C, wcs
        - 3
        - -0.2944
        - -0.2988
      * - ss, 1.32 V, -40 C, wcs
        - 2
        - -0.2960
        - -0.2988

   Both stay above the -0.30 V floor, by 1.2 mV with the wordline low, where the write_margin
   bench's faster clamp edge leaves NBL a few millivolts below VSS before the kick.

Read access under mismatch
   ``make read_mismatch`` runs read_access at ss, 0.8 V and code 3 over 8 fixed-seed samples. On the
   extracted column with 1.9 um units, access_ns spans 11.995 to 13.275 ns (sigma 0.42 ns) against
   11.903 ns for the nominal run, with no wrong bit and at most one Q change per read. Seven of the
   eight samples are above 12 ns, so the nominal read at ss meets the limit with less margin than the
   mismatch takes. Most of the time lay between QEN and Q (4 to 5 ns of the 11.9 ns). After the
   redraw of the latch (Slow output latch at ss) the same target gives 8.90 to 9.96 ns.

Standby settling
   In the standby bench at tt and 1.2 V the supply current still falls across its 1.5 to 2.0 us
   averaging window, by 7.8 % between its halves at -40 C, 4.1 % at 27 C and 0.5 % at 85 C, so
   current_na reads slightly high, most when cold (make datasheet, standby plot).

Behavioural model
-----------------

Tables from a one-column slice
   The model's tables come from a slice of the macro with one extracted column and the whole
   periphery, each block (control, assist select, decoder, power control, one data latch, one
   static latch, the column) on its own zero-volt supply sense. The other 15 columns are lumped on
   each global line and wordline, as in the column benches. A block's energy in a cycle is VDD times
   the charge through its senses, so the blocks add up to the supply energy. The slice runs at each
   assist code, because the plates' recharge through the assist select depends on how far NBL
   moves. At tt, 0.8 V and code 3 the model gives 1.719 pJ for a word write against 1.779 pJ on the
   transistor macro with the extracted column, an error of 3.39 %
   (``signoff sim signoff/oraassistram.toml model --corner tt --at vdd=0.8 --at assist=3`` on
   commit 5ddd67f). The plate recharge is 0.251, 0.563 and 0.738 pJ at codes 1, 2 and 3, which
   matches the 0.735 pJ between code 0 and code 3 on the macro.

Read access of the slice
   The model's read access at tt and 0.8 V is 4.83 ns (0.49 ns control, 0.70 ns wordline, 3.65 ns
   from RWL to Q), against 5.41 ns for the slowest bit of the read_access bench. QEN in the slice
   carries the lumped load of the other columns (38 fF) rather than the drawn lanes of 16 columns,
   so the Q latches open early. The figure is printed and judged by no row.

Planted fault on the model's tables
   The patch kick_group_c_select feeds group C's select from the any-code line, so codes 1 and 2
   kick group C too. The column_write bench at tt, 0.8 V and code 1 then delivers 15.66 % against
   the 12 % of degree_code1_high. On a patched copy the model bench moves the plate recharge from
   0.251 to 0.426 pJ at code 1 and from 0.563 to 0.738 pJ at code 2, while code 3, the model
   row's code, stays at 0.738 pJ (``signoff sim signoff/oraassistram.toml model --corner tt --at
   vdd=0.8 --at assist=3`` on the patched copy).

KLU in the slice
   The code 3 slice took 96 CPU-seconds with the configuration's settings and more than 170 with
   KLU and reltol=5e-4 on the same loaded machine, so the slices keep the configuration's settings.
   The whole model bench costs about 9 CPU-minutes (540 s), 3 of them in the transistor macro run.

Sequencer
---------

Reset in the testbench
   The first testbench run had the model count one violation at the first rising edge, because CE
   was unknown there. Reset was asserted by a declaration initialiser, which gives no edge, so the
   falling-edge registers were cleared only at the first falling edge. The testbench now asserts
   reset at 1 ns on an edge of its own.

Least wake-up count
   req_ready is registered at CLK rising, so the earliest access after release is sampled 1.5
   periods later, and WAKE_CYCLES of 0 behaves as 1. The default of 2 gives 25 ns at a 10 ns clock
   and 75 ns at 30 ns, against about 15 ns to READY at the worst corner. WAKE_CYCLES of 1 at 10 ns
   fails the testbench's 20 ns check.

Falling-edge registers on the PDK
   The PDK has no falling-edge flip-flop. Synthesis gives each of the 23 pin registers its own
   inverter after the clock tree's leaves.

KLayout DRC of the block
   The flow's klayout.sh stops when KLAYOUT_CMD is unset outside the flow's Makefile, so run.py
   calls klayout directly. The minimal deck's density rules then fail on the bare 140 um block
   (Activ, GatPoly, Metal1 to Metal5 and TopMetal). Metal fill clears only the TopMetal ones. These
   rules apply to the filled chip, so the block is checked with densityRules=false.

Fanout count in OpenSTA
   sta::max_fanout_violation_count stopped OpenROAD with signal 11 until report_check_types had run
   in the same session. flow/sta.tcl runs it first.

Hold margin after routing
   The flow asks for 0.1 ns of hold margin, and 0.097 ns remained after routing at the fast corner
   (the D[0] register through its own hold multiplexer). The row holds, but narrowly.

Simulation time
---------------

CI cost with the extracted periphery
   .ci/run on a clean clone of commit b254f57 with an empty HOME took 4,386 s of wall time and
   about 520 CPU-minutes on 8 cores (``time`` around ``make test``), against 3,254 s and 384
   CPU-minutes at commit ef9e65f. The extracted assist select, header and power control in every
   macro bench, the six-write write_energy schedule (about 7 CPU-minutes a run) and column_write's
   plate lines with the other columns' units (about 0.7 CPU-minutes a run, 55 runs and the two
   assist-select faults' reruns) account for the growth. The 220 CPU-minutes that a 2-core machine
   needs are not met (signoff/pending, ci_cpu_budget).

Main job without a drawn column
   On a fresh clone ``make pattern`` stopped at once, because nothing had drawn
   build/layout/column.gds yet, and with the layout in place it also ran the two mismatch samples of
   pattern_mismatch at tt. The target now draws the column first, signoff extracts it into the run
   folder, and ``--samples 0`` leaves the samples to ``make pattern_seeds``. On a fresh clone of
   commit 20d0e06 with an empty HOME, ``make pattern`` set up its environment, drew the column and
   ran the pattern with no wrong bit (slowest_read_ns 5.3519, extracted column) in 31.3 minutes of
   wall time and 31.2 CPU-minutes, beside seven other pattern runs on the same 8-core machine. It
   ended with exit 0.

Timestep too small in a read of a mismatch sample
   Mismatch sample 2 of the pattern at tt, 0.8 V and code 3 stopped at 1.50298 us with a timestep
   too small at the CLK node, under the pattern deck's KLU and reltol=5e-4 (``signoff sim
   signoff/oraassistram.toml pattern --corner tt --at vdd=0.8 --at assist=3``, extracted column).
   That is 2.98 ns after CLK rises in cycle 50, a read of word 1. The same deck with every node
   saved stopped at the same time, and no node sat near metastability there. The sense inverters of
   the columns that read a 0 were crossing 0.4 V and QEN's first stage (qen_pre, 0.23 V) was
   starting its edge, as in every read: in cycle 49 the sense nodes crossed 0.4 V 2.75 to 3.06 ns
   after CLK and qen_pre 3.19 ns after it. At reltol=5e-4 the truncation error check let the step
   grow to the 0.3 ns cap just ahead of that event, and the Newton solve of the step from 2.98 ns
   diverged (see "Timestep too small after a diverged Newton solve"). With the configuration's
   settings the same sample takes 35 to 100 ps steps from 2.61 ns on and passes, so the cause is the
   solver setting and not the circuit.

   At reltol=2e-4 with KLU, sample 2 completed with no wrong bit, and its read of word 1 in cycle 50
   took 5.3180 ns against 5.3188 ns with the configuration's settings. The step across that event
   was still 0.27 ns, and ``make pattern_seeds PATTERN_JOBS=7`` (commit 20d0e06, the pattern at tt
   and sf, 0.8 V, code 3, nominal and samples 1 to 6) showed how small that margin was. Four of the
   14 runs stopped with a timestep too small at the CLK node, each 2.8 to 3.7 ns after CLK rose in
   a read: sf sample 1 at 0.54366 us, tt sample 1 at 0.96310 us, tt sample 2 at 1.83279 us and sf
   sample 6 at 1.92337 us. The ten others read no wrong bit, with slowest_read_ns of 5.2769 to
   5.7014 at tt and 5.8444 to 6.4102 at sf.

   The four runs were made again with KLU, reltol=5e-4 and trtol=1.4, whose truncation error check
   is as tight as the configuration's (``python3 benches/solver_check.py RUN --option "klu
   reltol=5e-4 trtol=1.4"``). Three completed with no wrong bit at about 2,140 to 2,190 CPU-s, but
   sf sample 6 stopped at 0.75348 us, 3.48 ns into the read of word 8. The same deck, with every
   node saved from 748 ns, shows the cause: the read bitlines of the columns that read a 0 were
   falling about 0.1 V a step on steps at the 0.3 ns cap, and the last accepted step took the sense
   node of column 13 from 0.07 to 0.25 V. The next one, also 0.29 ns, diverged. So the step control
   alone does not decide it, and a Newton solve stopped at reltol=5e-4 is left far enough off
   across the sense flip to diverge on a full step. The same sf samples 1 and 6, run to just past
   their stops, completed both with the configuration's settings and with KLU alone, on the same
   time points (7,197 and about 9,490), KLU taking 17 % less CPU time (699 against 847 s and 916
   against 1,093 s).

   The pattern and pattern_burst decks now run on KLU with the configuration's tolerances, which
   changes only the linear solver. A pattern run costs about 38 CPU-minutes that way. That did not
   settle it either. ``make pattern_seeds PATTERN_JOBS=7`` on commit a5c2189 completed 12 of its 14
   runs with no wrong bit (slowest_read_ns 5.2709 to 5.6891 at tt and 5.8092 to 6.3536 at sf, about
   40 minutes of wall time each on the loaded machine), but sf sample 3 stopped at 0.69368 us and
   tt sample 5 at 0.90276 us, again 3.68 and 2.76 ns after CLK rose in a read. The samples that
   stop differ from one setting to the next, so the stop is a chance event of each read: a step of
   about 0.3 ns lands across the flip of a sense inverter, whose keeper releases the read bitline
   as the inverter switches, and the Newton solve of that regenerative step diverges. The next
   step is to keep the step short through the sense window of every read, for example with
   breakpoints from a source that drives nothing, or a cap of 0.1 ns in the high phase of a read
   cycle, and then to run ``make pattern_seeds`` again. Until then the main job and the whole run
   complete on the runs that they make, and the seeds are open.

Solver check on wake_up
   The wake_up deck's KLU with reltol=5e-4 read max_wordline_v 8.1 % low at ff (0.0443 against
   0.0482 V with the configuration's settings), outside the 2 % that a setting may move a figure.
   The deck now adds trtol=1.4, which keeps the truncation error check as tight as at reltol=1e-4
   while Newton still stops at reltol=5e-4. At ff it reads 0.04821 V and 16.480 ns, within 0.1 % of
   the configuration's settings, at 271 CPU-s against 345 s for those and 186 s for KLU alone.

Where the CPU time goes
   Before the column was drawn, a read_access run (nine 30 ns cycles, schematic) spent about 80 %
   of its CPU time evaluating the 3,300 PSP transistors, about 20 ms per Newton iteration over
   11,644 equations. It took about 10,200 iterations at 2,750 time points, of which 620 were
   rejected for truncation error. The 0.3 ns cap set only a quarter of the accepted steps.
   Truncation error set the rest, because reltol=1e-4 times the default chgtol of 1e-14 C allows a
   charge error of only 1e-18 C per step on every node below about 12 fF. Points at the cap cost two
   iterations and points in a transition about five, since the OSDI models start each Newton solve
   from the last solution without a predictor. Bypass and a higher itl4 left the iteration count
   unchanged.

Timestep too small after a diverged Newton solve
   A Newton solve that diverges on a large step leaves NaN in the solution (ngspice reports the CLK
   node, the first node that no source fixes). Every retry starts from that solution, so the run
   stops with a timestep too small whatever the step, itl4 or solver. A step cap of 0.5 or 1 ns, a
   trtol of 20 and a chgtol of 1e-13 or 3e-13 each stopped read_access or pattern this way at ss
   (schematic), at a self-timed event or inside an access, and never at tt. The 0.3 ns cap keeps
   every step within reach of those events, so it stays, and every setting must be run at ss.

Solver settings of the macro benches
   The pattern and pattern_burst decks add ``.option klu`` after the configuration's own options,
   and wake_up adds ``.option klu reltol=5e-4 trtol=1.4``. The wake_up setting is the one that
   stopped pattern sample 6 at sf; its five runs have completed in every whole run so far, but it
   carries the same risk and goes back to KLU alone if one of them stops. read_access, write_energy,
   standby and the column benches keep the configuration's settings, because the supply charge and
   the floor are small differences, and trtol=1.4 saves read_access almost nothing. The write_margin
   deck caps its step at 50 ps, where ngspice would otherwise step at most 20 ps. Each change was run
   against the configuration's settings on the extracted column, with one ngspice thread a run on a
   loaded 8-core machine. pattern_burst took the pattern's settings without a comparison of its own.
   The first two pattern rows were run on the column with 1.8 um units, the others with 1.9 um
   units. The later rows come from ``python3 benches/solver_check.py FOLDER --option SETTING --out
   OUT``, which runs the deck of a ``signoff sim`` run folder again with its own solver line
   replaced and prints the CPU time and figures of each setting.

   .. list-table::
      :header-rows: 1
      :widths: 30 14 10 14 20

      * - Bench and setting
        - Corner
        - CPU s
        - Figure
        - Value
      * - pattern, configuration's settings
        - tt, 0.8 V, code 3
        - 2,503
        - slowest_read_ns
        - 6.5694
      * - pattern, KLU and reltol=5e-4
        - tt, 0.8 V, code 3
        - 1,192
        - slowest_read_ns
        - 6.6478 (+1.2 %)
      * - pattern, KLU and reltol=5e-4
        - tt, 0.8 V, code 3
        - 1,272
        - slowest_read_ns
        - 6.6847
      * - pattern, KLU and reltol=1e-3
        - tt, 0.8 V, code 3
        - 923
        - slowest_read_ns
        - 6.7571
      * - pattern, KLU and reltol=5e-4
        - ss, 0.8 V, code 3
        - 1,120
        - slowest_read_ns
        - 12.035
      * - pattern, KLU and reltol=1e-3
        - ss, 0.8 V, code 3
        - 902
        - slowest_read_ns
        - 12.039
      * - read_access, configuration's settings
        - ss, 0.8 V, code 3
        - 339
        - access_ns
        - 11.903
      * - read_access, KLU and reltol=5e-4
        - ss, 0.8 V, code 3
        - 142
        - access_ns
        - 12.034 (+1.1 %)
      * - write_margin, 20 ps steps
        - ss, 0.8 V, code 3
        - 66
        - margin_mv, bitline_min_v
        - 210.69, -0.2209
      * - write_margin, 100 ps cap
        - ss, 0.8 V, code 3
        - 28
        - margin_mv, bitline_min_v
        - 215.16 (+2.1 %), -0.22105
      * - write_margin, 50 ps cap
        - ss, 0.8 V, code 3
        - 46
        - margin_mv, bitline_min_v
        - 212.00 (+0.6 %), -0.22104
      * - write_margin, 50 ps cap
        - ss, 1.32 V, code 2
        - 44
        - margin_mv, bitline_min_v
        - 461.53 (+0.6 %), -0.2970
      * - pattern, KLU and reltol=5e-4
        - tt, 0.8 V, code 3, sample 2
        - 1,107 to the stop
        - none
        - stopped at 1.50298 us
      * - pattern, configuration's settings
        - tt, 0.8 V, code 3, sample 2
        - 1,953 to 1.54 us
        - read of word 1, cycle 50
        - 5.3188
      * - pattern, KLU and reltol=2e-4
        - tt, 0.8 V, code 3, sample 2
        - 1,542
        - read of word 1, cycle 50, slowest_read_ns
        - 5.3180 (-0.02 %), 5.3531
      * - read_access, configuration's settings
        - ss, 0.8 V, code 3
        - not kept
        - access_ns
        - 9.1287
      * - read_access, KLU and reltol=5e-4
        - ss, 0.8 V, code 3
        - 145
        - access_ns
        - 9.2827 (+1.7 %)
      * - read_access, KLU, reltol=5e-4 and trtol=1.4
        - ss, 0.8 V, code 3
        - 240
        - access_ns
        - 9.1277 (-0.01 %)
      * - read_access, configuration's settings (present column)
        - ss, 0.8 V, code 3
        - 259
        - access_ns
        - 9.09123
      * - read_access, KLU, reltol=5e-4 and trtol=1.4 (present column)
        - ss, 0.8 V, code 3
        - 196
        - access_ns
        - 9.0909 (-0.00 %)
      * - wake_up, configuration's settings
        - ff, 1.32 V
        - 345
        - max_wordline_v, wake_ns
        - 0.048197, 16.4806
      * - wake_up, KLU and reltol=5e-4
        - ff, 1.32 V
        - 186
        - max_wordline_v, wake_ns
        - 0.044295 (-8.1 %), 16.4924 (+0.07 %)
      * - wake_up, KLU, reltol=5e-4 and trtol=1.4
        - ff, 1.32 V
        - 271
        - max_wordline_v, wake_ns
        - 0.048205 (+0.02 %), 16.4803 (-0.00 %)

   Every pattern run read no wrong bit. A reltol of 1e-3 moves the slowest read at tt by 1.1 % against
   reltol=5e-4, which had already moved it by 1.2 %, so it would take the pattern past the 2 % that
   a setting may move a figure. KLU with reltol=5e-4 on the earlier read_access (11.9 ns) would have
   put access_ns over its limit. On the present one it moves access_ns by 1.7 %, but it is the
   setting that stopped the pattern in a read, so read_access keeps the configuration's settings. KLU alone left the column_write and write_margin figures unchanged and
   saved no time on the column.

   On the present column the two read_access runs at ss took the same 2,746 to 2,748 time points
   (651 and 652 rejected) and 9,771 against 10,129 Newton iterations, so most of the 24 % saved
   is KLU's factoring rather than fewer steps (``python3 benches/solver_check.py
   build/ra_ss/spec/read_access/RUN --option "" --option "klu reltol=5e-4 trtol=1.4" -j 2``, on a
   loaded machine). Over the three read_access runs of the whole run that would save about 3
   CPU-minutes of the 60 or more that the budget lacks, so read_access keeps the configuration's
   settings for now.

   The pattern run at tt with KLU and reltol=5e-4 (1.9 um units) solved 12,737 equations over
   10,912 accepted and 2,042 rejected time points, 168 a cycle, with 48,383 Newton iterations (4.4 a
   point). Device evaluation took 89 % of its time and factoring 6 %. The 0.3 ns cap alone sets 100
   points a cycle at two iterations each (33 ms an iteration), so a pattern run costs at least about
   7 CPU-minutes at that cap.
