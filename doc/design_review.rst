Design review
=============

Reviews of the plan, by reading and hand calculation, found the faults below. Each row gives
the failing case, its severity, the fix and the run that covers it in this project. The figures
named in the last column are printed by ``signoff run signoff/oraassistram.toml`` and listed in
the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A slow wordline ramp in the write margin bench lets the pass gate feed charge into the floating
       NBL node before the flip, so the bench measures an unassisted cell.
     - fatal
     - The wordline is held low until the kick has landed and then ramped at 0.2 V/ns. The flip is
       taken at the Q/QB crossing. NBL carries MIM units and a ballast, so a returned 2 fC costs
       about 20 mV.
     - ``write_margin`` row with ``nbl_rise_mv``; unit tests of the margin measurement
       (``tests/test_measure.py``, ``tests/test_post.py``)
   * - R2
     - With minimum MIM units and a small ballast the NBL node is mostly bitline, so wcs MIM, a
       light bitline and the clamp's turn-off charge push the bitline below -0.30 V at 1.0 V.
     - fatal
     - NBL is about three quarters MIM (26 units of 1.9 um), the clamp turns off on a slow edge,
       and code 3 is centred below 30 % with the clamp charge included.
     - ``bitline_floor`` and ``bitline_floor_code3`` at every corner, ``idle_floor_code3`` and
       ``idle_floor_code2``, ``degree_code1_high`` to ``degree_code3_low``
   * - R3
     - The whole-macro pattern bench costs 20 to 60 CPU-minutes, so the planned CI time is exceeded.
     - fatal
     - Few events per cycle, a transient started from initial conditions instead of a three-minute
       operating point, only the measured nodes saved, planted faults aimed at the column benches.
       The kit's models need gear integration, tighter reltol and looser vntol, and a step cap of
       0.3 ns (see the design notes), which costs CPU time.
     - CPU time of the pattern bench at tt and of the whole CI run, recorded in the README
   * - R4
     - After a long power-down the periphery rail has collapsed. Decoded lines at 0 V select every
       row, so wordlines can rise with the bitlines at 0 V and flip stored ones.
     - fatal
     - An always-on NMOS discharges VDDP in power-down. READY holds the wordline clamps, the Q
       clamps and the VDD-powered last gate of each phase enable until the rail is up.
     - ``wake_up``, ``wake_up_retention`` and ``wake_up_wordlines`` (``max_wordline_v``) at every
       corner, with all 256 cells compared
   * - R5
     - PD rising during a write grounds the wordline while only some cells have flipped, leaving a
       mixed word, and the next edge with CE high starts another access.
     - serious
     - PD passes an always-on latch that is transparent only while CLK is low. An access starts
       only when the latched CE and READY are both high.
     - ``wake_up`` bench with PD rising 4 ns into a write and CE high with toggling data during
       power-down, counted in ``lost_bits``
   * - R6
     - An inverter-chain kick delay set at ss runs short at sf, so the kick lands on a bitline that
       is still 40 mV up and loses part of the assist.
     - serious
     - The kick delay is a replica NMOS pull-down discharging a replica bitline load.
     - ``bitline_at_kick`` row at ss and sf (``bitline_at_kick_mv``)
   * - R7
     - Two reads in a row of a conducting bit. The Q latch opens while RBL is still precharged, so
       Q shows the wrong value for a few ns.
     - minor
     - The Q latch opens a sense delay after the read enable.
     - ``read_output_changes`` row (``q_changes_max``) on the ``read_access`` bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - PD released 3 ns before CLK rises lets VDDP come up inside the high phase, with the input
       latches closed on random contents, and READY could start a write from them.
     - serious
     - READY passes an always-on latch that is transparent only while CLK is low, so the first
       access starts at a whole CLK rising edge.
     - ``wake_up`` bench, second power-down released 3 ns before a rising edge, counted in
       ``lost_bits``
   * - S2
     - The rows that the specification binds to the extracted column are judged on the schematic
       only, so extra layout parasitics would not show.
     - serious
     - The pattern, write margin and read access rows must also run on the extracted column in the
       column's analog configuration.
     - not built yet, listed in ``signoff/pending``
   * - S3
     - PD raised just after the edge of a read clears Q at the falling edge, before a rising-edge
       user captures it.
     - serious
     - PD may rise only after Q has been captured (see the README's power-down section). The
       sequencer must wait for that, and the model must include the Q clamp.
     - rule stated in the README; sequencer and model not built yet, listed in ``signoff/pending``
   * - S4
     - No row writes and reads at 1.2 V or 1.32 V, so a race between consecutive accesses with fast
       gates would pass every row.
     - serious
     - A short burst of back-to-back accesses across rows runs at each corner's own supply with
       code 2.
     - ``pattern_supply_tt`` (1.2 V) and ``pattern_supply_ff`` (1.32 V, ff and fs)
   * - S5
     - The planned units give 8.9 % per unit, so code 2 delivers 17.7 % and the binding disturb row
       is measured below its 20 %. Swapped kick lines would pass every row.
     - serious
     - Four equal MIM units, one on KICK1 and three on KICK2, and a ballast sized against a real
       write, in which the selected cell drains part of the kick. Code 2 then delivers at least 20 %
       on NBL while code 3 stays above the floor. The delivered degree of each code is held to a
       window. The bitline itself lags NBL through the pull-down stack and reaches about 17 % of VDD
       at code 2 and 1.32 V, so the disturb row does not yet see the bitline 0.264 V below ground.
     - superseded by R8, whose degree rows hold the idle step of the written bitline and whose
       half-select rows see the bitline at the full idle step

Third round
-----------

The first cut was measured as built, and the changed plan for the NegBL degree, the drawn column
and the model was read again.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The bitline's depth depended on the written cell. With the wordline low at the kick, NBL
       reached -0.341 V at ss, 1.0 V and code 3, while a real write at ff, 1.32 V and code 2 put
       only 16 % of VDD on the bitline, because the flipped cell's 7.5 kOhm path worked against a
       2.5 kOhm pull-down stack and drained NBL during a 0.5 ns kick edge.
     - fatal
     - The degree is centred and limited on the idle step of the written bitline. Thermometer kick
       groups of equal MIM units, one 300 Ohm pull-down per bitline, NMOS-heavy plate drivers.
       The real-write depth is printed beside the idle step, and the half-select rows take the
       unselected cells with the bitline at the full idle step.
     - ``degree_code1_high`` to ``degree_code3_low`` (``column_write.degree_pct`` and
       ``degree_min_pct``) at every corner and allowed supply; ``idle_floor_code3`` and
       ``idle_floor_code2`` (``write_margin.bitline_min_v``); the locked floor rows on real
       writes; ``half_select_disturb`` and ``half_select_flips`` over the masked writes
   * - R9
     - The off pull-down on the high bitline sees Vgs = abs(NBL) and leaks into NBL at ff and 85 C,
       which eats the kick and droops the high bitline.
     - serious
     - The pull-down gate drivers return to NBL, so the off device keeps its gate at its source.
     - degree rows at ff and fs; ``pattern_supply_ff``
   * - R10
     - The extracted column never reached the macro benches, because LVS builds the column from
       its own files, the extracted netlist is flat so the probes named nodes that did not exist,
       and the top level would have counted the wordline wire twice.
     - serious
     - The column is a leaf with its layout and a schematic list of its own files, the benches
       probe the flattened names, and the top level drops the wire estimates inside the column.
     - ``signoff run`` with the extracted column in every macro bench; the unit test that every
       preloaded or probed node exists in the simulated netlist; ``wake_up_retention``
   * - R11
     - Model tables per column write, wordline and control cycle leave out the kick-plate recharge
       and the input latches, so the model reads about a third low on write energy.
     - serious
     - Tables per kick-plate recharge for each code and per input latch.
     - ``model_agreement`` (``model.error_pct``), and the plate recharge table printed for each
       code by the model bench

Fourth round
------------

The drawn column was read at its column_write waveforms and its model tables after a whole sign-off
run, the main job was run from a fresh clone, and the plan's changes for the write energy and the
periphery layout were read again by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A word write at tt, 0.8 V and code 3 took 1.779 pJ against 1.5 pJ. The plates took
       0.738 pJ (0.534 pJ in the units), the columns 0.56 pJ and the control 0.256 pJ.
     - fatal
     - The high bitline is held (R14), the plate drivers are lighter, the NBL node's non-MIM load
       is cut before the MIM shrinks, budget 1.33 pJ.
     - ``write_energy``; the energy table per block in the design notes (Write energy budget);
       ``model_agreement``
   * - R13
     - The kick landed 0.3 ns before CLK fell at ss, 0.8 V, code 3, so a weak cell had about
       2 ns of assist and the write hung on the clock's duty cycle.
     - serious
     - A small replica whose own bitline is most of its node times the kick.
     - ``kick_lead`` (``column_write.kick_lead_ns``, at least 7.5 ns) at every corner, 0.8 V,
       code 3
   * - R14
     - The wordline rose before the low bitline fell, and the high bitline, held only by a keeper
       that turned on after the other bitline fell, sagged to 0.32 to 0.74 V in every real write.
     - serious
     - A PMOS selected by data holds the high bitline at VDDP through the write phase, and the
       write wordline rises only after the kick.
     - ``high_sag_low_supply`` and ``high_sag_high_supply`` (``column_write.high_sag_pct``, at
       most 15 %), ``wen_lead_low_supply`` and ``wen_lead_high_supply``
       (``column_write.wen_lead_ns``, at least 0), at every corner, 0.8 V code 3 and 1.32 V code 2
   * - R15
     - A replica at the column's node ratios trips on the pull-down edge and releases the clamp
       with 20 to 30 mV still on the bitline.
     - serious
     - The replica drains its bitline through a minimum pull-down into a replica NBL that its own
       clamp holds near VSS, and trips a detector just above Vth, so its delay follows the clamp's
       on resistance as the column's tail does.
     - ``bitline_at_kick`` (at most 20 mV) at every corner, 0.8 V, code 3
   * - R16
     - With an early kick, NBL floats from the clamp's release while a cell flips or fights, which
       raises the bitline before the kick.
     - serious
     - The write wordline rises after the kick, so no cell draws current while NBL floats.
     - ``wen_lead_low_supply``, ``wen_lead_high_supply``, ``bitline_at_kick``,
       ``pattern_mismatch``, ``pattern_supply_ff``; the design note on the wordline at high supply
   * - R17
     - A ballast cut alone widens the degree spread as much as it saves, which breaks code 3's
       lower limit and the idle floor at ss, 1.32 V, code 2.
     - serious
     - The non-MIM load of NBL comes off first (29.9 fF), the NBL clamp is halved, which cuts its
       leakage into the negative NBL at ff, and then the MIM shrinks in finer units (1.305 um,
       groups of 4, 5 and 3, 19 ballast units).
     - ``degree_code1_high`` to ``degree_code3_low``, ``idle_floor_code2`` and
       ``idle_floor_code3`` at every corner and supply; the non-MIM load recorded from the
       extraction in the design notes
   * - R18
     - With the periphery drawn, the write's order is judged only on column_write's stand-in
       decoder row, and an early wordline at ff or sf would pass a longest-delay row.
     - serious
     - Decoder and plate-driver rows of the drawn leaves, and wen_lead_ns in a macro bench.
     - not built yet: the periphery is not drawn, and the item stands in ``signoff/pending`` as
       periphery_write_order
   * - R19
     - The plan's first energy arithmetic counted the replica at 0.09 pJ and left out the 0.085 pJ
       between the slice and the whole macro.
     - minor
     - The control is budgeted at 0.23 pJ and the slice-to-macro gap is a line of its own.
     - the energy table in the design notes (Write energy budget)
   * - R20
     - ``make pattern`` on a fresh clone failed because it did not draw the column, and with the
       column drawn it ran both mismatch samples as well, one of which stopped with a timestep too
       small at tt.
     - serious
     - The main job draws and extracts the column and runs one pattern at tt. The cause of the
       stop is mended, and the pattern runs on more seeds outside CI.
     - ``make pattern`` on a fresh clone and ``make pattern_seeds`` (design notes, Simulation
       time)

Findings after the fourth round
-------------------------------

Two faults were found in the built macro by running cases that its benches did not hold.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - At ss, 1.32 V, code 2 every NBL pulls the unselected KICKC down. The macro's bitline reached
       -0.3051 V, and column_write's grounded plate loads hid it.
     - serious
     - Hold PMOS on the static decode of unselected plate lines.
     - ``bitline_floor``, moving-NBL stand-in
   * - R22
     - write_energy wrote one word, so no address path switched. Alternating words read 1.667 pJ at
       code 3.
     - fatal
     - Predecoded lines spaced apart, write enable held while the plates rise. Code 3 still misses.
     - ``write_energy`` on alternating words, ``signoff/pending``
