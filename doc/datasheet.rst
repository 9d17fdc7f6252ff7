oraassistram datasheet
======================

oraassistram is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2, built from sg13_lv
transistors. Each bit is an 8T cell, a 6T core sized for writing with a decoupled two-transistor
read port. Writes use a negative-bitline (NegBL) assist whose degree you select with the static
ASSIST pins. The periphery sits behind a PMOS header, so in power-down it loses its supply while
the array keeps VDD and its data. The macro works from 0.8 to 1.32 V (nominal 1.2 V) over -40 to
85 C, from one supply pin.

The bitline column (16 cells, precharge, write driver with its MIM units, read sense), the row
decoder, the assist select, the header and the power control are drawn, pass DRC and LVS, and are
extracted into every macro testbench. The latch row is drawn and passes DRC, LVS and its own rows
alone, but the top level does not instantiate it yet, and the control is not drawn yet. The macro
testbenches simulate the input latches and the control from their SPICE netlists with estimated
wire loads, so their layout may still move read access, wake-up and write energy.

Block diagram
-------------

::

              VDD ─────────────┬────────────────────────────── array supply (always on)
                          [header] <── PDL ── [power_control] ── READY (always on)
                               └── VDDP (periphery, gated)         PD, CLK ──┘
  CLK ────────────────[control]── LATCH PREB WEN WEN_B REN_B QEN CLAMP KICK
  CE WE A[3:0] ──[input_latch]──[row_decoder: NAND2 predecode, NOR3, 32 wl_driver]── WWL[15:0] RWL[15:0]
  D[15:0] ───────[input_latch]──┐
  ASSIST[1:0] ──[assist_select]── KICKA (3 units), KICKB (4 units), KICKC (2 units) in every column
                                v
    column x16 (drawn): 16 bitcells, precharge, write_driver (NBL, MIM units, ballast), read_sense ── Q[15:0]
                                                                            q_clamp on each Q ──┘

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 50

   * - Pin
     - Direction
     - Domain
     - Function
   * - CLK
     - input
     - periphery and always on
     - Clock. The high phase accesses and the low phase precharges.
   * - CE
     - input
     - periphery
     - Access in this cycle when high, sampled at CLK rising.
   * - WE
     - input
     - periphery
     - Write when high, read when low, sampled at CLK rising.
   * - A[3:0]
     - input
     - periphery
     - Word address, sampled at CLK rising.
   * - D[15:0]
     - input
     - periphery
     - Write data, sampled at CLK rising.
   * - Q[15:0]
     - output
     - periphery, clamped low in power-down
     - Read data, held until the next read.
   * - ASSIST[1:0]
     - input
     - static
     - NegBL code (see Write assist). Hold it steady while the macro is in use.
   * - PD
     - input
     - always on
     - Power-down, active high.
   * - VDD
     - supply
     -
     - 0.8 to 1.32 V, for the array, the always-on logic and, through the header, the periphery.
   * - VSS
     - supply
     -
     - Ground.

Every input pin drives transistor gates only, so you may leave a pin high while the periphery is
powered down.

Operation
---------

An access takes one clock period at 50 % duty. Every testbench uses a 30 ns period at every
supply, so that is the only period that has been verified. The access runs in the high phase and
the bitlines precharge in the low phase. The inputs pass transparent-low latches that close at CLK
rising and reopen only after every wordline is off. In every testbench the inputs change in the
middle of the low phase, 7.5 ns before CLK rises, and setup and hold times have not been
characterized.

In a write, the write driver pulls the low bitline to the column's NBL node and holds the high
bitline at VDDP through a PMOS selected by the data. A replica of the write path releases the NBL
clamp once the low bitline has drained and then drops the selected kick lines, which push NBL and
the low bitline below ground. The decoded write wordline rises only after the kick lines have
fallen, so the cell is written with the assist in place. The kick ends with the write phase. In a read, the read port discharges RBL when the stored bit is 0, and the Q latch
opens a sense delay after the read enable, so each Q bit changes at most once per read and never
shows the precharged value. Read access is measured from CLK rising to the last Q bit settled, and
Q holds its value until the next read.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

PD passes an always-on latch that is transparent only while CLK is low, so an access in progress
always completes. The latched PD turns the header off, and an always-on NMOS discharges VDDP.
READY, an internal always-on signal, falls at once. It turns on the wordline clamps and the Q
clamps, so Q is clamped low from the CLK falling edge that latches PD. Raise PD only after you have
captured the last Q.

To wake the macro, release PD at a CLK falling edge. READY rises an always-on delay later (5.7 to
11.0 ns over the corners) and passes a second latch that is transparent only while CLK is low, so
the first access is at the next CLK rising edge after READY. The wake-up time to the first correct
read is therefore half a period plus the read access. A PD released later in the low phase still
works, but the macro may ignore the next rising edge.

Hold CLK low while PD is high. The standby current holds only with the clock stopped, because a
running clock adds the switching current of the always-on clock path (the power control's clock
buffer and the latches that it clocks).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Event
     - Timing
   * - PD latched
     - while CLK is low
   * - Q clamped low
     - from the CLK falling edge that latches PD
   * - PD released
     - at a CLK falling edge
   * - First access
     - the next CLK rising edge after READY
   * - Wake-up to the first correct read
     - T/2 plus the read access (row ``wake_up`` below)

Write assist
------------

Every capacitor on a column's NBL node is the same 1.305 um MIM unit. KICKA drives four units,
KICKB five and KICKC three, and nineteen ballast units tie NBL to VSS. The ASSIST code selects the
kick lines by thermometer decode. The degree of each code is the idle step of the written bitline
as a share of VDD, taken with the wordline masked so that no cell draws current. The ranges below
cover every corner and allowed supply on the extracted column and assist select, with the other
15 columns' units on a copy of the written column's NBL as in a word write, in the whole sign-off
run of commit b254f57.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - ASSIST[1:0]
     - Kick lines
     - Idle step, % of VDD
     - Allowed supply
   * - 0
     - none
     - 0
     - 0.8 to 1.32 V
   * - 1
     - KICKA
     - 9.72 to 10.60
     - 0.8 to 1.32 V
   * - 2
     - KICKA, KICKB
     - 20.28 to 22.05
     - 0.8 to 1.32 V
   * - 3
     - KICKA, KICKB, KICKC
     - 26.78 to 29.37
     - 0.8 to 1.0 V

Use code 3 only at or below 1.0 V. Above that its step would take the bitline below -0.30 V, the
floor that the specification sets to limit junction forward bias and stress on the access-device
oxide. The floor is deepest where the MIM is heaviest and no leakage drains the kick: at ss,
-40 C and wcs MIM the written bitline stays at or above -0.2915 V at 1.0 V with code 3 and
-0.2958 V at 1.32 V with code 2 in a real write (whole sign-off run of commit b254f57, rows
``bitline_floor_code3`` and ``bitline_floor``). A plate line that the code leaves out is held at
VDDP by a PMOS on the static decode, because the NBL nodes of all 16 columns would otherwise pull
it down with the kick and deepen the step. In a real write the flipped cell drains part of the
kick, so the bitline reaches 98.9 to 99.6 % of the idle step (same run, extracted column, row
decoder and assist select).

Electrical characteristics
--------------------------

The table below is written by ``make characteristics`` from the spec folder of a whole sign-off
run (``SPEC``, by default ``build/signoff/oraassistram/spec``), and ``COMMIT`` names the sources
that the run simulated. Run it again after every sign-off run that changes a figure.

.. include:: characteristics.rst

Area
----

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Size
   * - Column, drawn box with the well overhang
     - 5.13 by 89.96 um, 461 um2
   * - Column pitch
     - 4.8 um
   * - Bitcell
     - 4.8 by 3.2 um
   * - Row decoder strip
     - 37.72 by 61.43 um, 2,317 um2
   * - Assist select and plate drivers
     - 44.79 by 11.38 um, 509 um2
   * - Latch row (22 input latches, 16 Q clamps)
     - 105.84 by 17.55 um, 1,858 um2
   * - Header
     - 39.06 by 14.73 um, 575 um2
   * - Power control
     - 52.63 by 30.81 um, 1,622 um2
   * - Sum of the drawn boxes with 16 columns
     - 14,260 um2

The areas are those of each block's drawn box (``LEAF.area_um2`` of its own sign-off in the whole run of commit b254f57). The control
is not drawn and the macro is not assembled yet, so its area is more than the sum above: the
control, the straps and the space between the strips will add to it.

Plots
-----

Each plot is made by ``make datasheet``, which runs the testbenches below through ``signoff sim``
into ``build/datasheet`` and draws the plots from their waveforms and figures. The runs take about
48 CPU-minutes with at most two simulations at a time, and a run is repeated only when a design
file has changed. The captions name the command, the commit and the netlist of each run.

.. include:: figures.rst

Limits and open items
---------------------

- Write energy is not met at code 3. A word write that follows a write to another word takes
  1.572 pJ at tt, 0.8 V and code 3 against the specification's 1.5 pJ, and 1.428 pJ at code 2,
  1.212 pJ at code 1 and 1.025 pJ at code 0 (write_energy bench, whole sign-off run of commit
  b254f57, column and periphery leaves extracted). The kick plates take about 0.58 pJ of a code 3
  write, set by the degree windows across the cap corners, and three recorded attempts on the
  rest brought it no lower. Use code 2 where the write energy matters.
- Leakage per bit is 2.64 nA at ff, 1.32 V and 85 C against the stretch row's 1 nA. The stretch
  row gates nothing.
- The control is not drawn yet, and the top level does not instantiate the drawn latch row yet.
  The macro testbenches simulate the control and the input latches from their SPICE netlists with
  estimated wire loads, so their extraction may still move read access, wake-up and write energy.
- The supply current in power-down rises steeply with temperature (see the standby plot). The
  specification sets its 50 nA limit at tt, 1.2 V and 27 C only.
- Only the 30 ns period has been verified, and setup and hold times are not characterized.

Behavioural model
-----------------

``model/oraassistram_model.sv`` is a real-number SystemVerilog model with the macro's pins for your
system simulations. It stores the 16 words, writes and reads in one cycle, latches PD while CLK is
low, clamps Q low from the CLK falling edge that latches PD, ignores an access before the wake-up
time after PD is released, and flags code 3 above 1.0 V. Each access adds its supply energy from
block tables (``energy_pj``), and a read drives Q after the control, wordline and column delays of
the tables. The tables are read from the file that ``+tables=`` names, by default
``model/tables_tt_0v8.txt`` (tt, 0.8 V, from ``make model_tables``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt, 0.8 V, code 3
     - Model
     - Transistors
     - Error
   * - Word write energy
     - 1.604 pJ
     - 1.572 pJ
     - 2.05 %
   * - Kick plate recharge, codes 1, 2, 3
     - 0.214, 0.464, 0.625 pJ
     -
     -
   * - Read access, one output
     - 4.83 ns
     - 9.06 ns at ss (slowest of 16)
     -

The model's figures come from ``make model_tables`` (the model bench at tt, 0.8 V, code 3, on the
write_energy schedule of writes that alternate between words 3 and 4, with the column, row decoder,
assist select, header and power control extracted in the slices and the transistor run), which
also wrote ``model/tables_tt_0v8.txt``. Besides the per-access tables, the model adds the energy
of each address bit that changes and of each predecoded pair that the change moves. The model's read
access is short of the macro's, because the slice that its tables come from lumps the load of the
other 15 columns on QEN, so use the read_access figures for timing.

Sequencer
---------

``rtl/sequencer.sv`` is a synthesisable sequencer for the always-on domain, clocked by CLK. It
launches CE, WE, A, D and PD from falling-edge registers, so each stands half a period on either
side of the rising edge that samples it. It raises PD only after the last read's Q has been
captured, releases PD at a CLK falling edge, and starts no access until WAKE_CYCLES rising edges
(default 2) have passed. Reset holds PD high. Through the PDK's stock OpenROAD flow at a 10 ns
clock it routes with no violation, with 1.452 ns of setup slack and 0.097 ns of hold slack over
the slow and fast corners with a 5 % derate (``signoff sim signoff/oraassistram.toml flow``).
